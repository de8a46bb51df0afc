* Lumped coil models, the only ideal elements of the IP

* A drawn coil's DC resistance is well below its 5.8 GHz loss, because skin,
* proximity and substrate losses only set in at RF. rdc carries the DC current
* and the R-L section (corner at 5.8 GHz) adds the rest of the loss in band, so
* Q at 5.8 GHz is exactly q at 27 C. L1 is cut by the section's inductance at 5.8 GHz.
*
* The aluminium's resistivity rises by 3.53e-3 per kelvin. rdc takes all of it, and
* the R-L section only its square root (tc1 = alpha/2, tc2 = -alpha^2/8). The
* section stands for the surface impedance (1 + j) Rs, so both its R and its L
* follow: scaling RSKIN alone would lower its real part at 5.8 GHz.
.subckt lna_coil A B l=1n q=10 rdc=0.1
.param omega = 3.6442474e10
.param tcdc = 3.53e-3 tcrf1 = 1.765e-3 tcrf2 = -1.5576e-6
.param rskin = {omega*l/q - rdc}
L1 A 1 {l - rskin/omega}
RDC 1 2 {rdc} tc1={tcdc}
RSKIN 2 B {2*rskin} tc1={tcrf1} tc2={tcrf2}
LSKIN 2 B {2*rskin/omega} tc1={tcrf1} tc2={tcrf2}
.ends lna_coil

* Tapped coil, A (collector end) to T (tap) to B (supply end), sections coupled by k.
* The loss is set on the whole coil, L1 + L2 + 2M, for Q = q, and shared by length,
* as is rdc. Each section's self inductance is cut by its R-L section's share, and
* the coupling raised to keep the mutual inductance, so both sections and M are
* exact at 5.8 GHz.
.subckt lna_coil_tap A T B l1=0.6n l2=0.4n k=0.5 q=10 rdc=0.1
.param omega = 3.6442474e10
.param tcdc = 3.53e-3 tcrf1 = 1.765e-3 tcrf2 = -1.5576e-6
.param mutual = {k*sqrt(l1*l2)}
.param rskin = {omega*(l1 + l2 + 2*mutual)/q - rdc}
.param rskin1 = {rskin*l1/(l1 + l2)}
.param rskin2 = {rskin*l2/(l1 + l2)}
.param l1core = {l1 - rskin1/omega}
.param l2core = {l2 - rskin2/omega}
L1 A 1 {l1core}
RDC1 1 2 {rdc*l1/(l1 + l2)} tc1={tcdc}
RSKIN1 2 T {2*rskin1} tc1={tcrf1} tc2={tcrf2}
LSKIN1 2 T {2*rskin1/omega} tc1={tcrf1} tc2={tcrf2}
L2 T 3 {l2core}
RDC2 3 4 {rdc*l2/(l1 + l2)} tc1={tcdc}
RSKIN2 4 B {2*rskin2} tc1={tcrf1} tc2={tcrf2}
LSKIN2 4 B {2*rskin2/omega} tc1={tcrf1} tc2={tcrf2}
K12 L1 L2 {mutual/sqrt(l1core*l2core)}
.ends lna_coil_tap
