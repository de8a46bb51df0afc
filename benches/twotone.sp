* twotone: third-order intermodulation of the LNA on the transistors, tones at 5.80 GHz and f2 (5.81 GHz)
.include ip/lna_core.spice
.include ip/lna.spice
.include benches/rig.spice

* supply, ground, EN held high and the reference on
XRIG VCC VSS VSSO EN BYP IREF rig_awake

* Each tone is -35 dBm available from 50 ohm (11.25 mV of EMF), then 6 dB more for the
* slope of the third-order product. The run starts from the operating point, so the
* tones ramp on over 50 ns from t = 0 and the window is 0.15 to 0.25 us.
.param amp=11.247m f2=5.81e9
BEMF EMF 0 V = {amp}*(sin(3.6442474e10*time) + sin({6.2831853*f2}*time))*min(1, time/50n)
RSRC EMF IN 50
RLOAD OUT 0 50
XPADI IN VCC VSS rig_pad
XPADO OUT VCC VSS rig_pad

XDUT IN OUT VCC VSS VSSO EN BYP IREF lna

.options method=gear reltol=1e-4 vntol=1e-8
.control
* The products sit near -94 dBm. Without a 2 ps step limit the integration error
* leaves a floor near -70 dBm, and the third-order slope reads under 1. Newton's
* default vntol of 1 uV is a tenth of the product's amplitude, so it is 10 nV.
save v(emf) v(out)
tran 1n 0.25u 0 2p
write twotone_low.raw v(emf) v(out)
alterparam amp=22.494m
reset
tran 1n 0.25u 0 2p
write twotone_high.raw v(emf) v(out)
.endc
