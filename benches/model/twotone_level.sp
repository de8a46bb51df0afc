* twotone_level: two tones at 5.80 and 5.81 GHz through the LNA, awake from its operating point; the model bench sets amp, the peak EMF a tone
.include ip/lna.spice
.include benches/rig.spice

* supply, ground, EN held high and the reference on
XRIG VCC VSS VSSO EN BYP IREF rig_awake

* The run starts from the operating point, so the tones ramp on over 20 ns from
* t = 0 and the window is 0.05 to 0.15 us, once VCAS's envelope has settled. At tt a
* 3 ps step moved IIP3 by 0.11 to 0.13 dB and the slope by under 0.01 from their
* 2 ps figures over the same windows.
BEMF EMF 0 V = {amp}*(sin(3.6442474e10*time) + sin(3.6505306e10*time))*min(1, time/20n)
RSRC EMF IN 50
RLOAD OUT 0 50
XPADI IN VCC VSS rig_pad
XPADO OUT VCC VSS rig_pad

XDUT IN OUT VCC VSS VSSO EN BYP IREF lna

.options method=gear reltol=1e-4 vntol=1e-8
.control
set num_threads=1
save v(emf) v(out)
tran 1n 0.15u 0 3p
write twotone.raw v(emf) v(out)
.endc
