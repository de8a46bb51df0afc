* byp_idd: supply current in bypass, EN and BYP high with the reference off, 4 us long
.include ip/lna_core.spice
.include ip/lna.spice
.include benches/rig.spice

* supply, ground, EN and BYP held high, the reference off (refon = 1 leaves it on)
.param refon=0
VBOARD BOARD 0 {vdd}
XSUP BOARD VCC rig_supply
XGND VSS VSSO rig_ground
VEN ENSRC 0 {vdd}
REN ENSRC EN 1k
VBYP BYPSRC 0 {vdd}
RBYP BYPSRC BYP 1k
VON ON 0 {refon}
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
tran 2n 4u

* The operating point is only a start, so the current is averaged over the
* last microsecond of a transient, once the bias resistors' charges have settled.
let isupply = i(v.xsup.vammeter) + i(viref)
meas tran iavg avg isupply from=3u to=4u
let idd_ua = 1e6*iavg
let ic1 = i(l.xdut.xle.l1) - i(l.xdut.xlb.l1)
meas tran ic1avg avg ic1 from=3u to=4u
let ic1_ua = 1e6*ic1avg
print idd_ua ic1_ua
.endc
