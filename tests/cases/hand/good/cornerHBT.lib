* a corner library in the kit's form, with a decoy section whose name begins like the one read
.LIB hbt_typ_mismatch
.param vbic_is = 9.0
.include absent.lib
.ENDL hbt_typ_mismatch

.LIB hbt_typ
.param vbic_is = 2.0
.param vbic_re = 1.0
.include card.lib
.ENDL hbt_typ
