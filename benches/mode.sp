* mode: lna_mode through sleep, gain, bypass and back, 2 ns control edges
.include benches/mode_load.spice

.csparam vcc_level={vdd}

* lna_mode and its loads on supplies of their own, so that the block's own
* current is measured
VVCC VCC 0 {vdd}
VLOAD VCCL 0 {vdd}
VSS VSS 0 0

* EN and BYP through 1 kohm. Sequence: gain at 0.5 us, bypass at 1.5 us, gain at
* 2.5 us, sleep at 3.5 us, BYP high at 4 us, bypass from sleep at 4.5 us, sleep at 5.5 us.
VEN ENSRC 0 PWL(0 0 0.5u 0 0.502u {vdd} 3.5u {vdd} 3.502u 0 4.5u 0 4.502u {vdd} 5.5u {vdd} 5.502u 0)
REN ENSRC EN 1k
VBYP BYPSRC 0 PWL(0 0 1.5u 0 1.502u {vdd} 2.5u {vdd} 2.502u 0 4u 0 4.002u {vdd})
RBYP BYPSRC BYP 1k

XDUT EN BYP AMPEN THRU THRUB VCC VSS lna_mode
XLOAD AMPEN THRU THRUB VCCL VSS mode_load

* At the cold corners the operating point falls back to a transient op, and the
* default gmin of 1e-12 then shows as a few hundred pA of false supply current.
.options method=gear reltol=1e-4 gmin=1e-15
.control
set num_threads=1
tran 0.1n 6u
let half = 0.5*vcc_level
let low = 0.1*vcc_level
let high = 0.9*vcc_level

* break before make on BYP's edges
meas tran t_amp_off when v(ampen)=$&half fall=1
meas tran t_thru_on when v(thru)=$&half rise=1
meas tran t_thru_off when v(thru)=$&half fall=1
meas tran t_amp_on2 when v(ampen)=$&half rise=2
let byp_rise_gap_ns = 1e9*(t_thru_on - t_amp_off)
let byp_fall_gap_ns = 1e9*(t_amp_on2 - t_thru_off)
let break_before_make_ns = 0.5*(byp_rise_gap_ns + byp_fall_gap_ns - abs(byp_rise_gap_ns - byp_fall_gap_ns))

* prompt edges on EN
meas tran t_en_on when v(en)=$&half rise=1
meas tran t_amp_on when v(ampen)=$&half rise=1
meas tran t_en_off when v(en)=$&half fall=1
meas tran t_amp_off2 when v(ampen)=$&half fall=2
meas tran t_en_on2 when v(en)=$&half rise=2
meas tran t_thru_on2 when v(thru)=$&half rise=2
meas tran t_en_off2 when v(en)=$&half fall=2
meas tran t_thru_off2 when v(thru)=$&half fall=2
let en_ampen_rise_ns = 1e9*(t_amp_on - t_en_on)
let en_ampen_fall_ns = 1e9*(t_amp_off2 - t_en_off)
let en_thru_rise_ns = 1e9*(t_thru_on2 - t_en_on2)
let en_thru_fall_ns = 1e9*(t_thru_off2 - t_en_off2)

* output edges, 10 to 90 %, on BYP's edges
meas tran t_ampen_fall trig v(ampen) val=$&high fall=1 targ v(ampen) val=$&low fall=1
meas tran t_ampen_rise trig v(ampen) val=$&low rise=2 targ v(ampen) val=$&high rise=2
meas tran t_thru_rise trig v(thru) val=$&low rise=1 targ v(thru) val=$&high rise=1
meas tran t_thru_fall trig v(thru) val=$&high fall=1 targ v(thru) val=$&low fall=1
meas tran t_thrub_fall trig v(thrub) val=$&high fall=1 targ v(thrub) val=$&low fall=1
meas tran t_thrub_rise trig v(thrub) val=$&low rise=1 targ v(thrub) val=$&high rise=1
let ampen_fall_ns = 1e9*t_ampen_fall
let ampen_rise_ns = 1e9*t_ampen_rise
let thru_rise_ns = 1e9*t_thru_rise
let thru_fall_ns = 1e9*t_thru_fall
let thrub_fall_ns = 1e9*t_thrub_fall
let thrub_rise_ns = 1e9*t_thrub_rise

* Supply current in each mode. The gain and bypass windows start 0.8 us after a
* switch, where the source-follower nodes of the Schmitt triggers and the gate
* stacks still draw a tail of a few hundred pA that falls off as 1/t.
let ivcc = -i(vvcc)
meas tran i_sleep avg ivcc from=0.3u to=0.5u
meas tran i_gain avg ivcc from=1.3u to=1.5u
meas tran i_bypass avg ivcc from=2.3u to=2.5u
let idd_sleep_na = 1e9*i_sleep
let idd_gain_na = 1e9*i_gain
let idd_bypass_na = 1e9*i_bypass

* AMPEN and THRU never high together
let both = 0.5*(v(ampen) + v(thru) - abs(v(ampen) - v(thru)))
meas tran both_max max both
let overlap_mv = 1e3*both_max

print byp_rise_gap_ns byp_fall_gap_ns break_before_make_ns
print en_ampen_rise_ns en_ampen_fall_ns en_thru_rise_ns en_thru_fall_ns
print ampen_rise_ns ampen_fall_ns thru_rise_ns thru_fall_ns thrub_rise_ns thrub_fall_ns
print idd_sleep_na idd_gain_na idd_bypass_na
print overlap_mv
write mode.raw v(en) v(byp) v(ampen) v(thru) v(thrub)
.endc
