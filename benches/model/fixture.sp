* fixture: lna_core biased as in the LNA, every RF port on a bias tee, for its admittance and noise at 5.8 GHz
.include benches/rig.spice

* supply, EN and reference as in rig_awake, with VSS the ideal ground
VDC VDD 0 {vdd}
VEN ENSRC 0 {vdd}
REN ENSRC EN 1k
VON ON 0 1
XREF VDD IREF ON rig_reference

* DC paths through the LNA's own coils, each behind 1 H so that it is open at 5.8 GHz
XLB LBIN LBDC lna_coil l=1.732n q=10 rdc=2.5
LTBASE LBDC BASE 1
XLE EMDC 0 lna_coil l=0.225n q=7 rdc=0.35
LTEMIT EMIT EMDC 1
XLOUT CODC TPDC VDD lna_coil_tap l1=0.591n l2=0.382n k=0.5 q=10 rdc=1.5
LTCOLL COLL CODC 1
LTTAP TAP TPDC 1
LTVCC VCC VDD 1
LTVSSO VSSO 0 1
LTRFIN RFIN 0 1
LTRFOUT RFOUT 0 1

* each port's AC drive through 1 F; its current is the port current
CPRFIN RFIN PRFIN 1
VPRFIN PRFIN 0 dc 0 ac 0
CPLBIN LBIN PLBIN 1
VPLBIN PLBIN 0 dc 0 ac 0
CPBASE BASE PBASE 1
VPBASE PBASE 0 dc 0 ac 0
CPEMIT EMIT PEMIT 1
VPEMIT PEMIT 0 dc 0 ac 0
CPCOLL COLL PCOLL 1
VPCOLL PCOLL 0 dc 0 ac 0
CPTAP TAP PTAP 1
VPTAP PTAP 0 dc 0 ac 0
CPRFOUT RFOUT PRFOUT 1
VPRFOUT PRFOUT 0 dc 0 ac 0
CPVCC VCC PVCC 1
VPVCC PVCC 0 dc 0 ac 0
CPVSSO VSSO PVSSO 1
VPVSSO PVSSO 0 dc 0 ac 0

XCORE RFIN RFOUT LBIN BASE EMIT COLL TAP VCC 0 VSSO EN IREF lna_core

* Short-circuit noise currents of BASE, EMIT and COLL as voltages, each once as it
* is and once turned by 90 degrees (a 1/omega inductor fed by the current), so that
* the sums below give the real and the imaginary part of every correlation.
.param omega = 3.6442474e10
HNB NB 0 VPBASE 1
HNE NE 0 VPEMIT 1
HNC NC 0 VPCOLL 1
HNL NL 0 VPLBIN 1
FJE 0 JE VPEMIT 1
LJE JE 0 {1/omega}
FJC 0 JC VPCOLL 1
LJC JC 0 {1/omega}
ESBE SBE 0 VOL = 'V(NB) + V(NE)'
ESBC SBC 0 VOL = 'V(NB) + V(NC)'
ESEC SEC 0 VOL = 'V(NE) + V(NC)'
EJBE JBE 0 VOL = 'V(NB) + V(JE)'
EJBC JBC 0 VOL = 'V(NB) + V(JC)'
EJEC JEC 0 VOL = 'V(NE) + V(JC)'

.options method=gear reltol=1e-4
.control
set num_threads=1
op
let ic1_ma = 1e3*(i(l.xle.l1) - i(l.xlb.l1))
let ivcc_ma = 1e3*i(ltvcc)
let v_iref_v = v(iref)
let v_lbin_v = v(lbin)
print ic1_ma ivcc_ma v_iref_v v_lbin_v

* one AC run for each port driven alone (alter takes no variable in its @ name)
set appendwrite
alter @vprfin[acmag] = 1
ac lin 3 1e9 5.8e9
write fixture_ac.raw v(rfin) i(vprfin) v(lbin) i(vplbin) v(base) i(vpbase) v(emit) i(vpemit) v(coll) i(vpcoll) v(tap) i(vptap) v(rfout) i(vprfout) v(vcc) i(vpvcc) v(vsso) i(vpvsso) v(je) v(jc)
alter @vprfin[acmag] = 0
alter @vplbin[acmag] = 1
ac lin 3 1e9 5.8e9
write fixture_ac.raw v(rfin) i(vprfin) v(lbin) i(vplbin) v(base) i(vpbase) v(emit) i(vpemit) v(coll) i(vpcoll) v(tap) i(vptap) v(rfout) i(vprfout) v(vcc) i(vpvcc) v(vsso) i(vpvsso) v(je) v(jc)
alter @vplbin[acmag] = 0
alter @vpbase[acmag] = 1
ac lin 3 1e9 5.8e9
write fixture_ac.raw v(rfin) i(vprfin) v(lbin) i(vplbin) v(base) i(vpbase) v(emit) i(vpemit) v(coll) i(vpcoll) v(tap) i(vptap) v(rfout) i(vprfout) v(vcc) i(vpvcc) v(vsso) i(vpvsso) v(je) v(jc)
alter @vpbase[acmag] = 0
alter @vpemit[acmag] = 1
ac lin 3 1e9 5.8e9
write fixture_ac.raw v(rfin) i(vprfin) v(lbin) i(vplbin) v(base) i(vpbase) v(emit) i(vpemit) v(coll) i(vpcoll) v(tap) i(vptap) v(rfout) i(vprfout) v(vcc) i(vpvcc) v(vsso) i(vpvsso) v(je) v(jc)
alter @vpemit[acmag] = 0
alter @vpcoll[acmag] = 1
ac lin 3 1e9 5.8e9
write fixture_ac.raw v(rfin) i(vprfin) v(lbin) i(vplbin) v(base) i(vpbase) v(emit) i(vpemit) v(coll) i(vpcoll) v(tap) i(vptap) v(rfout) i(vprfout) v(vcc) i(vpvcc) v(vsso) i(vpvsso) v(je) v(jc)
alter @vpcoll[acmag] = 0
alter @vptap[acmag] = 1
ac lin 3 1e9 5.8e9
write fixture_ac.raw v(rfin) i(vprfin) v(lbin) i(vplbin) v(base) i(vpbase) v(emit) i(vpemit) v(coll) i(vpcoll) v(tap) i(vptap) v(rfout) i(vprfout) v(vcc) i(vpvcc) v(vsso) i(vpvsso) v(je) v(jc)
alter @vptap[acmag] = 0
alter @vprfout[acmag] = 1
ac lin 3 1e9 5.8e9
write fixture_ac.raw v(rfin) i(vprfin) v(lbin) i(vplbin) v(base) i(vpbase) v(emit) i(vpemit) v(coll) i(vpcoll) v(tap) i(vptap) v(rfout) i(vprfout) v(vcc) i(vpvcc) v(vsso) i(vpvsso) v(je) v(jc)
alter @vprfout[acmag] = 0
alter @vpvcc[acmag] = 1
ac lin 3 1e9 5.8e9
write fixture_ac.raw v(rfin) i(vprfin) v(lbin) i(vplbin) v(base) i(vpbase) v(emit) i(vpemit) v(coll) i(vpcoll) v(tap) i(vptap) v(rfout) i(vprfout) v(vcc) i(vpvcc) v(vsso) i(vpvsso) v(je) v(jc)
alter @vpvcc[acmag] = 0
alter @vpvsso[acmag] = 1
ac lin 3 1e9 5.8e9
write fixture_ac.raw v(rfin) i(vprfin) v(lbin) i(vplbin) v(base) i(vpbase) v(emit) i(vpemit) v(coll) i(vpcoll) v(tap) i(vptap) v(rfout) i(vprfout) v(vcc) i(vpvcc) v(vsso) i(vpvsso) v(je) v(jc)
alter @vpvsso[acmag] = 0

* noise densities of the currents and of their sums
foreach output nb ne nc nl sbe sbc sec jbe jbc jec
  noise v($output) vpbase lin 1 5.8e9 5.8e9
  write fixture_noise.raw onoise_spectrum
end
.endc
