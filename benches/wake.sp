* wake: the LNA woken by EN at 100 ns, 4 us long
.include ip/lna_core.spice
.include ip/lna.spice
.include benches/rig.spice

* supply, ground, enable and reference
VBOARD BOARD 0 {vdd}
XSUP BOARD VCC rig_supply
XGND VSS VSSO rig_ground
VEN ENSRC 0 PULSE(0 {vdd} 100n 2n 2n 10 20)
REN ENSRC EN 1k
VBYP BYPSRC 0 0
RBYP BYPSRC BYP 1k
VON ON 0 PULSE(0 1 100n 10n 10n 10 20)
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
tran 1n 4u
let ile = i(l.xdut.xle.l1)
let vcas = v(xdut.xcore.vcas)
let en = v(en)
let psupply = v(board)*(i(v.xsup.vammeter) + i(viref))
meas tran pavg avg psupply from=3.5u to=4u
let pdc_mw = 1e3*pavg
meas tran v_iref_max_v max v(iref)

* Vce2 while Q2 carries more than 1 % of its active current. The output coil's
* current is Q2's collector current here, since COLL barely moves at these rates.
let ic2 = -i(l.xdut.xlout.l1)
meas tran ic2_active avg ic2 from=3.5u to=4u
let vce2 = v(xdut.coll) - v(xdut.xcore.mid)
let conducting = ic2 gt 0.01*ic2_active
let vce2_conducting = vce2*conducting
meas tran vce2_wake_max_v max vce2_conducting
print pdc_mw
write wake.raw en ile vcas
.endc
