* seq_iref_on: EN falls at 1 us and rises at 5 us while the reference stays on
.include ip/lna_core.spice
.include ip/lna.spice
.include benches/rig.spice

* supply, ground, enable and a reference that is never turned off
VBOARD BOARD 0 {vdd}
XSUP BOARD VCC rig_supply
XGND VSS VSSO rig_ground
VEN ENSRC 0 PWL(0 {vdd} 1u {vdd} 1.002u 0 5u 0 5.002u {vdd})
REN ENSRC EN 1k
VBYP BYPSRC 0 0
RBYP BYPSRC BYP 1k
VON ON 0 1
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
tran 1n 9u
meas tran v_iref_max_v max v(iref)

* Cex and Cbin block DC, so Le carries Q1's emitter current and Lb its base
* current. The difference also cancels Cex's charging current, which Le alone
* carries while the bias moves.
let ic1 = i(l.xdut.xle.l1) - i(l.xdut.xlb.l1)
let vcas = v(xdut.xcore.vcas)
let vce2 = v(xdut.coll) - v(xdut.xcore.mid)
let ic2 = -i(l.xdut.xlout.l1)

* VCC and the reference's current, as in pdown. The sleep window (4 to 5 us)
* starts 3 us after EN falls.
let isupply = i(v.xsup.vammeter) + i(viref)
write seq_iref_on.raw v(en) ic1 vcas vce2 ic2 isupply
.endc
