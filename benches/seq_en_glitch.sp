* seq_en_glitch: EN rises at 100 ns, falls 47 ns later and rises again 100 ns after that
.include ip/lna_core.spice
.include ip/lna.spice
.include benches/rig.spice

* supply, ground, enable and the reference following it
VBOARD BOARD 0 {vdd}
XSUP BOARD VCC rig_supply
XGND VSS VSSO rig_ground

* EN falls when Ic1 is about half way up at tt. Half the 64 ns wake-up would be
* too early, because Q1 only starts to conduct about 37 ns after EN rises.
VEN ENSRC 0 PWL(0 0 100n 0 102n {vdd} 147n {vdd} 149n 0 247n 0 249n {vdd})
REN ENSRC EN 1k
VBYP BYPSRC 0 0
RBYP BYPSRC BYP 1k
VON ON 0 PWL(0 0 100n 0 110n 1 147n 1 157n 0 247n 0 257n 1)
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
write seq_en_glitch.raw v(en) ic1 vcas vce2 ic2
.endc
