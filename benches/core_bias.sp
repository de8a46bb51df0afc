* core_bias: Q1's collector current on the drawn core, with the coils' DC paths
.include ip/lna_core.spice
.include ip/coils.spice
.include ip/lna.spice
.include benches/rig.spice

* supply, ground, EN held high and the reference on
XRIG VCC VSS VSSO EN IREF rig_awake

* 50 ohm terminations
RSRC IN 0 50
RLOAD OUT 0 50

XDUT IN OUT VCC VSS VSSO EN IREF lna

.control
op
* Le carries Q1's emitter current and Lb its base current, since Cex blocks DC
let ic1_ma = 1e3*(i(l.xdut.xle.l1) - i(l.xdut.xlb.l1))
let ib1_ua = 1e6*i(l.xdut.xlb.l1)
print ic1_ma ib1_ua
.endc
