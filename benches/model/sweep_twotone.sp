* sweep_twotone: tones at 5.80 and 5.81 GHz through the LNA, awake; the model bench sets amp, the peak EMF a tone
.include ip/lna.spice
.include benches/rig.spice

* supply, ground, EN held high and the reference on
XRIG VCC VSS VSSO EN IREF rig_awake

BEMF EMF 0 V = {amp}*(sin(3.6442474e10*time) + sin(3.6505306e10*time))*min(1, time/20n)
RSRC EMF IN 50
RLOAD OUT 0 50
XPADI IN VSS rig_pad
XPADO OUT VSS rig_pad

XDUT IN OUT VCC VSS VSSO EN IREF lna

.options method=gear reltol=1e-4 vntol=1e-10
.control
set num_threads=1
save v(emf) v(out)
tran 2p 200n 0 2p
write twotone.raw v(emf) v(out)
.endc
