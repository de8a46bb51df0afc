* bypass_noise: noise figure of the LNA with its bypass path at 5.8 GHz, referred to a 290 K source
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

* 50 ohm source and load, both noiseless, so that only the LNA's own noise is counted
VEMF EMF 0 dc 0 ac 1
RSRC EMF IN 50 noisy=0
RLOAD OUT 0 50 noisy=0
XPADI IN VSS rig_pad
XPADO OUT VSS rig_pad

XDUT IN OUT VCC VSS VSSO EN IREF THRU THRUB lna_thru

.control
op
ac lin 1 5.8e9 5.8e9
noise v(OUT) VEMF lin 1 5.8e9 5.8e9
write noise.raw ac1.all noise1.all
.endc
