6 dB pi pad for 50 ohm between two S-parameter ports
v1 in 0 dc 0 ac 1 portnum=1 z0=50
rp1 in 0 150.476
rs1 in out 37.3519
rp2 out 0 150.476
v2 out 0 dc 0 ac 0 portnum=2 z0=50
.control
sp lin 40 0.5e9 20e9
write pad_sp.raw
.endc
.end
