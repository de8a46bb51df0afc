* slow_edges: 10 us edges on EN (slow = 0) or on BYP (slow = 1), from gain mode back to gain mode, 40 us long
.include ip/lna_core.spice
.include ip/lna.spice
.include benches/rig.spice

.param slow=0
.csparam slow_byp={slow}

* EN (slow = 0) or BYP (slow = 1) leaves gain mode on a 10 us ramp from 5 us and
* returns on another from 20 us. The chip's Schmitt inputs decide where in a ramp
* the mode changes, so the board's reference stays on until the ramp into sleep or
* bypass has ended, and comes on as the ramp back to gain mode begins.
VBOARD BOARD 0 {vdd}
XSUP BOARD VCC rig_supply
XGND VSS VSSO rig_ground
VEN ENSRC 0 PWL(0 {vdd} 5u {vdd} 15u {slow*vdd} 20u {slow*vdd} 30u {vdd})
REN ENSRC EN 1k
VBYP BYPSRC 0 PWL(0 0 5u 0 15u {slow*vdd} 20u {slow*vdd} 30u 0)
RBYP BYPSRC BYP 1k
VON ON 0 PWL(0 1 15u 1 15.01u 0 20u 0 20.01u 1)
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
* A 1 ns step limit carries the solver through the Schmitt triggers' regenerative
* switch, where at fast_cold with a 10 us BYP edge and no limit the step fell to
* 6e-21 s and the run stopped (doc/notes/slow-edge-timestep.md).
tran 5n 40u 0 1n

* The return to gain mode is the last rising edge of EN, or of BYP's complement.
let back = (1 - slow_byp)*v(en) + slow_byp*(v(board) - v(byp))
let ic1 = i(l.xdut.xle.l1) - i(l.xdut.xlb.l1)
let vcas = v(xdut.xcore.vcas)
let vce2 = v(xdut.coll) - v(xdut.xcore.mid)
let ic2 = -i(l.xdut.xlout.l1)
write slow_edges.raw back ic1 vcas vce2 ic2
.endc
