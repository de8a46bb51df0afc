6 dB pi pad for 50 ohm at 85 C, analyses in the netlist for ngspice -r
vsrc emf 0 dc 0 ac 1
rsrc emf in 50 noisy=0
rp1 in 0 150.476
rs1 in out 37.3519
rp2 out 0 150.476
rload out 0 50 noisy=0
.temp 85
.ac lin 3 5.7e9 5.9e9
.noise v(out) vsrc lin 3 5.7e9 5.9e9
.end
