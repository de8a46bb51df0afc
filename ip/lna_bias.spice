* Qref mirror, feed resistor and shunt switch

.subckt lna_bias IREF LBIN ENB VSS

* Qref, one unit emitter against Q1's 36 (N = 36)
XQREF IREF QB QE VSS npn13G2 Nx=1

* Base through N Rfeed and emitter through N times Le's DC resistance
* (36 x 0.35 ohm, about 12.6 ohm), so that Qref's drops equal Q1's and Ic1
* stays put as beta moves over corners.
* XRB is drawn in five segments: leff = 5 l + 4 (2 w/1.85 + ps) = 139.5 um
XRB IREF QB VSS rppd w=0.5u l=27.32u b=4
XRE QE VSS VSS rppd w=20u l=0.7u

* Rfeed lands at LBIN, where its noise current sees the source through Cbin
XRFEED IREF LBIN VSS rppd w=1u l=7.4u

* Cref keeps Qref's own noise off the feed
XCREF IREF VSS cap_cmim w=36u l=36u

* as and ad are left at zero, so the sg13_hv model computes the junction areas
* S2 shorts the mirror node when EN is low. No switch is placed in series
* with IREF because it would starve at slow_cold.
XS2 IREF ENB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
.ends lna_bias
