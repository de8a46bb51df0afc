* fixture: lna_core biased as in the LNA, every RF port on a bias tee, for its admittance and noise at 5.8 GHz
.include benches/rig.spice

* supply, EN and reference as in rig_awake, with VSS the ideal ground
VDC VDD 0 {vdd}
VEN ENSRC 0 {vdd}
REN ENSRC EN 1k
VON ON 0 1
XREF VDD IREF ON rig_reference

* DC paths through the LNA's own coils, each behind 1 H so that it is open at 5.8 GHz
XLB LBIN LBDC lna_coil l=2.0n q=10 rdc=2.9
LTBASE LBDC BASE 1
XLE EMDC 0 lna_coil l=0.225n q=7 rdc=0.35
LTEMIT EMIT EMDC 1
XLOUT CODC TPDC VDD lna_coil_tap l1=0.57n l2=0.47n k=0.5 q=10 rdc=1.5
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

* THRU grounded: gain mode, with the detune switch off
XCORE RFIN RFOUT LBIN BASE EMIT COLL TAP VCC 0 VSSO EN IREF 0 lna_core

* Short-circuit noise currents of BASE, EMIT, COLL, LBIN, RFIN, VCC and VSSO as
* voltages, each as it is (N) and, from EMIT on, turned by 90 degrees (J, a 1/omega
* inductor fed by the current). The densities of each current and of each pair's
* differences, plain and turned, give the real and imaginary part of every correlation.
.param omega = 3.6442474e10
HNBASE NBASE 0 VPBASE 1
HNEMIT NEMIT 0 VPEMIT 1
HNCOLL NCOLL 0 VPCOLL 1
HNLBIN NLBIN 0 VPLBIN 1
HNRFIN NRFIN 0 VPRFIN 1
HNVCC NVCC 0 VPVCC 1
HNVSSO NVSSO 0 VPVSSO 1
FJEMIT 0 JEMIT VPEMIT 1
LJEMIT JEMIT 0 {1/omega}
FJCOLL 0 JCOLL VPCOLL 1
LJCOLL JCOLL 0 {1/omega}
FJLBIN 0 JLBIN VPLBIN 1
LJLBIN JLBIN 0 {1/omega}
FJRFIN 0 JRFIN VPRFIN 1
LJRFIN JRFIN 0 {1/omega}
FJVCC 0 JVCC VPVCC 1
LJVCC JVCC 0 {1/omega}
FJVSSO 0 JVSSO VPVSSO 1
LJVSSO JVSSO 0 {1/omega}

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
write fixture_ac.raw v(rfin) i(vprfin) v(lbin) i(vplbin) v(base) i(vpbase) v(emit) i(vpemit) v(coll) i(vpcoll) v(tap) i(vptap) v(rfout) i(vprfout) v(vcc) i(vpvcc) v(vsso) i(vpvsso) v(jemit) v(jcoll) v(jlbin) v(jrfin) v(jvcc) v(jvsso)
alter @vprfin[acmag] = 0
alter @vplbin[acmag] = 1
ac lin 3 1e9 5.8e9
write fixture_ac.raw v(rfin) i(vprfin) v(lbin) i(vplbin) v(base) i(vpbase) v(emit) i(vpemit) v(coll) i(vpcoll) v(tap) i(vptap) v(rfout) i(vprfout) v(vcc) i(vpvcc) v(vsso) i(vpvsso) v(jemit) v(jcoll) v(jlbin) v(jrfin) v(jvcc) v(jvsso)
alter @vplbin[acmag] = 0
alter @vpbase[acmag] = 1
ac lin 3 1e9 5.8e9
write fixture_ac.raw v(rfin) i(vprfin) v(lbin) i(vplbin) v(base) i(vpbase) v(emit) i(vpemit) v(coll) i(vpcoll) v(tap) i(vptap) v(rfout) i(vprfout) v(vcc) i(vpvcc) v(vsso) i(vpvsso) v(jemit) v(jcoll) v(jlbin) v(jrfin) v(jvcc) v(jvsso)
alter @vpbase[acmag] = 0
alter @vpemit[acmag] = 1
ac lin 3 1e9 5.8e9
write fixture_ac.raw v(rfin) i(vprfin) v(lbin) i(vplbin) v(base) i(vpbase) v(emit) i(vpemit) v(coll) i(vpcoll) v(tap) i(vptap) v(rfout) i(vprfout) v(vcc) i(vpvcc) v(vsso) i(vpvsso) v(jemit) v(jcoll) v(jlbin) v(jrfin) v(jvcc) v(jvsso)
alter @vpemit[acmag] = 0
alter @vpcoll[acmag] = 1
ac lin 3 1e9 5.8e9
write fixture_ac.raw v(rfin) i(vprfin) v(lbin) i(vplbin) v(base) i(vpbase) v(emit) i(vpemit) v(coll) i(vpcoll) v(tap) i(vptap) v(rfout) i(vprfout) v(vcc) i(vpvcc) v(vsso) i(vpvsso) v(jemit) v(jcoll) v(jlbin) v(jrfin) v(jvcc) v(jvsso)
alter @vpcoll[acmag] = 0
alter @vptap[acmag] = 1
ac lin 3 1e9 5.8e9
write fixture_ac.raw v(rfin) i(vprfin) v(lbin) i(vplbin) v(base) i(vpbase) v(emit) i(vpemit) v(coll) i(vpcoll) v(tap) i(vptap) v(rfout) i(vprfout) v(vcc) i(vpvcc) v(vsso) i(vpvsso) v(jemit) v(jcoll) v(jlbin) v(jrfin) v(jvcc) v(jvsso)
alter @vptap[acmag] = 0
alter @vprfout[acmag] = 1
ac lin 3 1e9 5.8e9
write fixture_ac.raw v(rfin) i(vprfin) v(lbin) i(vplbin) v(base) i(vpbase) v(emit) i(vpemit) v(coll) i(vpcoll) v(tap) i(vptap) v(rfout) i(vprfout) v(vcc) i(vpvcc) v(vsso) i(vpvsso) v(jemit) v(jcoll) v(jlbin) v(jrfin) v(jvcc) v(jvsso)
alter @vprfout[acmag] = 0
alter @vpvcc[acmag] = 1
ac lin 3 1e9 5.8e9
write fixture_ac.raw v(rfin) i(vprfin) v(lbin) i(vplbin) v(base) i(vpbase) v(emit) i(vpemit) v(coll) i(vpcoll) v(tap) i(vptap) v(rfout) i(vprfout) v(vcc) i(vpvcc) v(vsso) i(vpvsso) v(jemit) v(jcoll) v(jlbin) v(jrfin) v(jvcc) v(jvsso)
alter @vpvcc[acmag] = 0
alter @vpvsso[acmag] = 1
ac lin 3 1e9 5.8e9
write fixture_ac.raw v(rfin) i(vprfin) v(lbin) i(vplbin) v(base) i(vpbase) v(emit) i(vpemit) v(coll) i(vpcoll) v(tap) i(vptap) v(rfout) i(vprfout) v(vcc) i(vpvcc) v(vsso) i(vpvsso) v(jemit) v(jcoll) v(jlbin) v(jrfin) v(jvcc) v(jvsso)
alter @vpvsso[acmag] = 0

* noise densities of the currents, then of each pair's differences, row by row
foreach output nbase nemit ncoll nlbin nrfin nvcc nvsso
  noise v($output) vpbase lin 1 5.8e9 5.8e9
  write fixture_noise.raw onoise_spectrum
end
foreach second nemit jemit ncoll jcoll nlbin jlbin nrfin jrfin nvcc jvcc nvsso jvsso
  noise v(nbase,$second) vpbase lin 1 5.8e9 5.8e9
  write fixture_noise.raw onoise_spectrum
end
foreach second ncoll jcoll nlbin jlbin nrfin jrfin nvcc jvcc nvsso jvsso
  noise v(nemit,$second) vpbase lin 1 5.8e9 5.8e9
  write fixture_noise.raw onoise_spectrum
end
foreach second nlbin jlbin nrfin jrfin nvcc jvcc nvsso jvsso
  noise v(ncoll,$second) vpbase lin 1 5.8e9 5.8e9
  write fixture_noise.raw onoise_spectrum
end
foreach second nrfin jrfin nvcc jvcc nvsso jvsso
  noise v(nlbin,$second) vpbase lin 1 5.8e9 5.8e9
  write fixture_noise.raw onoise_spectrum
end
foreach second nvcc jvcc nvsso jvsso
  noise v(nrfin,$second) vpbase lin 1 5.8e9 5.8e9
  write fixture_noise.raw onoise_spectrum
end
foreach second nvsso jvsso
  noise v(nvcc,$second) vpbase lin 1 5.8e9 5.8e9
  write fixture_noise.raw onoise_spectrum
end
.endc
