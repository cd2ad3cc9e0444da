.LIB hbt_typ
.param vbic_is = 1.0
.include card.lib
.ENDL hbt_typ
