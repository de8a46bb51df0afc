* Q1 with its base-emitter capacitor Cex, and the cascode Q2

.subckt lna_amp BASE EMIT COLL VCAS MID VSS THRU

* Q1, 12 x Nx=3: 36 unit emitters against Qref's eight, so 3.4 mA from 8 x 100 uA.
* Twelve instances average the kit's per-instance area factor to 2.9 %.
XQ1A MID BASE EMIT VSS npn13G2 Nx=3
XQ1B MID BASE EMIT VSS npn13G2 Nx=3
XQ1C MID BASE EMIT VSS npn13G2 Nx=3
XQ1D MID BASE EMIT VSS npn13G2 Nx=3
XQ1E MID BASE EMIT VSS npn13G2 Nx=3
XQ1F MID BASE EMIT VSS npn13G2 Nx=3
XQ1G MID BASE EMIT VSS npn13G2 Nx=3
XQ1H MID BASE EMIT VSS npn13G2 Nx=3
XQ1I MID BASE EMIT VSS npn13G2 Nx=3
XQ1J MID BASE EMIT VSS npn13G2 Nx=3
XQ1K MID BASE EMIT VSS npn13G2 Nx=3
XQ1L MID BASE EMIT VSS npn13G2 Nx=3

* Cex: C_T = Cin + Cex near 510 fF puts X_CT near 54 ohm at 5.8 GHz. Cin of Q1
* is about 230 fF at 3.4 mA, so K = Cin/C_T is near 0.45. A 15.4 um Cex (K near
* 0.39) gave 0.7 dB less S21 and more NF at slow_hot for 0.5 dB more IIP3.
* 10.8 um (13.6 um before the detune switch): the switch's extracted off
* capacitance and junctions to VSS take the rest of C_T. A larger Cex raises K
* with 100 pH ground bonds at fast_cold, but costs S21 and NF at slow_hot.
XCEX BASE EMIT cap_cmim w=10.8u l=10.8u

* Detune switch across Q1's base and emitter, on while the amplifier sleeps
* 150 um: about 23 ohm at ss 85 C stops the sleeping input's series resonance.
* Extraction gives every finger its own bulk network to VSS, so the junctions
* load BASE and EMIT to VSS through about 13 ohm whatever the finger width. 5 um
* fingers put less junction there than 1 or 2 um fingers, and only 30 devices
* into every transient. as and ad are left at zero, so the sg13_hv model
* computes the junction areas.
XSDET BASE GDET EMIT VSS sg13_hv_nmos w=150u l=0.45u ng=30
* 20 kohm: the gate follows the RF
XRGDET THRU GDET VSS rppd w=0.5u l=39u

* Q2, 2 x Nx=10
XQ2A COLL VCAS MID VSS npn13G2 Nx=10
XQ2B COLL VCAS MID VSS npn13G2 Nx=10
.ends lna_amp
