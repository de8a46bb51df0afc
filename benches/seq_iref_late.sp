* seq_iref_late: EN rises at 100 ns, the reference's ON input 500 ns later
.include ip/lna_core.spice
.include ip/lna.spice
.include benches/rig.spice

* supply, ground, enable and a late reference
VBOARD BOARD 0 {vdd}
XSUP BOARD VCC rig_supply
XGND VSS VSSO rig_ground
VEN ENSRC 0 PULSE(0 {vdd} 100n 2n 2n 10 20)
REN ENSRC EN 1k
VBYP BYPSRC 0 0
RBYP BYPSRC BYP 1k
VON ON 0 PULSE(0 1 600n 10n 10n 10 20)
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
set num_threads=1
tran 1n 4u
meas tran v_iref_max_v max v(iref)

* Cex and Cbin block DC, so Le carries Q1's emitter current and Lb its base
* current. The difference also cancels Cex's charging current, which Le alone
* carries while the bias moves.
let ic1 = i(l.xdut.xle.l1) - i(l.xdut.xlb.l1)
let vcas = v(xdut.xcore.vcas)
let vce2 = v(xdut.coll) - v(xdut.xcore.mid)
let ic2 = -i(l.xdut.xlout.l1)
write seq_iref_late.raw v(on) ic1 vcas vce2 ic2
.endc
