* seq_sleep_glitch: a 20 ns EN pulse in sleep at 100 ns, then a wake-up 1 us after it
.include ip/lna_core.spice
.include ip/lna.spice
.include benches/rig.spice

* supply, ground, enable and the reference following it
VBOARD BOARD 0 {vdd}
XSUP BOARD VCC rig_supply
XGND VSS VSSO rig_ground

* The pulse charges MID through Q2 and leaves it floating, so the wake-up
* starts from that state rather than from a discharged core.
VEN ENSRC 0 PWL(0 0 100n 0 102n {vdd} 120n {vdd} 122n 0 1120n 0 1122n {vdd})
REN ENSRC EN 1k
VBYP BYPSRC 0 0
RBYP BYPSRC BYP 1k
VON ON 0 PWL(0 0 100n 0 110n 1 120n 1 130n 0 1120n 0 1130n 1)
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
tran 1n 5u
meas tran v_iref_max_v max v(iref)

* Cex and Cbin block DC, so Le carries Q1's emitter current and Lb its base
* current. The difference also cancels Cex's charging current, which Le alone
* carries while the bias moves.
let ic1 = i(l.xdut.xle.l1) - i(l.xdut.xlb.l1)
let vcas = v(xdut.xcore.vcas)
let vce2 = v(xdut.coll) - v(xdut.xcore.mid)
let ic2 = -i(l.xdut.xlout.l1)
let mid = v(xdut.xcore.mid)
meas tran mid_before_wake_v find mid at=1.1u
write seq_sleep_glitch.raw v(en) ic1 vcas vce2 ic2
.endc
