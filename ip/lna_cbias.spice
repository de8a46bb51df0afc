* Cascode base divider with its switch and decoupling

.subckt lna_cbias VCC VCAS ENB VSS

* as and ad are left at zero, so the sg13_hv model computes the junction areas
* S3 drops about 35 mV at 0.14 mA, so the divider still tracks VCC
XS3 NTOP ENB VCC VCC sg13_hv_pmos w=40u l=0.45u ng=8

* Divider near 0.81 of VCC keeps Vce1 at 0.45 V or more at slow_cold.
* Rbot also holds Q2's base low when S3 is open.
XRTOP NTOP VCAS VSS rppd w=1u l=8.4u
XRBOT VCAS VSS VSS rppd w=1u l=37.7u

* Ccas is the RF ground of Q2's base, 2.9 pF against 1.8 kohm for a 5 ns wake
XCCAS VCAS VSS cap_cmim w=44u l=44u
.ends lna_cbias
