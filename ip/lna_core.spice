* Drawn core of the LNA: every kit device, no coils

.subckt lna_core RFIN RFOUT LBIN BASE EMIT COLL TAP VCC VSS EN IREF
XAMP BASE EMIT COLL VCAS VSS lna_amp
XBIAS IREF LBIN ENB VSS lna_bias
XCBIAS VCC VCAS ENB VSS lna_cbias
XEN EN ENB VCC VSS lna_enable

* DC blocks
XCBIN RFIN LBIN cap_cmim w=36u l=36u
XCBOUT TAP RFOUT cap_cmim w=36u l=36u

* Cm tunes the whole output coil to 5.8 GHz. Its series resistor damps the
* L1-Cm series resonance near 8 GHz, where the load current returning through
* the ground bonds would otherwise take Rollett K below 1.
XCM COLL CMB cap_cmim w=16.87u l=16.87u
XRCM CMB VSS VSS rppd w=40u l=0.5u

* Cdd with a damping branch, so the 1 nH bond wire against Cdd has a Q under 5
XCDD VCC VSS cap_cmim w=80u l=80u
XCDAMP VCC DAMP cap_cmim w=120u l=120u
XRDAMP DAMP VSS VSS rppd w=20u l=0.6u

* wire loads
XWRI RFIN VSS cparasitic c=10f
XWRO RFOUT VSS cparasitic c=10f
XWT TAP VSS cparasitic c=10f
XWV VCC VSS cparasitic c=30f
.ends lna_core
