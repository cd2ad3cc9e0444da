* rsil comes first, so that a reader that does not keep to the rppd block takes its smm_rsh
.subckt rsil 1 2 bn
.param w=0.5e-6 l=0.5e-6 mm_ok=1
NR1 1 bn 2 dt rmod_rsil L=l W=w sw_mman=1
+nsmm_rsh='gauss(1, 1, (mm_ok != 1 ? 0 : 1))' ; number of standard deviations for rsh
.model rmod_rsil r3_cmc
+rsh=7
+smm_rsh=1.2 ; relative standard deviation for rsh [%]
+smm_w=0.01  ; absolute standard deviation for w [um]
+smm_l=0.01  ; absolute standard deviation for l [um]
.ends rsil

.subckt rppd 1 2 bn
.param w=0.5e-6 l=0.5e-6 mm_ok=1
NR1 1 bn 2 dt res_rppd L=l W=w sw_mman=1
+nsmm_rsh='gauss(1, 1, (mm_ok != 1 ? 0 : 1))' ; number of standard deviations for rsh
+nsmm_w='gauss(1, 1, (mm_ok != 1 ? 0 : 1))'   ; number of standard deviations for w
+nsmm_l='gauss(1, 1, (mm_ok != 1 ? 0 : 1))'   ; number of standard deviations for l
.model res_rppd r3_cmc
+rsh=260
+smm_rsh=1.5 ; relative standard deviation for rsh [%]
+smm_w=0.01  ; absolute standard deviation for w [um]
+smm_l=0.01  ; absolute standard deviation for l [um]
.ends rppd
