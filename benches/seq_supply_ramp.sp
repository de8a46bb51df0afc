* seq_supply_ramp: the board supply ramps from 0 to vdd in 10 us with EN high and the reference on
.include ip/lna_core.spice
.include ip/lna.spice
.include benches/rig.spice

* EN follows the supply through its 1 kohm, because its CMOS driver sits on the
* same ramp. The bench reference's sink is ideal, so its diode node goes below
* ground while the supply is under the mirror's Vgs.
VBOARD BOARD 0 PWL(0 0 100n 0 10.1u {vdd})
XSUP BOARD VCC rig_supply
XGND VSS VSSO rig_ground
REN BOARD EN 1k
RBYP BYP 0 1k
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
tran 1n 14u
meas tran v_iref_max_v max v(iref)

* Cex and Cbin block DC, so Le carries Q1's emitter current and Lb its base
* current. The difference also cancels Cex's charging current, which Le alone
* carries while the bias moves.
let ic1 = i(l.xdut.xle.l1) - i(l.xdut.xlb.l1)
let vcas = v(xdut.xcore.vcas)
let vce2 = v(xdut.coll) - v(xdut.xcore.mid)
let ic2 = -i(l.xdut.xlout.l1)
write seq_supply_ramp.raw v(board) ic1 vcas vce2 ic2
.endc
