* drive: gain from the source's EMF and Q1's base-emitter drive at 5.8 GHz, awake
.include ip/lna.spice
.include benches/rig.spice

* supply, ground, EN held high and the reference on
XRIG VCC VSS VSSO EN BYP IREF rig_awake

VEMF EMF 0 dc 0 ac 1
RSRC EMF IN 50
RLOAD OUT 0 50
XPADI IN VCC VSS rig_pad
XPADO OUT VCC VSS rig_pad

XDUT IN OUT VCC VSS VSSO EN BYP IREF lna

.control
set num_threads=1
op
ac lin 1 5.8e9 5.8e9
write drive.raw v(out) v(emf) v(xdut.base) v(xdut.emit)
.endc
