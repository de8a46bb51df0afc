* Qref mirror fed with 7.75 times IREF, feed resistor and sleep switches

.subckt lna_bias IREF LBIN EN ENB VCC VSS

* IREF turned round by a 1:1 nmos mirror and multiplied by 7.75 in a pmos mirror of
* 10 um unit fingers, so that Qref can be eight instances. Multiplying in the nmos
* mirror instead would draw the whole 775 uA twice. Large gate areas keep each
* pair's mismatch under 1 %.
XMN1 IREF IREF VSS VSS sg13_hv_nmos w=40u l=2u ng=4
XMN2 PG IREF VSS VSS sg13_hv_nmos w=40u l=2u ng=4
XMP1 PG PG VCC VCC sg13_hv_pmos w=40u l=1u ng=4
XMP2 NREF PG VCC VCC sg13_hv_pmos w=310u l=1u ng=31

* Qref, eight unit emitters against Q1's 36 (N = 4.5). The kit draws one area
* factor per instance, so matching comes from the count of instances.
XQREF1 NREF QB QE1 VSS npn13G2 Nx=1
XQREF2 NREF QB QE2 VSS npn13G2 Nx=1
XQREF3 NREF QB QE3 VSS npn13G2 Nx=1
XQREF4 NREF QB QE4 VSS npn13G2 Nx=1
XQREF5 NREF QB QE5 VSS npn13G2 Nx=1
XQREF6 NREF QB QE6 VSS npn13G2 Nx=1
XQREF7 NREF QB QE7 VSS npn13G2 Nx=1
XQREF8 NREF QB QE8 VSS npn13G2 Nx=1

* Each emitter through 36 times Le's DC resistance (36 x 0.35 ohm, about 12.6 ohm),
* and the bases through N Rfeed, so that Qref's drops equal Q1's and Ic1 stays
* put as beta moves over corners
XRE1 QE1 VSS VSS rppd w=20u l=0.7u
XRE2 QE2 VSS VSS rppd w=20u l=0.7u
XRE3 QE3 VSS VSS rppd w=20u l=0.7u
XRE4 QE4 VSS VSS rppd w=20u l=0.7u
XRE5 QE5 VSS VSS rppd w=20u l=0.7u
XRE6 QE6 VSS VSS rppd w=20u l=0.7u
XRE7 QE7 VSS VSS rppd w=20u l=0.7u
XRE8 QE8 VSS VSS rppd w=20u l=0.7u
XRB NREF QB VSS rppd w=0.5u l=17.0u

* Rfeed lands at LBIN, where its noise current sees the source through Cbin
XRFEED NREF LBIN VSS rppd w=1u l=7.4u

* Cref keeps Qref's and the mirrors' noise off the feed
XCREF NREF VSS cap_cmim w=36u l=36u

* as and ad are left at zero, so the sg13_hv model computes the junction areas
* Asleep, S2 shorts IREF, S4 lifts the pmos gates to VCC and S5 holds NREF low.
* No switch is placed in series with IREF because it would starve at slow_cold.
XS2 IREF ENB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XS4 PG EN VCC VCC sg13_hv_pmos w=2u l=0.45u ng=1
XS5 NREF ENB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
.ends lna_bias
