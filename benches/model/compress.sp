* compress: one tone at 5.8 GHz stepped on through the LNA, awake; the model bench sets amp, the peak EMF
.include ip/lna.spice
.include benches/rig.spice

* supply, ground, EN held high and the reference on
XRIG VCC VSS VSSO EN BYP IREF rig_awake

BEMF EMF 0 V = {amp}*sin(3.6442474e10*time)*min(1, time/0.5n)
RSRC EMF IN 50
RLOAD OUT 0 50
XPADI IN VCC VSS rig_pad
XPADO OUT VCC VSS rig_pad

XDUT IN OUT VCC VSS VSSO EN BYP IREF lna

* Near -40 dBm the compression is under 0.001 dB, below the integration error of
* free steps, so every level runs on the same 2 ps step and is referred to the lowest.
* Newton stops within vntol and reltol of each node's whole voltage, a microvolt or
* more by default, which at -40 dBm reads as 0.0006 dB of compression. A vntol of
* 10 nV takes that error below 1e-6 of the tone; 0.1 nV stalled the model's wake.
* Each level is a run of its own, because the model's transient stalled at its
* first step after alterparam and reset. The gain at -20 dBm has settled to 0.0001
* dB and 0.001 degree of its 100 to 150 ns figure by 30 ns, so the steady gain is
* read from 30 to 60 ns, and the runs stop at 61 ns, past the last step window.
.options method=gear reltol=1e-4 vntol=1e-8
.control
set num_threads=1
save v(emf) v(out)
tran 2p 61n 0 2p
write compress.raw v(emf) v(out)
.endc
