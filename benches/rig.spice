* Bench fixtures shared by the LNA testbenches

* Every bench skips ngspice's first plain Newton attempt at the operating point and
* starts from gmin stepping. At the hot corners that attempt diverges through the
* HBTs' self-heating, and with the bypass in place the NaN it leaves made gmin and
* source stepping fail in one mismatch sample at slow_hot
* (doc/notes/bypass-operating-point.md).
.options noopiter

* Supply pin: 1 nH, 0.2 ohm bond wire from the board supply, with an ammeter
.param lvcc=1n rvcc=0.2
.subckt rig_supply BOARD VCC
LBOND BOARD 1 {lvcc}
RBOND 1 2 {rvcc}
VAMMETER 2 VCC 0
.ends rig_supply

* Ground returns: VSS and VSSO each on their own down-bonds to the paddle,
* coupled by kground (parallel bonds about 150 um apart), then the paddle's
* vias to the board, shared by both
.param lground=50p kground=0.3 lshared=10p
.subckt rig_ground VSS VSSO
LVSS VSS PADDLE {lground}
LVSSO VSSO PADDLE {lground}
KBONDS LVSS LVSSO {kground}
LSHARED PADDLE 0 {lshared}
.ends rig_ground

* RF bond pad: 80 fF to the die's ground (the kit's bondpad model has none) and
* the kit's 2 kV ESD pair, one diode to the die's VCC and one to VSS
.subckt rig_pad PAD VCC VSS
XPAD PAD VSS cparasitic c=80f
XESDVDD VCC PAD VSS diodevdd_2kv
XESDVSS VCC PAD VSS diodevss_2kv
.ends rig_pad

* 100 uA reference, an sg13_hv_pmos mirror from VCC whose sink follows ON (0 to 1 V).
* The pull-up cuts the mirror off hard once the sink has stopped.
.subckt rig_reference VCC IREF ON
GSINK DIODE 0 ON 0 100u
RPULL VCC DIODE 10meg
XMA DIODE DIODE VCC VCC sg13_hv_pmos w=20u l=1u ng=2
XMB IREF DIODE VCC VCC sg13_hv_pmos w=20u l=1u ng=2
.ends rig_reference

* Supply, grounds, EN held high and BYP at byp times VCC, each through 1 kohm:
* the fixture of every bench that runs the LNA from its operating point, in gain
* mode (byp = 0) or in bypass (byp = 1). The reference is on only in gain mode.
.param byp=0
.subckt rig_awake VCC VSS VSSO EN BYP IREF
VBOARD BOARD 0 {vdd}
XSUP BOARD VCC rig_supply
XGND VSS VSSO rig_ground
VEN ENSRC 0 {vdd}
REN ENSRC EN 1k
VBYP BYPSRC 0 {byp*vdd}
RBYP BYPSRC BYP 1k
VON ON 0 {1 - byp}
XREF BOARD IREF ON rig_reference
.ends rig_awake
