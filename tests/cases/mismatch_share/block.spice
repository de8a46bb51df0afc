* Block with kit devices, a project cell and a continued line

.subckt blk A B VSS
* XNOTE A B VSS npn13G2 in a comment is no device
XQA A B VSS VSS npn13G2 Nx=2
XR1 A B VSS rppd w=1u
+ l=2u ; feed resistor
XC1 B VSS cap_cmim w = 10u l = 10u
XSUB A B VSS inner
.ends blk

.subckt inner A B VSS
RLOAD A B 1k
.ends inner

XTOP A 0 VSS VSS sg13_hv_nmos w=1u l=0.45u
