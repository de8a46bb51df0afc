* byp_edges: BYP rises at 0.3 us and falls at 1.3 us with no tone, 3 us long
.include ip/lna_core.spice
.include ip/lna.spice
.include benches/rig.spice

* supply, ground and EN held high; the reference is on only while BYP is low
VBOARD BOARD 0 {vdd}
XSUP BOARD VCC rig_supply
XGND VSS VSSO rig_ground
VEN ENSRC 0 {vdd}
REN ENSRC EN 1k
VBYP BYPSRC 0 PULSE(0 {vdd} 0.3u 2n 2n 1u 10u)
RBYP BYPSRC BYP 1k
VON ON 0 PULSE(1 0 0.3u 10n 10n 1u 10u)
XREF BOARD IREFM ON rig_reference
VIREF IREFM IREF 0

* 50 ohm terminations through the pads
RSRC IN 0 50
RLOAD OUT 0 50
XPADI IN VCC VSS rig_pad
XPADO OUT VCC VSS rig_pad

XDUT IN OUT VCC VSS VSSO EN BYP IREF lna

.options method=gear reltol=1e-4
.control
tran 1n 3u

* BYP's fall is the last rising edge of its complement, from which Ic1 and VCAS
* settle. Ic1 is I(Le) - I(Lb), which cancels Cex's charging current.
let bypfall = v(board) - v(byp)
let ic1 = i(l.xdut.xle.l1) - i(l.xdut.xlb.l1)
let vcas = v(xdut.xcore.vcas)
let vce2 = v(xdut.coll) - v(xdut.xcore.mid)
let ic2 = -i(l.xdut.xlout.l1)
write byp_edges.raw bypfall ic1 vcas vce2 ic2
.endc
