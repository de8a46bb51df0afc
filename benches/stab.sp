* stab: Rollett K and |delta| of the LNA, 0.5 to 20 GHz
.include ip/lna_core.spice
.include ip/lna.spice
.include benches/rig.spice

* supply, ground, EN held high and the reference on
XRIG VCC VSS VSSO EN BYP IREF rig_awake

* ports through the pads
V1 IN 0 dc 0 ac 1 portnum 1 z0 50
V2 OUT 0 dc 0 ac 0 portnum 2 z0 50
XPADI IN VCC VSS rig_pad
XPADO OUT VCC VSS rig_pad

XDUT IN OUT VCC VSS VSSO EN BYP IREF lna

* 625 points a decade gives 1003 log points, the last at 20.05 GHz, so the
* grid covers 20 GHz
.control
op
sp dec 625 0.5e9 20.06e9
write stab.raw S_1_1 S_1_2 S_2_1 S_2_2
.endc
