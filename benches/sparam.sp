* sparam: two-port S-parameters of the LNA, 5.0 to 6.5 GHz
.include ip/lna_core.spice
.include ip/lna.spice
.include benches/rig.spice

* supply, ground, EN held high and the reference on
XRIG VCC VSS VSSO EN BYP IREF rig_awake

* ports through the pads
V1 IN 0 dc 0 ac 1 portnum 1 z0 50
V2 OUT 0 dc 0 ac 0 portnum 2 z0 50
XPADI IN VCC VSS rig_pad
XPADO OUT VCC VSS rig_pad

XDUT IN OUT VCC VSS VSSO EN BYP IREF lna

.control
op
* Cex blocks DC, so Le carries Q1's emitter current and Lb its base current
let ic1_ma = 1e3*(i(l.xdut.xle.l1) - i(l.xdut.xlb.l1))
let vce1_v = v(xdut.xcore.mid) - v(xdut.emit)
let vcas_v = v(xdut.xcore.vcas)
print ic1_ma vce1_v vcas_v
sp lin 61 5.0e9 6.5e9
let s21 = db(S_2_1)
let s11 = db(S_1_1)
let s22 = db(S_2_2)
let s12 = db(S_1_2)
meas sp s21_db find s21 at=5.8e9
meas sp s12_db find s12 at=5.8e9
meas sp s11_db max s11 from=5.725e9 to=5.85e9
meas sp s22_db max s22 from=5.725e9 to=5.85e9
* where S21 peaks and where the output tank matches best, on the 25 MHz grid
meas sp s21_peak_hz max_at s21
meas sp s22_dip_hz min_at s22
let s21_peak_ghz = 1e-9*s21_peak_hz
let s22_dip_ghz = 1e-9*s22_dip_hz
print s21_peak_ghz s22_dip_ghz
write sparam.raw S_1_1 S_2_1 S_2_2 S_1_2
.endc
