RC wake-up, tau 20 ns, charged to 1.8 V by EN rising at 100 ns
ven en 0 dc 0 pwl(0 0 100n 0 101n 1.8)
r1 en out 20
c1 out 0 1n
.control
tran 0.1n 1u 0 0.2n
write rc_wake.raw
.endc
.end
