* byp_compress: one tone at 5.8 GHz through the bypass, from the bypass operating point, 0.1 us long
.include ip/lna_core.spice
.include ip/lna.spice
.include benches/rig.spice

* The tone's available power from 50 ohm, in dBm
.param pin=-10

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

* the tone ramps on over 20 ns; the path holds no slow state that it moves
BEMF EMF 0 V = {sqrt(0.4*pow(10,pin/10))}*sin(3.6442474e10*time)*min(1, time/20n)
RSRC EMF IN 50
RLOAD OUT 0 50
XPADI IN VCC VSS rig_pad
XPADO OUT VCC VSS rig_pad

XDUT IN OUT VCC VSS VSSO EN BYP IREF lna

.options method=gear reltol=1e-4
.control
save v(emf) v(out)
tran 1n 0.1u 0 4.3p
write byp_compress.raw v(emf) v(out)
.endc
