* LNA macro: the drawn core with its lumped coils

.subckt lna RFIN RFOUT VCC VSS EN IREF
XCORE RFIN RFOUT LBIN BASE EMIT COLL TAP VCC VSS EN IREF lna_core
XLB LBIN BASE lna_coil l=1.732n q=10
XLE EMIT VSS lna_coil l=0.225n q=7
XLOUT COLL TAP VCC lna_coil_tap l1=0.591n l2=0.382n k=0.5 q=10
.ends lna
