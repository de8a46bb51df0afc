* Mode decode of the bypass, thick oxide

* as and ad are left at zero, so the sg13_hv model computes the junction areas

.subckt lna_mode EN BYP AMPEN THRU THRUB VCC VSS

* Schmitt trigger on EN. The feedback pair sets about 0.55 V of hysteresis and
* is off with the input at either rail, so no static current flows.
XMENP1 EN_P EN VCC VCC sg13_hv_pmos w=3u l=0.45u ng=1
XMENP2 EN_B EN EN_P VCC sg13_hv_pmos w=3u l=0.45u ng=1
XMENN2 EN_B EN EN_N VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMENN1 EN_N EN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMENPF EN_P EN_B VSS VCC sg13_hv_pmos w=3u l=0.45u ng=1
XMENNF EN_N EN_B VCC VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMENP EN_S EN_B VCC VCC sg13_hv_pmos w=3u l=0.45u ng=1
XMENN EN_S EN_B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* Schmitt trigger on BYP
XMBYPP1 BYP_P BYP VCC VCC sg13_hv_pmos w=3u l=0.45u ng=1
XMBYPP2 BYP_B BYP BYP_P VCC sg13_hv_pmos w=3u l=0.45u ng=1
XMBYPN2 BYP_B BYP BYP_N VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMBYPN1 BYP_N BYP VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMBYPPF BYP_P BYP_B VSS VCC sg13_hv_pmos w=3u l=0.45u ng=1
XMBYPNF BYP_N BYP_B VCC VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMBYPP BYP_S BYP_B VCC VCC sg13_hv_pmos w=3u l=0.45u ng=1
XMBYPN BYP_S BYP_B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* outputs read back
XMAMPRP AMPEN_LOW AMPEN VCC VCC sg13_hv_pmos w=3u l=0.45u ng=1
XMAMPRN AMPEN_LOW AMPEN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMTHRRP THRU_LOW THRU VCC VCC sg13_hv_pmos w=3u l=0.45u ng=1
XMTHRRN THRU_LOW THRU VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* AMPEN hold. HOLD is set within a few ns whenever AMPEN rises, even for a
* glitch, and released through R and C once AMPEN is low. CLEAR rises about
* 45 ns after AMPEN has fallen.
XMAMPHP AMPEN_HOLD AMPEN_LOW VCC VCC sg13_hv_pmos w=2u l=0.45u ng=1
XMAMPHN AMPEN_TAIL AMPEN_LOW VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
* 52 kohm into 1 pF: the break before make, 30 to 60 ns over the corners. The
* resistor is drawn in eight segments of 24.015 um with seven bends, 201 um in all.
XRAMPH AMPEN_HOLD AMPEN_TAIL VSS rppd w=1u l=24.015u b=7
XCAMPH AMPEN_HOLD VSS cap_cmim w=25.8u l=25.8u
XMAMPCP AMPEN_CLEAR AMPEN_HOLD VCC VCC sg13_hv_pmos w=3u l=0.45u ng=1
XMAMPCN AMPEN_CLEAR AMPEN_HOLD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* THRU hold
XMTHRHP THRU_HOLD THRU_LOW VCC VCC sg13_hv_pmos w=2u l=0.45u ng=1
XMTHRHN THRU_TAIL THRU_LOW VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XRTHRH THRU_HOLD THRU_TAIL VSS rppd w=1u l=24.015u b=7
XCTHRH THRU_HOLD VSS cap_cmim w=25.8u l=25.8u
XMTHRCP THRU_CLEAR THRU_HOLD VCC VCC sg13_hv_pmos w=3u l=0.45u ng=1
XMTHRCN THRU_CLEAR THRU_HOLD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* AMPEN = EN and not BYP, once THRU is clear
XMAMPPA AMPEN_N EN_S VCC VCC sg13_hv_pmos w=2u l=0.45u ng=1
XMAMPPB AMPEN_N BYP_B VCC VCC sg13_hv_pmos w=2u l=0.45u ng=1
XMAMPPC AMPEN_N THRU_LOW VCC VCC sg13_hv_pmos w=2u l=0.45u ng=1
XMAMPPD AMPEN_N THRU_CLEAR VCC VCC sg13_hv_pmos w=2u l=0.45u ng=1
* 3 um nmos: four in series
XMAMPNA AMPEN_N EN_S AMPEN_S1 VSS sg13_hv_nmos w=3u l=0.45u ng=1
XMAMPNB AMPEN_S1 BYP_B AMPEN_S2 VSS sg13_hv_nmos w=3u l=0.45u ng=1
XMAMPNC AMPEN_S2 THRU_LOW AMPEN_S3 VSS sg13_hv_nmos w=3u l=0.45u ng=1
XMAMPND AMPEN_S3 THRU_CLEAR VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1
XMAMPP AMPEN AMPEN_N VCC VCC sg13_hv_pmos w=6u l=0.45u ng=1
XMAMPN AMPEN AMPEN_N VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1

* THRU = EN and BYP, once AMPEN is clear
XMTHRPA THRU_N EN_S VCC VCC sg13_hv_pmos w=2u l=0.45u ng=1
XMTHRPB THRU_N BYP_S VCC VCC sg13_hv_pmos w=2u l=0.45u ng=1
XMTHRPC THRU_N AMPEN_LOW VCC VCC sg13_hv_pmos w=2u l=0.45u ng=1
XMTHRPD THRU_N AMPEN_CLEAR VCC VCC sg13_hv_pmos w=2u l=0.45u ng=1
XMTHRNA THRU_N EN_S THRU_S1 VSS sg13_hv_nmos w=3u l=0.45u ng=1
XMTHRNB THRU_S1 BYP_S THRU_S2 VSS sg13_hv_nmos w=3u l=0.45u ng=1
XMTHRNC THRU_S2 AMPEN_LOW THRU_S3 VSS sg13_hv_nmos w=3u l=0.45u ng=1
XMTHRND THRU_S3 AMPEN_CLEAR VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1

* through-path drivers
XMTHRP1 THRU_P THRU_N VCC VCC sg13_hv_pmos w=8u l=0.45u ng=1
XMTHRN1 THRU_P THRU_N VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1
XMTHRP2 THRU_Q THRU_P VCC VCC sg13_hv_pmos w=12u l=0.45u ng=2
XMTHRN2 THRU_Q THRU_P VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
* 120 um pmos: THRUB sees 1.4 kohm to its far caps and must step past 90 % at once,
* since THRU's fall pulls it back by about 25 mV through the shunt arm's block
XMTHRBP THRUB THRU_P VCC VCC sg13_hv_pmos w=120u l=0.45u ng=12
XMTHRBN THRUB THRU_P VSS VSS sg13_hv_nmos w=20u l=0.45u ng=2
* 40 um pmos: THRU sees 1.7 kohm to its far caps
XMTHRTP THRU THRU_Q VCC VCC sg13_hv_pmos w=40u l=0.45u ng=4
XMTHRTN THRU THRU_Q VSS VSS sg13_hv_nmos w=14u l=0.45u ng=2

.ends lna_mode
