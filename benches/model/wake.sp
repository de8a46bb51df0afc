* wake: the LNA woken by EN at 100 ns, with the Le current, probing no net inside the core
.include ip/lna.spice
.include benches/rig.spice

* supply, ground, enable and reference as in the wake bench
VBOARD BOARD 0 {vdd}
XSUP BOARD VCC rig_supply
XGND VSS VSSO rig_ground
VEN ENSRC 0 PULSE(0 {vdd} 100n 2n 2n 10 20)
REN ENSRC EN 1k
VBYP BYPSRC 0 0
RBYP BYPSRC BYP 1k
VON ON 0 PULSE(0 1 100n 10n 10n 10 20)
XREF BOARD IREF ON rig_reference

RSRC IN 0 50
RLOAD OUT 0 50
XPADI IN VCC VSS rig_pad
XPADO OUT VCC VSS rig_pad

XDUT IN OUT VCC VSS VSSO EN BYP IREF lna

.options method=gear reltol=1e-4
.control
set num_threads=1
tran 1n 2u
write wake.raw v(en) i(l.xdut.xle.l1)
.endc
