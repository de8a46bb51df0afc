* tank: S-parameters with the output tank's on-die return inductance and extra collector load
.include ip/lna_core.spice
.include benches/rig.spice

* lreturn stands for the VSSO metal between Cdd and Cm, which capacitance-only
* extraction can't see. It sits in series with the output coil's supply end,
* which is the same tank loop. cextra is capacitance that the extraction missed.
.param lreturn=1f cextra=1f

* supply, ground, EN held high and the reference on
XRIG VCC VSS VSSO EN BYP IREF rig_awake

* ports through the pads
V1 IN 0 dc 0 ac 1 portnum 1 z0 50
V2 OUT 0 dc 0 ac 0 portnum 2 z0 50
XPADI IN VCC VSS rig_pad
XPADO OUT VCC VSS rig_pad

* the core with the coils of lna, spelled out to reach the tank
XCORE IN OUT LBIN BASE EMIT COLL TAP VCC VSS VSSO EN IREF VSS lna_core
XLB LBIN BASE lna_coil l=2.0n q=10 rdc=2.9
XLE EMIT VSS lna_coil l=0.225n q=7 rdc=0.35
XLOUT COLL TAP SUPPLYEND lna_coil_tap l1=0.57n l2=0.47n k=0.5 q=10 rdc=1.5
LRETURN SUPPLYEND VCC {lreturn}
XEXTRA COLL VSS cparasitic c={cextra}

.control
op
sp lin 61 5.0e9 6.5e9 1
let s21 = db(S_2_1)
let s11 = db(S_1_1)
let s22 = db(S_2_2)
meas sp s21_db find s21 at=5.8e9
meas sp s11_db max s11 from=5.725e9 to=5.85e9
meas sp s22_db max s22 from=5.725e9 to=5.85e9
.endc
