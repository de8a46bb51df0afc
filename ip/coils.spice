* Lumped coil models, the only ideal elements of the IP

* Series R sets the coil's Q at 5.8 GHz and is kept at DC too, so Le's drop
* enters the mirror's accounting.
.subckt lna_coil A B l=1n q=10
.param omega = 3.6442474e10
L1 A 1 {l}
R1 1 B {omega*l/q}
.ends lna_coil

* Tapped coil, A (collector end) to T (tap) to B (supply end), sections coupled by k.
* The series R is set on the whole coil, L1 + L2 + 2M, for Q = q, and shared by length.
.subckt lna_coil_tap A T B l1=0.6n l2=0.4n k=0.5 q=10
.param mutual = {k*sqrt(l1*l2)}
.param omega = 3.6442474e10
.param rtotal = {omega*(l1 + l2 + 2*mutual)/q}
L1 A 1 {l1}
R1 1 T {rtotal*l1/(l1 + l2)}
L2 T 2 {l2}
R2 2 B {rtotal*l2/(l1 + l2)}
K12 L1 L2 {k}
.ends lna_coil_tap
