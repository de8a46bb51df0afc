* byp_tone: a -30 dBm tone at 5.8 GHz through one edge of BYP at 80 ns, from that mode's operating point
.include ip/lna_core.spice
.include ip/lna.spice
.include benches/rig.spice

* edge = 1 for BYP rising (gain to bypass), 0 for BYP falling (bypass to gain)
.param edge=1

* supply, ground and EN held high; the reference is on only while BYP is low
VBOARD BOARD 0 {vdd}
XSUP BOARD VCC rig_supply
XGND VSS VSSO rig_ground
VEN ENSRC 0 {vdd}
REN ENSRC EN 1k
VBYP BYPSRC 0 PULSE({(1 - edge)*vdd} {edge*vdd} 80n 2n 2n 1 2)
RBYP BYPSRC BYP 1k
VON ON 0 PULSE({edge} {1 - edge} 80n 10n 10n 1 2)
XREF BOARD IREFM ON rig_reference
VIREF IREFM IREF 0

* -30 dBm available from 50 ohm is 20 mV of EMF, ramped on over 20 ns
BEMF EMF 0 V = 20m*sin(3.6442474e10*time)*min(1, time/20n)
RSRC EMF IN 50
RLOAD OUT 0 50
XPADI IN VCC VSS rig_pad
XPADO OUT VCC VSS rig_pad

XDUT IN OUT VCC VSS VSSO EN BYP IREF lna

* The rows read the tone against its own settled levels in the same run, to 0.5
* and 1 dB, so the solver keeps its default tolerances under a step limit of a
* twentieth of the tone's period.
* gmin at 1e-15: with the detune switch extracted as 30 fingers, gmin stepping
* from the default gmin lost the bypass operating point at tt to the HBTs'
* self-heating NaN (note "Detune switch in the core", Figures before and after)
.options method=gear gmin=1e-15
.control
save v(out) v(byp) v(emf)
tran 1n 0.35u 0 8.6p
write byp_tone.raw v(out) v(byp) v(emf)
.endc
