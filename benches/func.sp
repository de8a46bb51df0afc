* func: the LNA woken by EN amplifies a -40 dBm tone at 5.8 GHz
.include ip/lna_core.spice
.include ip/lna.spice
.include benches/rig.spice

* supply, ground, enable and reference
VBOARD BOARD 0 {vdd}
XSUP BOARD VCC rig_supply
XGND VSS VSSO rig_ground
VEN ENSRC 0 PULSE(0 {vdd} 20n 2n 2n 10 20)
REN ENSRC EN 1k
VBYP BYPSRC 0 0
RBYP BYPSRC BYP 1k
VON ON 0 PULSE(0 1 20n 10n 10n 10 20)
XREF BOARD IREFM ON rig_reference
VIREF IREFM IREF 0

* -40 dBm available from 50 ohm is 6.325 mV of EMF. The tone ramps on from
* 0.9 us so that the wake-up runs with long time steps.
BEMF EMF 0 V = 6.3246m*sin(3.6442474e10*time)*min(1, max(0, (time - 0.9u)/50n))
RSRC EMF IN 50
RLOAD OUT 0 50
XPADI IN VCC VSS rig_pad
XPADO OUT VCC VSS rig_pad

XDUT IN OUT VCC VSS VSSO EN BYP IREF lna

.options method=gear reltol=1e-4 trtol=1
.control
save v(emf) v(out) v(xdut.coll) v(xdut.xcore.mid)
tran 1n 1.05u
let vce2 = v(xdut.coll) - v(xdut.xcore.mid)
meas tran vce2_max_v max vce2 from=1.0u to=1.05u
write func.raw v(emf) v(out)
.endc
