* s21: two-port S-parameters of the LNA at 5.8 GHz, probing no net inside the core
.include ip/lna.spice
.include benches/rig.spice

* supply, ground, EN held high and the reference on
XRIG VCC VSS VSSO EN BYP IREF rig_awake

V1 IN 0 dc 0 ac 1 portnum 1 z0 50
V2 OUT 0 dc 0 ac 0 portnum 2 z0 50
XPADI IN VCC VSS rig_pad
XPADO OUT VCC VSS rig_pad

XDUT IN OUT VCC VSS VSSO EN BYP IREF lna

.control
set num_threads=1
op
sp lin 1 5.8e9 5.8e9
let s21 = db(S_2_1)
let s11 = db(S_1_1)
let s22 = db(S_2_2)
print s21 s11 s22
.endc
