* Bypass through path and output parting switch

.subckt lna_bypass RFIN RFOUT AMPOUT THRU THRUB VSS VSSO

* as and ad are left at zero, so the sg13_hv model computes the junction areas.
* Every switch has 2 um fingers. Extracted finger by finger, each finger's bulk
* network ends at VSS, so the junctions load every terminal to VSS, and 2 um
* fingers load it about 14 % less than 1 um ones, with less off capacitance and
* half the devices (doc/notes/switch-extraction.md).

* DC blocks. XCOUT and XCAMP have RFOUT on the top plate, so that the bottom
* plates' capacitance to the substrate sits on the switch nodes.
* 44 um, 2.9 pF: the path settles within about 150 ns of BYP at slow_hot
XCIN RFIN NIN cap_cmim w=44u l=44u
XCOUT RFOUT NOUT cap_cmim w=44u l=44u
XCSH NMID NSH cap_cmim w=44u l=44u

* Series arms, gates from THRU
* 200 um: 0.06 dB of NF at tt in gain mode, sized for NF
XSIN NIN GIN NMID VSS sg13_hv_nmos w=200u l=0.45u ng=100
* 400 um: 9 ohm at ss 85 C, sized for loss
XSOUT NMID GOUT NOUT VSS sg13_hv_nmos w=400u l=0.45u ng=200
* 20 kohm: the gates follow the RF
XRGIN THRU GIN VSS rppd w=0.5u l=9.2u b=3
XRGOUT THRU GOUT VSS rppd w=0.5u l=9.2u b=3

* Channel bias from THRUB, at VCC while the path is open
* 10 kohm at RFIN costs 0.03 dB of NF. The others are 4 kohm, because CSH
* swings by twice VCC through RMID and RSH when the path closes, and gain
* mode either shorts their noise or holds it behind an open arm.
XRIN THRUB NIN VSS rppd w=0.5u l=9.39u b=1
XRMID THRUB NMID VSS rppd w=0.5u l=7.8u
XROUT THRUB NOUT VSS rppd w=0.5u l=7.8u

* Shunt arm, on in gain mode
* 80 um: 35 ohm at tt holds the isolation across the open path
XSSH NSH GSH VSSO VSS sg13_hv_nmos w=80u l=0.45u ng=40
XRGSH THRUB GSH VSS rppd w=0.5u l=9.2u b=3
XRSH THRU NSH VSS rppd w=0.5u l=7.8u

* Output parting switch, on in gain mode
* In bypass it parts the sleeping tank from RFOUT, because the tank is the gain
* mode's 50 ohm output match and would take almost half the bypassed power.
* 600 um: 6 ohm at ss 85 C, about 0.8 dB of gain-mode S21 at slow_hot
XSAMP AMPOUT GAMP NAMP VSS sg13_hv_nmos w=600u l=0.45u ng=300
XRGAMP THRUB GAMP VSS rppd w=0.5u l=9.2u b=3
XRAMP THRU AMPOUT VSS rppd w=0.5u l=9.39u b=1
XRNAMP THRU NAMP VSS rppd w=0.5u l=9.39u b=1
* 60 um, 5.4 pF: in series with Cbout, -j5 ohm in the gain path
XCAMP RFOUT NAMP cap_cmim w=60u l=60u
.ends lna_bypass
