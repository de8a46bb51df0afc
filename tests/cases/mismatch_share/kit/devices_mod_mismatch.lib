* Two kit devices with a mismatch switch and one without

.subckt npn13G2 c b e bn
+ Nx=1
+ mm_ok=1
.param qarea='agauss(1, 0.1, (mm_ok != 1 ? 0 : 1))'
Q1 c b e bn npn13G2_model area=qarea
.ends npn13G2

.subckt cparasitic PLUS MINUS
.param c=0
C1 PLUS MINUS c=c
.ends cparasitic

.subckt cap_cmim PLUS MINUS
.param mm_ok=1
C1 PLUS MINUS 1p
.ends cap_cmim
