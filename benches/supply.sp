* supply: Q of the VCC bond wire against the core's decoupling
.include ip/lna_core.spice
.include ip/lna.spice
.include benches/rig.spice

* supply, ground, EN held high and the reference on
XRIG VCC VSS VSSO EN BYP IREF rig_awake

* 50 ohm terminations through the pads
RSRC IN 0 50
RLOAD OUT 0 50
XPADI IN VCC VSS rig_pad
XPADO OUT VCC VSS rig_pad

XDUT IN OUT VCC VSS VSSO EN BYP IREF lna

* 1 A of AC current into the die's VCC reads the supply impedance in ohm
IPROBE 0 VCC dc 0 ac 1

.control
op
ac dec 400 0.2e9 10e9
let zvcc = vm(vcc)
meas ac zpeak max zvcc
let zhalf = zpeak/sqrt(2)
meas ac flow when zvcc=zhalf rise=1
meas ac fhigh when zvcc=zhalf fall=1
* the resonance sits at the geometric mean of the half-power points
let supply_q = sqrt(flow*fhigh)/(fhigh - flow)
let supply_peak_ohm = zpeak
print supply_q supply_peak_ohm
.endc
