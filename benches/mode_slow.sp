* mode_slow: lna_mode with 10 us edges on EN and on BYP
.include benches/mode_load.spice

.csparam vcc_level={vdd}

* lna_mode and its loads on supplies of their own, so that the block's own
* current is measured
VVCC VCC 0 {vdd}
VLOAD VCCL 0 {vdd}
VSS VSS 0 0

* Sequence: gain from 5 us, bypass from 20 us, gain from 35 us, sleep from 50 us,
* BYP high from 65 us, bypass from sleep from 80 us, sleep from 95 us, each on a
* 10 us ramp
VEN ENSRC 0 PWL(0 0 5u 0 15u {vdd} 50u {vdd} 60u 0 80u 0 90u {vdd} 95u {vdd} 105u 0)
REN ENSRC EN 1k
VBYP BYPSRC 0 PWL(0 0 20u 0 30u {vdd} 35u {vdd} 45u 0 65u 0 75u {vdd})
RBYP BYPSRC BYP 1k

XDUT EN BYP AMPEN THRU THRUB VCC VSS lna_mode
XLOAD AMPEN THRU THRUB VCCL VSS mode_load

* At the cold corners the operating point falls back to a transient op, and the
* default gmin of 1e-12 then shows as a few hundred pA of false supply current.
.options method=gear reltol=1e-4 gmin=1e-15
.control
set num_threads=1
tran 2n 110u
let half = 0.5*vcc_level
let low = 0.1*vcc_level
let high = 0.9*vcc_level

* Transitions of each output, counted at 10, 50 and 90 % of VCC. A runt or a
* bounce shows as a difference between the three counts, so the largest is printed.
let n = length(time)
let ampen_10 = v(ampen) gt low
let ampen_50 = v(ampen) gt half
let ampen_90 = v(ampen) gt high
let thru_10 = v(thru) gt low
let thru_50 = v(thru) gt half
let thru_90 = v(thru) gt high
let thrub_10 = v(thrub) gt low
let thrub_50 = v(thrub) gt half
let thrub_90 = v(thrub) gt high
let ampen_c10 = (n-1)*mean(abs(ampen_10[1,n-1] - ampen_10[0,n-2]))
let ampen_c50 = (n-1)*mean(abs(ampen_50[1,n-1] - ampen_50[0,n-2]))
let ampen_c90 = (n-1)*mean(abs(ampen_90[1,n-1] - ampen_90[0,n-2]))
let thru_c10 = (n-1)*mean(abs(thru_10[1,n-1] - thru_10[0,n-2]))
let thru_c50 = (n-1)*mean(abs(thru_50[1,n-1] - thru_50[0,n-2]))
let thru_c90 = (n-1)*mean(abs(thru_90[1,n-1] - thru_90[0,n-2]))
let thrub_c10 = (n-1)*mean(abs(thrub_10[1,n-1] - thrub_10[0,n-2]))
let thrub_c50 = (n-1)*mean(abs(thrub_50[1,n-1] - thrub_50[0,n-2]))
let thrub_c90 = (n-1)*mean(abs(thrub_90[1,n-1] - thrub_90[0,n-2]))
let ampen_counts = vector(3)
let ampen_counts[0] = ampen_c10
let ampen_counts[1] = ampen_c50
let ampen_counts[2] = ampen_c90
let thru_counts = vector(3)
let thru_counts[0] = thru_c10
let thru_counts[1] = thru_c50
let thru_counts[2] = thru_c90
let thrub_counts = vector(3)
let thrub_counts[0] = thrub_c10
let thrub_counts[1] = thrub_c50
let thrub_counts[2] = thrub_c90
let ampen_transitions = nint(vecmax(ampen_counts))
let thru_transitions = nint(vecmax(thru_counts))
let thrub_transitions = nint(vecmax(thrub_counts))

* break before make on BYP's edges
meas tran t_amp_off when v(ampen)=$&half fall=1
meas tran t_thru_on when v(thru)=$&half rise=1
meas tran t_thru_off when v(thru)=$&half fall=1
meas tran t_amp_on2 when v(ampen)=$&half rise=2
let byp_rise_gap_ns = 1e9*(t_thru_on - t_amp_off)
let byp_fall_gap_ns = 1e9*(t_amp_on2 - t_thru_off)

* input thresholds, read from EN when AMPEN and THRU switch
meas tran t_amp_on when v(ampen)=$&half rise=1
meas tran t_amp_off2 when v(ampen)=$&half fall=2
meas tran en_rise_threshold_v find v(en) at=t_amp_on
meas tran en_fall_threshold_v find v(en) at=t_amp_off2
meas tran byp_rise_threshold_v find v(byp) at=t_amp_off
meas tran byp_fall_threshold_v find v(byp) at=t_thru_off
let en_hysteresis_mv = 1e3*(en_rise_threshold_v - en_fall_threshold_v)
let byp_hysteresis_mv = 1e3*(byp_rise_threshold_v - byp_fall_threshold_v)

* output edges, 10 to 90 %
meas tran t_ampen_rise trig v(ampen) val=$&low rise=1 targ v(ampen) val=$&high rise=1
meas tran t_ampen_fall trig v(ampen) val=$&high fall=1 targ v(ampen) val=$&low fall=1
meas tran t_thru_rise trig v(thru) val=$&low rise=1 targ v(thru) val=$&high rise=1
meas tran t_thru_fall trig v(thru) val=$&high fall=1 targ v(thru) val=$&low fall=1
let ampen_rise_ns = 1e9*t_ampen_rise
let ampen_fall_ns = 1e9*t_ampen_fall
let thru_rise_ns = 1e9*t_thru_rise
let thru_fall_ns = 1e9*t_thru_fall

* AMPEN and THRU never high together
let both = 0.5*(v(ampen) + v(thru) - abs(v(ampen) - v(thru)))
meas tran both_max max both
let overlap_mv = 1e3*both_max

print ampen_transitions thru_transitions thrub_transitions
print byp_rise_gap_ns byp_fall_gap_ns
print en_rise_threshold_v en_fall_threshold_v en_hysteresis_mv
print byp_rise_threshold_v byp_fall_threshold_v byp_hysteresis_mv
print ampen_rise_ns ampen_fall_ns thru_rise_ns thru_fall_ns
print overlap_mv
write mode_slow.raw v(en) v(byp) v(ampen) v(thru) v(thrub)
.endc
