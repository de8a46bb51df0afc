* Drawn core of the LNA: every kit device, no coils

.subckt lna_core RFIN RFOUT LBIN BASE EMIT COLL TAP VCC VSS VSSO EN IREF THRU
XAMP BASE EMIT COLL VCAS MID VSS THRU lna_amp
XBIAS IREF LBIN EN ENB VCC VSS lna_bias
XCBIAS VCC VCAS ENB VSS lna_cbias
XEN EN ENB VCC VSS lna_enable

* DC blocks
XCBIN RFIN LBIN cap_cmim w=36u l=36u
XCBOUT TAP RFOUT cap_cmim w=36u l=36u

* Cm tunes the whole output coil to 5.8 GHz. Its series resistor damps the
* L1-Cm series resonance near 8 GHz. Both return to VSSO, so the tank's
* current stays off the bonds that close Q1's input loop.
* 15.4 um centres the tank between the cap corners with the parting switch in.
* Rcm is 0.8 um long (0.5 um before the RF pads carried their ESD pair), which
* holds Rollett K above 1 at fast_cold with 100 pH ground bonds.
XCM COLL CMB cap_cmim w=15.4u l=15.4u
XRCM CMB VSSO VSS rppd w=40u l=0.8u

* Cdd with a damping branch, so the 1 nH bond wire against Cdd has a Q under 5.
* MIM.g allows 5625 um2 in one device, so both are repeated instances.
XCDD1 VCC VSSO cap_cmim w=40u l=40u
XCDD2 VCC VSSO cap_cmim w=40u l=40u
XCDD3 VCC VSSO cap_cmim w=40u l=40u
XCDD4 VCC VSSO cap_cmim w=40u l=40u
XCDAMP1 VCC DAMP cap_cmim w=60u l=60u
XCDAMP2 VCC DAMP cap_cmim w=60u l=60u
XCDAMP3 VCC DAMP cap_cmim w=60u l=60u
XCDAMP4 VCC DAMP cap_cmim w=60u l=60u
XRDAMP DAMP VSSO VSS rppd w=20u l=0.6u

* The decoupling's bottom plates couple VSSO to VSS through the substrate by
* about 230 fF, which resonates with the two ground bonds near 20 GHz. Rgnd
* (about 25 ohm) with Cgnd damps that resonance and keeps the grounds apart at DC.
XCGND VSSO GSN cap_cmim w=25u l=25u
XRGND GSN VSS VSS rppd w=10u l=0.7u
.ends lna_core
