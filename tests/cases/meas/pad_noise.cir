6 dB pi pad for 50 ohm, noiseless source and load, temperature from -D tempc
vsrc emf 0 dc 0 ac 1
rsrc emf in 50 noisy=0
rp1 in 0 150.476
rs1 in out 37.3519
rp2 out 0 150.476
rload out 0 50 noisy=0
.control
option temp=$tempc
ac lin 3 5.7e9 5.9e9
noise v(out) vsrc lin 3 5.7e9 5.9e9
write pad_noise.raw ac1.all noise1.all
.endc
.end
