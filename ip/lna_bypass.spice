* Bypass through path and output parting switch

.subckt lna_bypass RFIN RFOUT AMPOUT THRU THRUB VSS VSSO

* as and ad are left at zero, so the sg13_hv model computes the junction areas.
* Every switch uses fingers of 1 or 2 um. The kit's bulk resistance grows as the
* finger narrows, and with 8 um fingers it sits where the junctions' loss peaks at
* 5.8 GHz (0.24 dB more NF at slow_hot for the same widths).

* DC blocks
* 44 um, 2.9 pF: the path settles within about 150 ns of BYP at slow_hot
XCIN RFIN NIN cap_cmim w=44u l=44u
XCOUT NOUT RFOUT cap_cmim w=44u l=44u
XCSH NMID NSH cap_cmim w=44u l=44u

* Series arms, gates from THRU
* 200 um: 0.06 dB of NF at tt in gain mode, sized for NF
XSIN NIN GIN NMID VSS sg13_hv_nmos w=200u l=0.45u ng=200
* 400 um: 9 ohm at ss 85 C, sized for loss
XSOUT NMID GOUT NOUT VSS sg13_hv_nmos w=400u l=0.45u ng=400
* 20 kohm: the gates follow the RF
XRGIN THRU GIN VSS rppd w=0.5u l=39u
XRGOUT THRU GOUT VSS rppd w=0.5u l=39u

* Channel bias from THRUB, at VCC while the path is open
* 10 kohm at RFIN costs 0.03 dB of NF. The others are 4 kohm, because CSH
* swings by twice VCC through RMID and RSH when the path closes, and gain
* mode either shorts their noise or holds it behind an open arm.
XRIN THRUB NIN VSS rppd w=0.5u l=19.5u
XRMID THRUB NMID VSS rppd w=0.5u l=7.8u
XROUT THRUB NOUT VSS rppd w=0.5u l=7.8u

* Shunt arm, on in gain mode
* 80 um: 35 ohm at tt holds the isolation across the open path
XSSH NSH GSH VSSO VSS sg13_hv_nmos w=80u l=0.45u ng=80
XRGSH THRUB GSH VSS rppd w=0.5u l=39u
XRSH THRU NSH VSS rppd w=0.5u l=7.8u

* Output parting switch, on in gain mode
* In bypass it parts the sleeping tank from RFOUT, because the tank is the gain
* mode's 50 ohm output match and would take almost half the bypassed power.
* 600 um: 6 ohm at ss 85 C, about 0.8 dB of gain-mode S21 at slow_hot
XSAMP AMPOUT GAMP NAMP VSS sg13_hv_nmos w=600u l=0.45u ng=300
XRGAMP THRUB GAMP VSS rppd w=0.5u l=39u
XRAMP THRU AMPOUT VSS rppd w=0.5u l=19.5u
XRNAMP THRU NAMP VSS rppd w=0.5u l=19.5u
* 60 um, 5.4 pF: in series with Cbout, -j5 ohm in the gain path
XCAMP NAMP RFOUT cap_cmim w=60u l=60u

* Wire loads
XWIN RFIN VSS cparasitic c=10f
XWOUT RFOUT VSS cparasitic c=10f
XWAMP AMPOUT VSS cparasitic c=10f
XWNIN NIN VSS cparasitic c=5f
XWNMID NMID VSS cparasitic c=10f
XWNOUT NOUT VSS cparasitic c=5f
XWNSH NSH VSS cparasitic c=5f
XWNAMP NAMP VSS cparasitic c=5f
.ends lna_bypass
