* pdown: the LNA put to sleep by EN at 1 us, 10 us long
.include ip/lna_core.spice
.include ip/lna.spice
.include benches/rig.spice

* supply, ground, enable and reference
VBOARD BOARD 0 {vdd}
XSUP BOARD VCC rig_supply
XGND VSS VSSO rig_ground
VEN ENSRC 0 PULSE({vdd} 0 1u 2n 2n 10 20)
REN ENSRC EN 1k
VBYP BYPSRC 0 0
RBYP BYPSRC BYP 1k
VON ON 0 PULSE(1 0 1u 10n 10n 10 20)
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
tran 2n 10u

* The bench reference's 10 Mohm pull-up leaves a tail near 0.8 us, so the
* sleep current is averaged over the last microsecond, 8 us after EN falls.
let isupply = i(v.xsup.vammeter) + i(viref)
meas tran iavg avg isupply from=9u to=10u
let idd_ua = 1e6*iavg
meas tran v_iref_max_v max v(iref)

* Vce2 while Q2 carries more than 1 % of its active current
let ic2 = -i(l.xdut.xlout.l1)
meas tran ic2_active avg ic2 from=0.5u to=1u
let vce2 = v(xdut.coll) - v(xdut.xcore.mid)
let conducting = ic2 gt 0.01*ic2_active
let vce2_conducting = vce2*conducting
meas tran vce2_pdown_max_v max vce2_conducting
print idd_ua

* waveforms for the datasheet's timing figure
let ile = i(l.xdut.xle.l1)
let vcas = v(xdut.xcore.vcas)
let en = v(en)
write pdown.raw en ile vcas
.endc
