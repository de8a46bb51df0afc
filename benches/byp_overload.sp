* byp_overload: a strong tone at 5.8 GHz held in gain mode for 2 us, then BYP raised, 2.4 us long
.include ip/lna_core.spice
.include ip/lna.spice
.include benches/rig.spice

* The tone's available power from 50 ohm, in dBm
.param pin=-30

* supply, ground and EN held high; BYP rises at 2 us, when the reference stops
VBOARD BOARD 0 {vdd}
XSUP BOARD VCC rig_supply
XGND VSS VSSO rig_ground
VEN ENSRC 0 {vdd}
REN ENSRC EN 1k
VBYP BYPSRC 0 PULSE(0 {vdd} 2u 2n 2n 1 2)
RBYP BYPSRC BYP 1k
VON ON 0 PULSE(1 0 2u 10n 10n 1 2)
XREF BOARD IREFM ON rig_reference
VIREF IREFM IREF 0

* the tone ramps on over 20 ns from gain mode's operating point
BEMF EMF 0 V = {sqrt(0.4*pow(10,pin/10))}*sin(3.6442474e10*time)*min(1, time/20n)
RSRC EMF IN 50
RLOAD OUT 0 50
XPADI IN VCC VSS rig_pad
XPADO OUT VCC VSS rig_pad

XDUT IN OUT VCC VSS VSSO EN BYP IREF lna

* a step limit of a twentieth of the tone's period holds each peak of Vce2
.options method=gear
.control
save v(xdut.coll) v(xdut.xcore.mid) i(l.xdut.xlout.l1)
tran 1n 2.4u 0 8.6p
let vce2 = v(xdut.coll) - v(xdut.xcore.mid)
let ic2 = -i(l.xdut.xlout.l1)
write byp_overload.raw vce2 ic2
.endc
