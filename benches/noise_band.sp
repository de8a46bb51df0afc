* noise_band: noise figure of the LNA from 5.0 to 6.5 GHz, referred to a 290 K source
.include ip/lna_core.spice
.include ip/lna.spice
.include benches/rig.spice

* supply, ground, EN held high and the reference on
XRIG VCC VSS VSSO EN BYP IREF rig_awake

* 50 ohm source and load, both noiseless, so that only the LNA's own noise is counted
VEMF EMF 0 dc 0 ac 1
RSRC EMF IN 50 noisy=0
RLOAD OUT 0 50 noisy=0
XPADI IN VCC VSS rig_pad
XPADO OUT VCC VSS rig_pad

XDUT IN OUT VCC VSS VSSO EN BYP IREF lna

* same 25 MHz grid as sparam, and the same for ac and noise
.control
set num_threads=1
op
ac lin 61 5.0e9 6.5e9
noise v(OUT) VEMF lin 61 5.0e9 6.5e9
write noise_band.raw ac1.all noise1.all
.endc
