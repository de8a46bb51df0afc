Matched through line, 5.8 GHz tone of 0.2 V EMF from 50 ohm into 50 ohm
vsrc emf 0 dc 0 sin(0 0.2 5.8e9)
rsrc emf in 50
vthru in out dc 0
rload out 0 50
.control
tran 1p 12n 0 10p
write through_tone.raw
.endc
.end
