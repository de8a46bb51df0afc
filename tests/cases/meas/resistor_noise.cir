Lone 50 ohm resistor noise at 27 C, plain and squared densities
vsrc in 0 dc 0 ac 1
r1 in out 50
rsense out 0 1e12 noisy=0
.control
noise v(out) vsrc lin 3 1e9 10e9
set sqrnoise
noise v(out) vsrc lin 3 1e9 10e9
write resistor_noise.raw noise1.all noise3.all
.endc
.end
