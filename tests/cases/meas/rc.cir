RC low-pass, tau 1 us, step at 1 us and AC sweep
vin in 0 dc 0 ac 1 pwl(0 0 1u 0 1.000001u 1)
r1 in out 1k
c1 out 0 1n
.options reltol=1e-5
.control
tran 1n 4u 0 2n
ac dec 10 1e3 1e7
write rc.raw tran1.all ac1.all
set filetype=ascii
write rc_ascii.raw tran1.all ac1.all
.endc
.end
