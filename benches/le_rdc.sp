* le_rdc: Ic1 and S21 at 5.8 GHz against the DC resistance of Le
.include ip/lna_core.spice
.include benches/rig.spice

* Le's rdc as drawn is 0.35 ohm. It sits in series with Q1's emitter, so it
* feeds back on the bias that the mirror sets.
.param le_rdc=0.35

* supply, ground, EN held high and the reference on
XRIG VCC VSS VSSO EN BYP IREF rig_awake

* ports through the pads
V1 IN 0 dc 0 ac 1 portnum 1 z0 50
V2 OUT 0 dc 0 ac 0 portnum 2 z0 50
XPADI IN VCC VSS rig_pad
XPADO OUT VCC VSS rig_pad

* the core with the coils of lna, Le's rdc taken from le_rdc
XCORE IN OUT LBIN BASE EMIT COLL TAP VCC VSS VSSO EN IREF VSS lna_core
XLB LBIN BASE lna_coil l=2.0n q=10 rdc=2.9
XLE EMIT VSS lna_coil l=0.225n q=7 rdc={le_rdc}
XLOUT COLL TAP VCC lna_coil_tap l1=0.57n l2=0.47n k=0.5 q=10 rdc=1.5

.control
set num_threads=1
op
let ic1_ma = 1e3*(i(l.xle.l1) - i(l.xlb.l1))
let vce1_v = v(xcore.mid) - v(emit)
print ic1_ma vce1_v
sp lin 61 5.0e9 6.5e9
let s21 = db(S_2_1)
let s11 = db(S_1_1)
meas sp s21_db find s21 at=5.8e9
meas sp s11_db max s11 from=5.725e9 to=5.85e9
.endc
