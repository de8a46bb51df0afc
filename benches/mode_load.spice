* Loads of lna_mode's outputs

* The real devices of lna_core and lna_bypass stand here rather than lumped
* capacitors, because the switches' gate capacitance depends on their channel
* bias and the channel-bias resistors reach DC blocks of several pF. RFIN, RFOUT,
* BASE and EMIT sit at VSS, where the 50 ohm ports and the coils hold them.
.subckt mode_load AMPEN THRU THRUB VCC VSS

* AMPEN: lna_enable's inverter and S4 of lna_bias, with ENB's own gates
XMPE ENB AMPEN VCC VCC sg13_hv_pmos w=2u l=0.45u ng=1
XMNE ENB AMPEN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XS4 VCC AMPEN VCC VCC sg13_hv_pmos w=2u l=0.45u ng=1
XS2 VSS ENB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XS5 VSS ENB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XS3 VCC ENB VCC VCC sg13_hv_pmos w=40u l=0.45u ng=8
* straps from lna_mode to the core and the bypass, estimates
XWA AMPEN VSS cparasitic c=10f
XWT THRU VSS cparasitic c=20f
XWB THRUB VSS cparasitic c=20f

* THRU: the series arms' and the detune switch's gates
XRGIN THRU GIN VSS rppd w=0.5u l=39u
XSIN NIN GIN NMID VSS sg13_hv_nmos w=200u l=0.45u ng=200
XRGOUT THRU GOUT VSS rppd w=0.5u l=39u
XSOUT NMID GOUT NOUT VSS sg13_hv_nmos w=400u l=0.45u ng=400
XRGDET THRU GDET VSS rppd w=0.5u l=39u
XSDET VSS GDET VSS VSS sg13_hv_nmos w=150u l=0.45u ng=150

* THRU: channel bias of the shunt arm and the parting switch
XRSH THRU NSH VSS rppd w=0.5u l=7.8u
XCSH NMID NSH cap_cmim w=44u l=44u
XRAMP THRU AMPOUT VSS rppd w=0.5u l=19.5u
XCBOUT VSS AMPOUT cap_cmim w=36u l=36u
XRNAMP THRU NAMP VSS rppd w=0.5u l=19.5u
XCAMP NAMP VSS cap_cmim w=60u l=60u

* THRUB: the shunt arm's and the parting switch's gates
XRGSH THRUB GSH VSS rppd w=0.5u l=39u
XSSH NSH GSH VSS VSS sg13_hv_nmos w=80u l=0.45u ng=80
XRGAMP THRUB GAMP VSS rppd w=0.5u l=39u
XSAMP AMPOUT GAMP NAMP VSS sg13_hv_nmos w=600u l=0.45u ng=300

* THRUB: channel bias of the series arms
XRIN THRUB NIN VSS rppd w=0.5u l=19.5u
XCIN VSS NIN cap_cmim w=44u l=44u
XRMID THRUB NMID VSS rppd w=0.5u l=7.8u
XROUT THRUB NOUT VSS rppd w=0.5u l=7.8u
XCOUT NOUT VSS cap_cmim w=44u l=44u
.ends mode_load
