* twotone_level: the twotone bench at one level; the model bench sets amp, the peak EMF a tone
.include ip/lna.spice
.include benches/rig.spice

* supply, ground, enable and reference as in the twotone bench
VBOARD BOARD 0 {vdd}
XSUP BOARD VCC rig_supply
XGND VSS VSSO rig_ground
VEN ENSRC 0 PULSE(0 {vdd} 20n 2n 2n 10 20)
REN ENSRC EN 1k
VON ON 0 PULSE(0 1 20n 10n 10n 10 20)
XREF BOARD IREFM ON rig_reference
VIREF IREFM IREF 0

BEMF EMF 0 V = {amp}*(sin(3.6442474e10*time) + sin(3.6505306e10*time))*min(1, max(0, (time - 0.4u)/50n))
RSRC EMF IN 50
RLOAD OUT 0 50
XPADI IN VSS rig_pad
XPADO OUT VSS rig_pad

XDUT IN OUT VCC VSS VSSO EN IREF lna

.options method=gear reltol=1e-4 vntol=1e-8
.control
set num_threads=1
save v(emf) v(out)
tran 1n 0.6u 0 2p
write twotone.raw v(emf) v(out)
.endc
