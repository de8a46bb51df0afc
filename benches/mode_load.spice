* Loads of lna_mode's outputs

* AMPEN: lna_enable's inverter and the gate of S4 in lna_bias, with their wiring.
* THRU and THRUB: the through path's gate and channel-bias resistors into the
* switches' gates and the DC blocks.
.subckt mode_load AMPEN THRU THRUB VCC VSS
XMPE ENB AMPEN VCC VCC sg13_hv_pmos w=2u l=0.45u ng=1
XMNE ENB AMPEN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XS4 VCC AMPEN VCC VCC sg13_hv_pmos w=2u l=0.45u ng=1
XWA AMPEN VSS cparasitic c=5f
XWE ENB VSS cparasitic c=3f

* series arms and the detune switch, gates
RSG1 THRU SG1 20k
CSG1 SG1 VSS 0.5p
RSG2 THRU SG2 20k
CSG2 SG2 VSS 0.5p
RDG THRU DG 20k
CDG DG VSS 0.5p
* shunt arm, channel bias
RHB THRU HB 10k
CHB HB VSS 3p

* shunt arm, gate
RHG THRUB HG 20k
CHG HG VSS 0.5p
* series arms, channel bias
RSB1 THRUB SB1 10k
CSB1 SB1 VSS 3p
RSB2 THRUB SB2 10k
CSB2 SB2 VSS 3p
RSB3 THRUB SB3 10k
CSB3 SB3 VSS 3p
.ends mode_load
