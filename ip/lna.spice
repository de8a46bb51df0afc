* LNA macro: the drawn core, the mode decode, the bypass path and the lumped coils

* DC resistances are those of top-metal coils of about 10 mohm per square
* (3 um of aluminium): Lb about three turns, 8 um wide and 2.3 mm long; Le one
* turn, 12 um wide and 0.4 mm long; the output coil two and a half turns,
* 10 um wide and 1.5 mm long.
.subckt lna RFIN RFOUT VCC VSS VSSO EN BYP IREF
XMODE EN BYP AMPEN THRU THRUB VCC VSS lna_mode

* The core's output reaches RFOUT through the parting switch in lna_bypass
XCORE RFIN AMPOUT LBIN BASE EMIT COLL TAP VCC VSS VSSO AMPEN IREF THRU lna_core
XBYPASS RFIN RFOUT AMPOUT THRU THRUB VSS VSSO lna_bypass

* L1 is retuned for the parting switch's on-resistance and block. Lb went from
* 1.732 to 2.0 nH once the detune switch's junctions were extracted: it holds
* Rollett K above 1 at fast_cold with 100 pH ground bonds and centres S11.
XLB LBIN BASE lna_coil l=2.0n q=10 rdc=2.9
XLE EMIT VSS lna_coil l=0.225n q=7 rdc=0.35
XLOUT COLL TAP VCC lna_coil_tap l1=0.57n l2=0.47n k=0.5 q=10 rdc=1.5
.ends lna
