* bypass_stab: Rollett K and |delta| of the LNA with its bypass path, 0.5 to 20 GHz
.include ip/lna_core.spice
.include ip/lna_bypass.spice
.include ip/lna.spice
.include benches/rig.spice

.param byp=0

* supply and grounds, with EN, the reference and the path's drives set by byp
VBOARD BOARD 0 {vdd}
XSUP BOARD VCC rig_supply
XGND VSS VSSO rig_ground
VEN ENSRC 0 {(1 - byp)*vdd}
REN ENSRC EN 1k
VON ON 0 {1 - byp}
XREF BOARD IREF ON rig_reference
VTHRU THRU 0 {byp*vdd}
VTHRUB THRUB 0 {(1 - byp)*vdd}

* ports through the pads
V1 IN 0 dc 0 ac 1 portnum 1 z0 50
V2 OUT 0 dc 0 ac 0 portnum 2 z0 50
XPADI IN VSS rig_pad
XPADO OUT VSS rig_pad

XDUT IN OUT VCC VSS VSSO EN IREF THRU THRUB lna_thru

* 625 points a decade gives 1003 log points, the last at 20.05 GHz, so the
* grid covers 20 GHz
.control
op
sp dec 625 0.5e9 20.06e9
write stab.raw S_1_1 S_1_2 S_2_1 S_2_2
.endc
