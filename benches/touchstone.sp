* touchstone: two-port S-parameters of the LNA for board simulation, 0.5 to 20 GHz
.include ip/lna_core.spice
.include ip/lna.spice
.include benches/rig.spice

* supply, ground, EN held high and the reference on
XRIG VCC VSS VSSO EN BYP IREF rig_awake

* ports through the pads
V1 IN 0 dc 0 ac 1 portnum 1 z0 50
V2 OUT 0 dc 0 ac 0 portnum 2 z0 50
XPADI IN VCC VSS rig_pad
XPADO OUT VCC VSS rig_pad

XDUT IN OUT VCC VSS VSSO EN BYP IREF lna

* A 25 MHz step puts points on 5.725, 5.8 and 5.85 GHz.
* wrs2p needs the reference impedance as a vector named Rbase, which sp
* doesn't make. It is removed again so that it stays out of the raw file.
.control
set num_threads=1
op
sp lin 781 0.5e9 20e9
let s21 = db(S_2_1)
let s11 = db(S_1_1)
let s22 = db(S_2_2)
meas sp s21_db find s21 at=5.8e9
meas sp s11_db max s11 from=5.725e9 to=5.85e9
meas sp s22_db max s22 from=5.725e9 to=5.85e9
let Rbase = 50
wrs2p lna.s2p
unlet Rbase
.endc
