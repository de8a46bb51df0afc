* compress: gain of the fundamental at -40, -30 and -20 dBm, one tone at 5.8 GHz, awake
.include ip/lna.spice
.include benches/rig.spice

* supply, ground, EN held high and the reference on
XRIG VCC VSS VSSO EN IREF rig_awake

* -40 dBm available from 50 ohm is 6.3246 mV of EMF, stepped on within 0.5 ns
.param amp=6.3246m
BEMF EMF 0 V = {amp}*sin(3.6442474e10*time)*min(1, time/0.5n)
RSRC EMF IN 50
RLOAD OUT 0 50
XPADI IN VSS rig_pad
XPADO OUT VSS rig_pad

XDUT IN OUT VCC VSS VSSO EN IREF lna

* Near -40 dBm the compression is under 0.001 dB, below the integration error of
* free steps, so every level runs on the same 2 ps step and is referred to the lowest.
* Newton stops within vntol and reltol of each node's whole voltage, a microvolt or
* more, which at -40 dBm reads as 0.0006 dB of compression; the tight tolerances
* take that error below 1e-5 of the tone.
.options method=gear reltol=1e-4 vntol=1e-10
.control
set num_threads=1
save v(emf) v(out)
tran 2p 150n 0 2p
write compress_40.raw v(emf) v(out)
alterparam amp=20.0m
reset
tran 2p 150n 0 2p
write compress_30.raw v(emf) v(out)
alterparam amp=63.246m
reset
tran 2p 150n 0 2p
write compress_20.raw v(emf) v(out)
.endc
