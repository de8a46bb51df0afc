* core_bias: Q1's collector current on the drawn core, with the coils' DC paths
.include ip/lna_core.spice
.include ip/coils.spice
.include benches/rig.spice

* supply, ground, EN held high and the reference on
XRIG VCC VSS VSSO EN BYP IREF rig_awake

* 50 ohm terminations
RSRC IN 0 50
RLOAD OUT 0 50

* The core with the coils of lna, without the bypass cells, which this
* configuration does not hold. EN drives the core's own EN pin, and THRU is
* held at VSS as in gain mode.
XCORE IN OUT LBIN BASE EMIT COLL TAP VCC VSS VSSO EN IREF VSS lna_core
XLB LBIN BASE lna_coil l=2.0n q=10 rdc=2.9
XLE EMIT VSS lna_coil l=0.225n q=7 rdc=0.35
XLOUT COLL TAP VCC lna_coil_tap l1=0.57n l2=0.47n k=0.5 q=10 rdc=1.5

.control
op
* Le carries Q1's emitter current and Lb its base current, since Cex blocks DC
let ic1_ma = 1e3*(i(l.xle.l1) - i(l.xlb.l1))
let ib1_ua = 1e6*i(l.xlb.l1)
print ic1_ma ib1_ua
.endc
