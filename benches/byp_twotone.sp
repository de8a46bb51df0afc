* byp_twotone: third-order intermodulation of the bypass path, tones at 5.80 and 5.81 GHz, from the bypass operating point
.include ip/lna_core.spice
.include ip/lna.spice
.include benches/rig.spice

* supply, ground, EN and BYP held high, the reference off
VBOARD BOARD 0 {vdd}
XSUP BOARD VCC rig_supply
XGND VSS VSSO rig_ground
VEN ENSRC 0 {vdd}
REN ENSRC EN 1k
VBYP BYPSRC 0 {vdd}
RBYP BYPSRC BYP 1k
VON ON 0 0
XREF BOARD IREFM ON rig_reference
VIREF IREFM IREF 0

* Each tone is -15 dBm available from 50 ohm (112.5 mV of EMF), then 10 dB more.
* At -35 dBm the path's products would sit at the solver's floor. The tones ramp on
* over 20 ns and the window is 0.05 to 0.15 us, one period of the 10 MHz spacing,
* since the path holds no slow state that the tones move.
.param amp=112.47m
BEMF EMF 0 V = {amp}*(sin(3.6442474e10*time) + sin(3.6505306e10*time))*min(1, time/20n)
RSRC EMF IN 50
RLOAD OUT 0 50
XPADI IN VCC VSS rig_pad
XPADO OUT VCC VSS rig_pad

XDUT IN OUT VCC VSS VSSO EN BYP IREF lna

.options method=gear reltol=1e-4 vntol=1e-8
.control
save v(emf) v(out)
tran 1n 0.15u 0 2p
write byp_twotone_low.raw v(emf) v(out)
alterparam amp=355.66m
reset
tran 1n 0.15u 0 2p
write byp_twotone_high.raw v(emf) v(out)
.endc
