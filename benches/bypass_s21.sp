* bypass_s21: lna_bypass alone with its path closed, S-parameters between 50 ohm ports
.include ip/coils.spice

* THRU at VCC and THRUB at 0, each through 1 kohm
VCC VCC 0 {vdd}
VTHRU THRUSRC 0 {vdd}
RTHRU THRUSRC THRU 1k
VTHRUB THRUBSRC 0 0
RTHRUB THRUBSRC THRUB 1k

V1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
V2 RFOUT 0 dc 0 ac 0 portnum 2 z0 50
XDUT RFIN RFOUT AMPOUT THRU THRUB VSS VSS lna_bypass
VVSS VSS 0 0

* The sleeping core at AMPOUT: Cbout into the output coil's tap, the tank's Cm and
* Rcm, and Q2 off with its base held at VSS by Ccas
XCBOUT TAP AMPOUT cap_cmim w=36u l=36u
XLOUT COLL TAP VCC lna_coil_tap l1=0.57n l2=0.47n k=0.5 q=10 rdc=1.5
XCM COLL CMB cap_cmim w=15.4u l=15.4u
XRCM CMB VSS VSS rppd w=40u l=0.5u
XQ2A COLL VSS VSS VSS npn13G2 Nx=10
XQ2B COLL VSS VSS VSS npn13G2 Nx=10

.control
set num_threads=1
op
sp lin 61 5.0e9 6.5e9
let s21 = db(S_2_1)
let s11 = db(S_1_1)
let s22 = db(S_2_2)
meas sp s21_db find s21 at=5.8e9
meas sp s11_db max s11 from=5.725e9 to=5.85e9
meas sp s22_db max s22 from=5.725e9 to=5.85e9
.endc
