* LNA macro: the drawn core with its lumped coils

* DC resistances are those of top-metal coils of about 10 mohm per square
* (3 um of aluminium): Lb about three turns, 8 um wide and 2 mm long; Le one
* turn, 12 um wide and 0.4 mm long; the output coil two and a half turns,
* 10 um wide and 1.5 mm long.
.subckt lna RFIN RFOUT VCC VSS VSSO EN IREF
XCORE RFIN RFOUT LBIN BASE EMIT COLL TAP VCC VSS VSSO EN IREF lna_core
XLB LBIN BASE lna_coil l=1.732n q=10 rdc=2.5
XLE EMIT VSS lna_coil l=0.225n q=7 rdc=0.35
XLOUT COLL TAP VCC lna_coil_tap l1=0.4957n l2=0.47n k=0.5 q=10 rdc=1.5
.ends lna

* The same with the bypass path between the pads and its drives brought out as
* ports. The core's output reaches RFOUT through the parting switch in lna_bypass.
* L1 is retuned for that switch (0.4957 nH in lna).
.subckt lna_thru RFIN RFOUT VCC VSS VSSO EN IREF THRU THRUB
XCORE RFIN AMPOUT LBIN BASE EMIT COLL TAP VCC VSS VSSO EN IREF lna_core
XLB LBIN BASE lna_coil l=1.732n q=10 rdc=2.5
XLE EMIT VSS lna_coil l=0.225n q=7 rdc=0.35
XLOUT COLL TAP VCC lna_coil_tap l1=0.57n l2=0.47n k=0.5 q=10 rdc=1.5
XBYPASS RFIN RFOUT AMPOUT BASE EMIT THRU THRUB VSS VSSO lna_bypass
.ends lna_thru
