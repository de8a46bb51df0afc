* switch_trials: Y-parameters at 5.8 GHz of the trial switches, extracted and as one schematic device

* Each switch in three states: on (gate at vdd, channel at 0 V), off with the channel
* at 0 V and off with it at vdd. The gate is fed through 20 kohm as in lna_bypass,
* the bulk (and the extracted cell's tie ring) is at 0 V. D is driven first, then S.

* 200u_1u
VD_200u_1u_ext_on d_200u_1u_ext_on 0 dc 0 ac 1
VS_200u_1u_ext_on s_200u_1u_ext_on 0 dc 0 ac 0
VG_200u_1u_ext_on gs_200u_1u_ext_on 0 dc {vdd}
RG_200u_1u_ext_on gs_200u_1u_ext_on g_200u_1u_ext_on 20k
X_200u_1u_ext_on d_200u_1u_ext_on g_200u_1u_ext_on s_200u_1u_ext_on 0 trial_200u_1u
VD_200u_1u_ext_off0 d_200u_1u_ext_off0 0 dc 0 ac 1
VS_200u_1u_ext_off0 s_200u_1u_ext_off0 0 dc 0 ac 0
VG_200u_1u_ext_off0 gs_200u_1u_ext_off0 0 dc 0
RG_200u_1u_ext_off0 gs_200u_1u_ext_off0 g_200u_1u_ext_off0 20k
X_200u_1u_ext_off0 d_200u_1u_ext_off0 g_200u_1u_ext_off0 s_200u_1u_ext_off0 0 trial_200u_1u
VD_200u_1u_ext_off1 d_200u_1u_ext_off1 0 dc {vdd} ac 1
VS_200u_1u_ext_off1 s_200u_1u_ext_off1 0 dc {vdd} ac 0
VG_200u_1u_ext_off1 gs_200u_1u_ext_off1 0 dc 0
RG_200u_1u_ext_off1 gs_200u_1u_ext_off1 g_200u_1u_ext_off1 20k
X_200u_1u_ext_off1 d_200u_1u_ext_off1 g_200u_1u_ext_off1 s_200u_1u_ext_off1 0 trial_200u_1u
VD_200u_1u_sch_on d_200u_1u_sch_on 0 dc 0 ac 1
VS_200u_1u_sch_on s_200u_1u_sch_on 0 dc 0 ac 0
VG_200u_1u_sch_on gs_200u_1u_sch_on 0 dc {vdd}
RG_200u_1u_sch_on gs_200u_1u_sch_on g_200u_1u_sch_on 20k
X_200u_1u_sch_on d_200u_1u_sch_on g_200u_1u_sch_on s_200u_1u_sch_on 0 sg13_hv_nmos w=200u l=0.45u ng=200
VD_200u_1u_sch_off0 d_200u_1u_sch_off0 0 dc 0 ac 1
VS_200u_1u_sch_off0 s_200u_1u_sch_off0 0 dc 0 ac 0
VG_200u_1u_sch_off0 gs_200u_1u_sch_off0 0 dc 0
RG_200u_1u_sch_off0 gs_200u_1u_sch_off0 g_200u_1u_sch_off0 20k
X_200u_1u_sch_off0 d_200u_1u_sch_off0 g_200u_1u_sch_off0 s_200u_1u_sch_off0 0 sg13_hv_nmos w=200u l=0.45u ng=200
VD_200u_1u_sch_off1 d_200u_1u_sch_off1 0 dc {vdd} ac 1
VS_200u_1u_sch_off1 s_200u_1u_sch_off1 0 dc {vdd} ac 0
VG_200u_1u_sch_off1 gs_200u_1u_sch_off1 0 dc 0
RG_200u_1u_sch_off1 gs_200u_1u_sch_off1 g_200u_1u_sch_off1 20k
X_200u_1u_sch_off1 d_200u_1u_sch_off1 g_200u_1u_sch_off1 s_200u_1u_sch_off1 0 sg13_hv_nmos w=200u l=0.45u ng=200

* 200u_2u
VD_200u_2u_ext_on d_200u_2u_ext_on 0 dc 0 ac 1
VS_200u_2u_ext_on s_200u_2u_ext_on 0 dc 0 ac 0
VG_200u_2u_ext_on gs_200u_2u_ext_on 0 dc {vdd}
RG_200u_2u_ext_on gs_200u_2u_ext_on g_200u_2u_ext_on 20k
X_200u_2u_ext_on d_200u_2u_ext_on g_200u_2u_ext_on s_200u_2u_ext_on 0 trial_200u_2u
VD_200u_2u_ext_off0 d_200u_2u_ext_off0 0 dc 0 ac 1
VS_200u_2u_ext_off0 s_200u_2u_ext_off0 0 dc 0 ac 0
VG_200u_2u_ext_off0 gs_200u_2u_ext_off0 0 dc 0
RG_200u_2u_ext_off0 gs_200u_2u_ext_off0 g_200u_2u_ext_off0 20k
X_200u_2u_ext_off0 d_200u_2u_ext_off0 g_200u_2u_ext_off0 s_200u_2u_ext_off0 0 trial_200u_2u
VD_200u_2u_ext_off1 d_200u_2u_ext_off1 0 dc {vdd} ac 1
VS_200u_2u_ext_off1 s_200u_2u_ext_off1 0 dc {vdd} ac 0
VG_200u_2u_ext_off1 gs_200u_2u_ext_off1 0 dc 0
RG_200u_2u_ext_off1 gs_200u_2u_ext_off1 g_200u_2u_ext_off1 20k
X_200u_2u_ext_off1 d_200u_2u_ext_off1 g_200u_2u_ext_off1 s_200u_2u_ext_off1 0 trial_200u_2u
VD_200u_2u_sch_on d_200u_2u_sch_on 0 dc 0 ac 1
VS_200u_2u_sch_on s_200u_2u_sch_on 0 dc 0 ac 0
VG_200u_2u_sch_on gs_200u_2u_sch_on 0 dc {vdd}
RG_200u_2u_sch_on gs_200u_2u_sch_on g_200u_2u_sch_on 20k
X_200u_2u_sch_on d_200u_2u_sch_on g_200u_2u_sch_on s_200u_2u_sch_on 0 sg13_hv_nmos w=200u l=0.45u ng=100
VD_200u_2u_sch_off0 d_200u_2u_sch_off0 0 dc 0 ac 1
VS_200u_2u_sch_off0 s_200u_2u_sch_off0 0 dc 0 ac 0
VG_200u_2u_sch_off0 gs_200u_2u_sch_off0 0 dc 0
RG_200u_2u_sch_off0 gs_200u_2u_sch_off0 g_200u_2u_sch_off0 20k
X_200u_2u_sch_off0 d_200u_2u_sch_off0 g_200u_2u_sch_off0 s_200u_2u_sch_off0 0 sg13_hv_nmos w=200u l=0.45u ng=100
VD_200u_2u_sch_off1 d_200u_2u_sch_off1 0 dc {vdd} ac 1
VS_200u_2u_sch_off1 s_200u_2u_sch_off1 0 dc {vdd} ac 0
VG_200u_2u_sch_off1 gs_200u_2u_sch_off1 0 dc 0
RG_200u_2u_sch_off1 gs_200u_2u_sch_off1 g_200u_2u_sch_off1 20k
X_200u_2u_sch_off1 d_200u_2u_sch_off1 g_200u_2u_sch_off1 s_200u_2u_sch_off1 0 sg13_hv_nmos w=200u l=0.45u ng=100

* 200u_5u
VD_200u_5u_ext_on d_200u_5u_ext_on 0 dc 0 ac 1
VS_200u_5u_ext_on s_200u_5u_ext_on 0 dc 0 ac 0
VG_200u_5u_ext_on gs_200u_5u_ext_on 0 dc {vdd}
RG_200u_5u_ext_on gs_200u_5u_ext_on g_200u_5u_ext_on 20k
X_200u_5u_ext_on d_200u_5u_ext_on g_200u_5u_ext_on s_200u_5u_ext_on 0 trial_200u_5u
VD_200u_5u_ext_off0 d_200u_5u_ext_off0 0 dc 0 ac 1
VS_200u_5u_ext_off0 s_200u_5u_ext_off0 0 dc 0 ac 0
VG_200u_5u_ext_off0 gs_200u_5u_ext_off0 0 dc 0
RG_200u_5u_ext_off0 gs_200u_5u_ext_off0 g_200u_5u_ext_off0 20k
X_200u_5u_ext_off0 d_200u_5u_ext_off0 g_200u_5u_ext_off0 s_200u_5u_ext_off0 0 trial_200u_5u
VD_200u_5u_ext_off1 d_200u_5u_ext_off1 0 dc {vdd} ac 1
VS_200u_5u_ext_off1 s_200u_5u_ext_off1 0 dc {vdd} ac 0
VG_200u_5u_ext_off1 gs_200u_5u_ext_off1 0 dc 0
RG_200u_5u_ext_off1 gs_200u_5u_ext_off1 g_200u_5u_ext_off1 20k
X_200u_5u_ext_off1 d_200u_5u_ext_off1 g_200u_5u_ext_off1 s_200u_5u_ext_off1 0 trial_200u_5u
VD_200u_5u_sch_on d_200u_5u_sch_on 0 dc 0 ac 1
VS_200u_5u_sch_on s_200u_5u_sch_on 0 dc 0 ac 0
VG_200u_5u_sch_on gs_200u_5u_sch_on 0 dc {vdd}
RG_200u_5u_sch_on gs_200u_5u_sch_on g_200u_5u_sch_on 20k
X_200u_5u_sch_on d_200u_5u_sch_on g_200u_5u_sch_on s_200u_5u_sch_on 0 sg13_hv_nmos w=200u l=0.45u ng=40
VD_200u_5u_sch_off0 d_200u_5u_sch_off0 0 dc 0 ac 1
VS_200u_5u_sch_off0 s_200u_5u_sch_off0 0 dc 0 ac 0
VG_200u_5u_sch_off0 gs_200u_5u_sch_off0 0 dc 0
RG_200u_5u_sch_off0 gs_200u_5u_sch_off0 g_200u_5u_sch_off0 20k
X_200u_5u_sch_off0 d_200u_5u_sch_off0 g_200u_5u_sch_off0 s_200u_5u_sch_off0 0 sg13_hv_nmos w=200u l=0.45u ng=40
VD_200u_5u_sch_off1 d_200u_5u_sch_off1 0 dc {vdd} ac 1
VS_200u_5u_sch_off1 s_200u_5u_sch_off1 0 dc {vdd} ac 0
VG_200u_5u_sch_off1 gs_200u_5u_sch_off1 0 dc 0
RG_200u_5u_sch_off1 gs_200u_5u_sch_off1 g_200u_5u_sch_off1 20k
X_200u_5u_sch_off1 d_200u_5u_sch_off1 g_200u_5u_sch_off1 s_200u_5u_sch_off1 0 sg13_hv_nmos w=200u l=0.45u ng=40

* 600u_1u
VD_600u_1u_ext_on d_600u_1u_ext_on 0 dc 0 ac 1
VS_600u_1u_ext_on s_600u_1u_ext_on 0 dc 0 ac 0
VG_600u_1u_ext_on gs_600u_1u_ext_on 0 dc {vdd}
RG_600u_1u_ext_on gs_600u_1u_ext_on g_600u_1u_ext_on 20k
X_600u_1u_ext_on d_600u_1u_ext_on g_600u_1u_ext_on s_600u_1u_ext_on 0 trial_600u_1u
VD_600u_1u_ext_off0 d_600u_1u_ext_off0 0 dc 0 ac 1
VS_600u_1u_ext_off0 s_600u_1u_ext_off0 0 dc 0 ac 0
VG_600u_1u_ext_off0 gs_600u_1u_ext_off0 0 dc 0
RG_600u_1u_ext_off0 gs_600u_1u_ext_off0 g_600u_1u_ext_off0 20k
X_600u_1u_ext_off0 d_600u_1u_ext_off0 g_600u_1u_ext_off0 s_600u_1u_ext_off0 0 trial_600u_1u
VD_600u_1u_ext_off1 d_600u_1u_ext_off1 0 dc {vdd} ac 1
VS_600u_1u_ext_off1 s_600u_1u_ext_off1 0 dc {vdd} ac 0
VG_600u_1u_ext_off1 gs_600u_1u_ext_off1 0 dc 0
RG_600u_1u_ext_off1 gs_600u_1u_ext_off1 g_600u_1u_ext_off1 20k
X_600u_1u_ext_off1 d_600u_1u_ext_off1 g_600u_1u_ext_off1 s_600u_1u_ext_off1 0 trial_600u_1u
VD_600u_1u_sch_on d_600u_1u_sch_on 0 dc 0 ac 1
VS_600u_1u_sch_on s_600u_1u_sch_on 0 dc 0 ac 0
VG_600u_1u_sch_on gs_600u_1u_sch_on 0 dc {vdd}
RG_600u_1u_sch_on gs_600u_1u_sch_on g_600u_1u_sch_on 20k
X_600u_1u_sch_on d_600u_1u_sch_on g_600u_1u_sch_on s_600u_1u_sch_on 0 sg13_hv_nmos w=600u l=0.45u ng=600
VD_600u_1u_sch_off0 d_600u_1u_sch_off0 0 dc 0 ac 1
VS_600u_1u_sch_off0 s_600u_1u_sch_off0 0 dc 0 ac 0
VG_600u_1u_sch_off0 gs_600u_1u_sch_off0 0 dc 0
RG_600u_1u_sch_off0 gs_600u_1u_sch_off0 g_600u_1u_sch_off0 20k
X_600u_1u_sch_off0 d_600u_1u_sch_off0 g_600u_1u_sch_off0 s_600u_1u_sch_off0 0 sg13_hv_nmos w=600u l=0.45u ng=600
VD_600u_1u_sch_off1 d_600u_1u_sch_off1 0 dc {vdd} ac 1
VS_600u_1u_sch_off1 s_600u_1u_sch_off1 0 dc {vdd} ac 0
VG_600u_1u_sch_off1 gs_600u_1u_sch_off1 0 dc 0
RG_600u_1u_sch_off1 gs_600u_1u_sch_off1 g_600u_1u_sch_off1 20k
X_600u_1u_sch_off1 d_600u_1u_sch_off1 g_600u_1u_sch_off1 s_600u_1u_sch_off1 0 sg13_hv_nmos w=600u l=0.45u ng=600

* 600u_2u
VD_600u_2u_ext_on d_600u_2u_ext_on 0 dc 0 ac 1
VS_600u_2u_ext_on s_600u_2u_ext_on 0 dc 0 ac 0
VG_600u_2u_ext_on gs_600u_2u_ext_on 0 dc {vdd}
RG_600u_2u_ext_on gs_600u_2u_ext_on g_600u_2u_ext_on 20k
X_600u_2u_ext_on d_600u_2u_ext_on g_600u_2u_ext_on s_600u_2u_ext_on 0 trial_600u_2u
VD_600u_2u_ext_off0 d_600u_2u_ext_off0 0 dc 0 ac 1
VS_600u_2u_ext_off0 s_600u_2u_ext_off0 0 dc 0 ac 0
VG_600u_2u_ext_off0 gs_600u_2u_ext_off0 0 dc 0
RG_600u_2u_ext_off0 gs_600u_2u_ext_off0 g_600u_2u_ext_off0 20k
X_600u_2u_ext_off0 d_600u_2u_ext_off0 g_600u_2u_ext_off0 s_600u_2u_ext_off0 0 trial_600u_2u
VD_600u_2u_ext_off1 d_600u_2u_ext_off1 0 dc {vdd} ac 1
VS_600u_2u_ext_off1 s_600u_2u_ext_off1 0 dc {vdd} ac 0
VG_600u_2u_ext_off1 gs_600u_2u_ext_off1 0 dc 0
RG_600u_2u_ext_off1 gs_600u_2u_ext_off1 g_600u_2u_ext_off1 20k
X_600u_2u_ext_off1 d_600u_2u_ext_off1 g_600u_2u_ext_off1 s_600u_2u_ext_off1 0 trial_600u_2u
VD_600u_2u_sch_on d_600u_2u_sch_on 0 dc 0 ac 1
VS_600u_2u_sch_on s_600u_2u_sch_on 0 dc 0 ac 0
VG_600u_2u_sch_on gs_600u_2u_sch_on 0 dc {vdd}
RG_600u_2u_sch_on gs_600u_2u_sch_on g_600u_2u_sch_on 20k
X_600u_2u_sch_on d_600u_2u_sch_on g_600u_2u_sch_on s_600u_2u_sch_on 0 sg13_hv_nmos w=600u l=0.45u ng=300
VD_600u_2u_sch_off0 d_600u_2u_sch_off0 0 dc 0 ac 1
VS_600u_2u_sch_off0 s_600u_2u_sch_off0 0 dc 0 ac 0
VG_600u_2u_sch_off0 gs_600u_2u_sch_off0 0 dc 0
RG_600u_2u_sch_off0 gs_600u_2u_sch_off0 g_600u_2u_sch_off0 20k
X_600u_2u_sch_off0 d_600u_2u_sch_off0 g_600u_2u_sch_off0 s_600u_2u_sch_off0 0 sg13_hv_nmos w=600u l=0.45u ng=300
VD_600u_2u_sch_off1 d_600u_2u_sch_off1 0 dc {vdd} ac 1
VS_600u_2u_sch_off1 s_600u_2u_sch_off1 0 dc {vdd} ac 0
VG_600u_2u_sch_off1 gs_600u_2u_sch_off1 0 dc 0
RG_600u_2u_sch_off1 gs_600u_2u_sch_off1 g_600u_2u_sch_off1 20k
X_600u_2u_sch_off1 d_600u_2u_sch_off1 g_600u_2u_sch_off1 s_600u_2u_sch_off1 0 sg13_hv_nmos w=600u l=0.45u ng=300

* 600u_5u
VD_600u_5u_ext_on d_600u_5u_ext_on 0 dc 0 ac 1
VS_600u_5u_ext_on s_600u_5u_ext_on 0 dc 0 ac 0
VG_600u_5u_ext_on gs_600u_5u_ext_on 0 dc {vdd}
RG_600u_5u_ext_on gs_600u_5u_ext_on g_600u_5u_ext_on 20k
X_600u_5u_ext_on d_600u_5u_ext_on g_600u_5u_ext_on s_600u_5u_ext_on 0 trial_600u_5u
VD_600u_5u_ext_off0 d_600u_5u_ext_off0 0 dc 0 ac 1
VS_600u_5u_ext_off0 s_600u_5u_ext_off0 0 dc 0 ac 0
VG_600u_5u_ext_off0 gs_600u_5u_ext_off0 0 dc 0
RG_600u_5u_ext_off0 gs_600u_5u_ext_off0 g_600u_5u_ext_off0 20k
X_600u_5u_ext_off0 d_600u_5u_ext_off0 g_600u_5u_ext_off0 s_600u_5u_ext_off0 0 trial_600u_5u
VD_600u_5u_ext_off1 d_600u_5u_ext_off1 0 dc {vdd} ac 1
VS_600u_5u_ext_off1 s_600u_5u_ext_off1 0 dc {vdd} ac 0
VG_600u_5u_ext_off1 gs_600u_5u_ext_off1 0 dc 0
RG_600u_5u_ext_off1 gs_600u_5u_ext_off1 g_600u_5u_ext_off1 20k
X_600u_5u_ext_off1 d_600u_5u_ext_off1 g_600u_5u_ext_off1 s_600u_5u_ext_off1 0 trial_600u_5u
VD_600u_5u_sch_on d_600u_5u_sch_on 0 dc 0 ac 1
VS_600u_5u_sch_on s_600u_5u_sch_on 0 dc 0 ac 0
VG_600u_5u_sch_on gs_600u_5u_sch_on 0 dc {vdd}
RG_600u_5u_sch_on gs_600u_5u_sch_on g_600u_5u_sch_on 20k
X_600u_5u_sch_on d_600u_5u_sch_on g_600u_5u_sch_on s_600u_5u_sch_on 0 sg13_hv_nmos w=600u l=0.45u ng=120
VD_600u_5u_sch_off0 d_600u_5u_sch_off0 0 dc 0 ac 1
VS_600u_5u_sch_off0 s_600u_5u_sch_off0 0 dc 0 ac 0
VG_600u_5u_sch_off0 gs_600u_5u_sch_off0 0 dc 0
RG_600u_5u_sch_off0 gs_600u_5u_sch_off0 g_600u_5u_sch_off0 20k
X_600u_5u_sch_off0 d_600u_5u_sch_off0 g_600u_5u_sch_off0 s_600u_5u_sch_off0 0 sg13_hv_nmos w=600u l=0.45u ng=120
VD_600u_5u_sch_off1 d_600u_5u_sch_off1 0 dc {vdd} ac 1
VS_600u_5u_sch_off1 s_600u_5u_sch_off1 0 dc {vdd} ac 0
VG_600u_5u_sch_off1 gs_600u_5u_sch_off1 0 dc 0
RG_600u_5u_sch_off1 gs_600u_5u_sch_off1 g_600u_5u_sch_off1 20k
X_600u_5u_sch_off1 d_600u_5u_sch_off1 g_600u_5u_sch_off1 s_600u_5u_sch_off1 0 sg13_hv_nmos w=600u l=0.45u ng=120

.control
set num_threads=1

* D driven, S held
ac lin 1 5.8e9 5.8e9

* S driven, D held
alter @vd_200u_1u_ext_on[acmag] = 0
alter @vs_200u_1u_ext_on[acmag] = 1
alter @vd_200u_1u_ext_off0[acmag] = 0
alter @vs_200u_1u_ext_off0[acmag] = 1
alter @vd_200u_1u_ext_off1[acmag] = 0
alter @vs_200u_1u_ext_off1[acmag] = 1
alter @vd_200u_1u_sch_on[acmag] = 0
alter @vs_200u_1u_sch_on[acmag] = 1
alter @vd_200u_1u_sch_off0[acmag] = 0
alter @vs_200u_1u_sch_off0[acmag] = 1
alter @vd_200u_1u_sch_off1[acmag] = 0
alter @vs_200u_1u_sch_off1[acmag] = 1
alter @vd_200u_2u_ext_on[acmag] = 0
alter @vs_200u_2u_ext_on[acmag] = 1
alter @vd_200u_2u_ext_off0[acmag] = 0
alter @vs_200u_2u_ext_off0[acmag] = 1
alter @vd_200u_2u_ext_off1[acmag] = 0
alter @vs_200u_2u_ext_off1[acmag] = 1
alter @vd_200u_2u_sch_on[acmag] = 0
alter @vs_200u_2u_sch_on[acmag] = 1
alter @vd_200u_2u_sch_off0[acmag] = 0
alter @vs_200u_2u_sch_off0[acmag] = 1
alter @vd_200u_2u_sch_off1[acmag] = 0
alter @vs_200u_2u_sch_off1[acmag] = 1
alter @vd_200u_5u_ext_on[acmag] = 0
alter @vs_200u_5u_ext_on[acmag] = 1
alter @vd_200u_5u_ext_off0[acmag] = 0
alter @vs_200u_5u_ext_off0[acmag] = 1
alter @vd_200u_5u_ext_off1[acmag] = 0
alter @vs_200u_5u_ext_off1[acmag] = 1
alter @vd_200u_5u_sch_on[acmag] = 0
alter @vs_200u_5u_sch_on[acmag] = 1
alter @vd_200u_5u_sch_off0[acmag] = 0
alter @vs_200u_5u_sch_off0[acmag] = 1
alter @vd_200u_5u_sch_off1[acmag] = 0
alter @vs_200u_5u_sch_off1[acmag] = 1
alter @vd_600u_1u_ext_on[acmag] = 0
alter @vs_600u_1u_ext_on[acmag] = 1
alter @vd_600u_1u_ext_off0[acmag] = 0
alter @vs_600u_1u_ext_off0[acmag] = 1
alter @vd_600u_1u_ext_off1[acmag] = 0
alter @vs_600u_1u_ext_off1[acmag] = 1
alter @vd_600u_1u_sch_on[acmag] = 0
alter @vs_600u_1u_sch_on[acmag] = 1
alter @vd_600u_1u_sch_off0[acmag] = 0
alter @vs_600u_1u_sch_off0[acmag] = 1
alter @vd_600u_1u_sch_off1[acmag] = 0
alter @vs_600u_1u_sch_off1[acmag] = 1
alter @vd_600u_2u_ext_on[acmag] = 0
alter @vs_600u_2u_ext_on[acmag] = 1
alter @vd_600u_2u_ext_off0[acmag] = 0
alter @vs_600u_2u_ext_off0[acmag] = 1
alter @vd_600u_2u_ext_off1[acmag] = 0
alter @vs_600u_2u_ext_off1[acmag] = 1
alter @vd_600u_2u_sch_on[acmag] = 0
alter @vs_600u_2u_sch_on[acmag] = 1
alter @vd_600u_2u_sch_off0[acmag] = 0
alter @vs_600u_2u_sch_off0[acmag] = 1
alter @vd_600u_2u_sch_off1[acmag] = 0
alter @vs_600u_2u_sch_off1[acmag] = 1
alter @vd_600u_5u_ext_on[acmag] = 0
alter @vs_600u_5u_ext_on[acmag] = 1
alter @vd_600u_5u_ext_off0[acmag] = 0
alter @vs_600u_5u_ext_off0[acmag] = 1
alter @vd_600u_5u_ext_off1[acmag] = 0
alter @vs_600u_5u_ext_off1[acmag] = 1
alter @vd_600u_5u_sch_on[acmag] = 0
alter @vs_600u_5u_sch_on[acmag] = 1
alter @vd_600u_5u_sch_off0[acmag] = 0
alter @vs_600u_5u_sch_off0[acmag] = 1
alter @vd_600u_5u_sch_off1[acmag] = 0
alter @vs_600u_5u_sch_off1[acmag] = 1
ac lin 1 5.8e9 5.8e9

let omega = 2*pi*5.8e9
let ron_200u_1u_ext_ohm = real(-1/(-ac1.vs_200u_1u_ext_on#branch))
let coff0_200u_1u_ext_ff = 1e15*imag(ac1.vs_200u_1u_ext_off0#branch)/omega
let coff1_200u_1u_ext_ff = 1e15*imag(ac1.vs_200u_1u_ext_off1#branch)/omega
let cd_on_200u_1u_ext_ff = 1e15*imag(-ac1.vd_200u_1u_ext_on#branch - ac1.vs_200u_1u_ext_on#branch)/omega
let cd_off0_200u_1u_ext_ff = 1e15*imag(-ac1.vd_200u_1u_ext_off0#branch - ac1.vs_200u_1u_ext_off0#branch)/omega
let cd_off1_200u_1u_ext_ff = 1e15*imag(-ac1.vd_200u_1u_ext_off1#branch - ac1.vs_200u_1u_ext_off1#branch)/omega
let ron_200u_1u_sch_ohm = real(-1/(-ac1.vs_200u_1u_sch_on#branch))
let coff0_200u_1u_sch_ff = 1e15*imag(ac1.vs_200u_1u_sch_off0#branch)/omega
let coff1_200u_1u_sch_ff = 1e15*imag(ac1.vs_200u_1u_sch_off1#branch)/omega
let cd_on_200u_1u_sch_ff = 1e15*imag(-ac1.vd_200u_1u_sch_on#branch - ac1.vs_200u_1u_sch_on#branch)/omega
let cd_off0_200u_1u_sch_ff = 1e15*imag(-ac1.vd_200u_1u_sch_off0#branch - ac1.vs_200u_1u_sch_off0#branch)/omega
let cd_off1_200u_1u_sch_ff = 1e15*imag(-ac1.vd_200u_1u_sch_off1#branch - ac1.vs_200u_1u_sch_off1#branch)/omega
let ron_200u_2u_ext_ohm = real(-1/(-ac1.vs_200u_2u_ext_on#branch))
let coff0_200u_2u_ext_ff = 1e15*imag(ac1.vs_200u_2u_ext_off0#branch)/omega
let coff1_200u_2u_ext_ff = 1e15*imag(ac1.vs_200u_2u_ext_off1#branch)/omega
let cd_on_200u_2u_ext_ff = 1e15*imag(-ac1.vd_200u_2u_ext_on#branch - ac1.vs_200u_2u_ext_on#branch)/omega
let cd_off0_200u_2u_ext_ff = 1e15*imag(-ac1.vd_200u_2u_ext_off0#branch - ac1.vs_200u_2u_ext_off0#branch)/omega
let cd_off1_200u_2u_ext_ff = 1e15*imag(-ac1.vd_200u_2u_ext_off1#branch - ac1.vs_200u_2u_ext_off1#branch)/omega
let ron_200u_2u_sch_ohm = real(-1/(-ac1.vs_200u_2u_sch_on#branch))
let coff0_200u_2u_sch_ff = 1e15*imag(ac1.vs_200u_2u_sch_off0#branch)/omega
let coff1_200u_2u_sch_ff = 1e15*imag(ac1.vs_200u_2u_sch_off1#branch)/omega
let cd_on_200u_2u_sch_ff = 1e15*imag(-ac1.vd_200u_2u_sch_on#branch - ac1.vs_200u_2u_sch_on#branch)/omega
let cd_off0_200u_2u_sch_ff = 1e15*imag(-ac1.vd_200u_2u_sch_off0#branch - ac1.vs_200u_2u_sch_off0#branch)/omega
let cd_off1_200u_2u_sch_ff = 1e15*imag(-ac1.vd_200u_2u_sch_off1#branch - ac1.vs_200u_2u_sch_off1#branch)/omega
let ron_200u_5u_ext_ohm = real(-1/(-ac1.vs_200u_5u_ext_on#branch))
let coff0_200u_5u_ext_ff = 1e15*imag(ac1.vs_200u_5u_ext_off0#branch)/omega
let coff1_200u_5u_ext_ff = 1e15*imag(ac1.vs_200u_5u_ext_off1#branch)/omega
let cd_on_200u_5u_ext_ff = 1e15*imag(-ac1.vd_200u_5u_ext_on#branch - ac1.vs_200u_5u_ext_on#branch)/omega
let cd_off0_200u_5u_ext_ff = 1e15*imag(-ac1.vd_200u_5u_ext_off0#branch - ac1.vs_200u_5u_ext_off0#branch)/omega
let cd_off1_200u_5u_ext_ff = 1e15*imag(-ac1.vd_200u_5u_ext_off1#branch - ac1.vs_200u_5u_ext_off1#branch)/omega
let ron_200u_5u_sch_ohm = real(-1/(-ac1.vs_200u_5u_sch_on#branch))
let coff0_200u_5u_sch_ff = 1e15*imag(ac1.vs_200u_5u_sch_off0#branch)/omega
let coff1_200u_5u_sch_ff = 1e15*imag(ac1.vs_200u_5u_sch_off1#branch)/omega
let cd_on_200u_5u_sch_ff = 1e15*imag(-ac1.vd_200u_5u_sch_on#branch - ac1.vs_200u_5u_sch_on#branch)/omega
let cd_off0_200u_5u_sch_ff = 1e15*imag(-ac1.vd_200u_5u_sch_off0#branch - ac1.vs_200u_5u_sch_off0#branch)/omega
let cd_off1_200u_5u_sch_ff = 1e15*imag(-ac1.vd_200u_5u_sch_off1#branch - ac1.vs_200u_5u_sch_off1#branch)/omega
let ron_600u_1u_ext_ohm = real(-1/(-ac1.vs_600u_1u_ext_on#branch))
let coff0_600u_1u_ext_ff = 1e15*imag(ac1.vs_600u_1u_ext_off0#branch)/omega
let coff1_600u_1u_ext_ff = 1e15*imag(ac1.vs_600u_1u_ext_off1#branch)/omega
let cd_on_600u_1u_ext_ff = 1e15*imag(-ac1.vd_600u_1u_ext_on#branch - ac1.vs_600u_1u_ext_on#branch)/omega
let cd_off0_600u_1u_ext_ff = 1e15*imag(-ac1.vd_600u_1u_ext_off0#branch - ac1.vs_600u_1u_ext_off0#branch)/omega
let cd_off1_600u_1u_ext_ff = 1e15*imag(-ac1.vd_600u_1u_ext_off1#branch - ac1.vs_600u_1u_ext_off1#branch)/omega
let ron_600u_1u_sch_ohm = real(-1/(-ac1.vs_600u_1u_sch_on#branch))
let coff0_600u_1u_sch_ff = 1e15*imag(ac1.vs_600u_1u_sch_off0#branch)/omega
let coff1_600u_1u_sch_ff = 1e15*imag(ac1.vs_600u_1u_sch_off1#branch)/omega
let cd_on_600u_1u_sch_ff = 1e15*imag(-ac1.vd_600u_1u_sch_on#branch - ac1.vs_600u_1u_sch_on#branch)/omega
let cd_off0_600u_1u_sch_ff = 1e15*imag(-ac1.vd_600u_1u_sch_off0#branch - ac1.vs_600u_1u_sch_off0#branch)/omega
let cd_off1_600u_1u_sch_ff = 1e15*imag(-ac1.vd_600u_1u_sch_off1#branch - ac1.vs_600u_1u_sch_off1#branch)/omega
let ron_600u_2u_ext_ohm = real(-1/(-ac1.vs_600u_2u_ext_on#branch))
let coff0_600u_2u_ext_ff = 1e15*imag(ac1.vs_600u_2u_ext_off0#branch)/omega
let coff1_600u_2u_ext_ff = 1e15*imag(ac1.vs_600u_2u_ext_off1#branch)/omega
let cd_on_600u_2u_ext_ff = 1e15*imag(-ac1.vd_600u_2u_ext_on#branch - ac1.vs_600u_2u_ext_on#branch)/omega
let cd_off0_600u_2u_ext_ff = 1e15*imag(-ac1.vd_600u_2u_ext_off0#branch - ac1.vs_600u_2u_ext_off0#branch)/omega
let cd_off1_600u_2u_ext_ff = 1e15*imag(-ac1.vd_600u_2u_ext_off1#branch - ac1.vs_600u_2u_ext_off1#branch)/omega
let ron_600u_2u_sch_ohm = real(-1/(-ac1.vs_600u_2u_sch_on#branch))
let coff0_600u_2u_sch_ff = 1e15*imag(ac1.vs_600u_2u_sch_off0#branch)/omega
let coff1_600u_2u_sch_ff = 1e15*imag(ac1.vs_600u_2u_sch_off1#branch)/omega
let cd_on_600u_2u_sch_ff = 1e15*imag(-ac1.vd_600u_2u_sch_on#branch - ac1.vs_600u_2u_sch_on#branch)/omega
let cd_off0_600u_2u_sch_ff = 1e15*imag(-ac1.vd_600u_2u_sch_off0#branch - ac1.vs_600u_2u_sch_off0#branch)/omega
let cd_off1_600u_2u_sch_ff = 1e15*imag(-ac1.vd_600u_2u_sch_off1#branch - ac1.vs_600u_2u_sch_off1#branch)/omega
let ron_600u_5u_ext_ohm = real(-1/(-ac1.vs_600u_5u_ext_on#branch))
let coff0_600u_5u_ext_ff = 1e15*imag(ac1.vs_600u_5u_ext_off0#branch)/omega
let coff1_600u_5u_ext_ff = 1e15*imag(ac1.vs_600u_5u_ext_off1#branch)/omega
let cd_on_600u_5u_ext_ff = 1e15*imag(-ac1.vd_600u_5u_ext_on#branch - ac1.vs_600u_5u_ext_on#branch)/omega
let cd_off0_600u_5u_ext_ff = 1e15*imag(-ac1.vd_600u_5u_ext_off0#branch - ac1.vs_600u_5u_ext_off0#branch)/omega
let cd_off1_600u_5u_ext_ff = 1e15*imag(-ac1.vd_600u_5u_ext_off1#branch - ac1.vs_600u_5u_ext_off1#branch)/omega
let ron_600u_5u_sch_ohm = real(-1/(-ac1.vs_600u_5u_sch_on#branch))
let coff0_600u_5u_sch_ff = 1e15*imag(ac1.vs_600u_5u_sch_off0#branch)/omega
let coff1_600u_5u_sch_ff = 1e15*imag(ac1.vs_600u_5u_sch_off1#branch)/omega
let cd_on_600u_5u_sch_ff = 1e15*imag(-ac1.vd_600u_5u_sch_on#branch - ac1.vs_600u_5u_sch_on#branch)/omega
let cd_off0_600u_5u_sch_ff = 1e15*imag(-ac1.vd_600u_5u_sch_off0#branch - ac1.vs_600u_5u_sch_off0#branch)/omega
let cd_off1_600u_5u_sch_ff = 1e15*imag(-ac1.vd_600u_5u_sch_off1#branch - ac1.vs_600u_5u_sch_off1#branch)/omega
let cs_on_200u_1u_ext_ff = 1e15*imag(-ac2.vs_200u_1u_ext_on#branch - ac2.vd_200u_1u_ext_on#branch)/omega
let cs_off0_200u_1u_ext_ff = 1e15*imag(-ac2.vs_200u_1u_ext_off0#branch - ac2.vd_200u_1u_ext_off0#branch)/omega
let cs_off1_200u_1u_ext_ff = 1e15*imag(-ac2.vs_200u_1u_ext_off1#branch - ac2.vd_200u_1u_ext_off1#branch)/omega
let cs_on_200u_1u_sch_ff = 1e15*imag(-ac2.vs_200u_1u_sch_on#branch - ac2.vd_200u_1u_sch_on#branch)/omega
let cs_off0_200u_1u_sch_ff = 1e15*imag(-ac2.vs_200u_1u_sch_off0#branch - ac2.vd_200u_1u_sch_off0#branch)/omega
let cs_off1_200u_1u_sch_ff = 1e15*imag(-ac2.vs_200u_1u_sch_off1#branch - ac2.vd_200u_1u_sch_off1#branch)/omega
let cs_on_200u_2u_ext_ff = 1e15*imag(-ac2.vs_200u_2u_ext_on#branch - ac2.vd_200u_2u_ext_on#branch)/omega
let cs_off0_200u_2u_ext_ff = 1e15*imag(-ac2.vs_200u_2u_ext_off0#branch - ac2.vd_200u_2u_ext_off0#branch)/omega
let cs_off1_200u_2u_ext_ff = 1e15*imag(-ac2.vs_200u_2u_ext_off1#branch - ac2.vd_200u_2u_ext_off1#branch)/omega
let cs_on_200u_2u_sch_ff = 1e15*imag(-ac2.vs_200u_2u_sch_on#branch - ac2.vd_200u_2u_sch_on#branch)/omega
let cs_off0_200u_2u_sch_ff = 1e15*imag(-ac2.vs_200u_2u_sch_off0#branch - ac2.vd_200u_2u_sch_off0#branch)/omega
let cs_off1_200u_2u_sch_ff = 1e15*imag(-ac2.vs_200u_2u_sch_off1#branch - ac2.vd_200u_2u_sch_off1#branch)/omega
let cs_on_200u_5u_ext_ff = 1e15*imag(-ac2.vs_200u_5u_ext_on#branch - ac2.vd_200u_5u_ext_on#branch)/omega
let cs_off0_200u_5u_ext_ff = 1e15*imag(-ac2.vs_200u_5u_ext_off0#branch - ac2.vd_200u_5u_ext_off0#branch)/omega
let cs_off1_200u_5u_ext_ff = 1e15*imag(-ac2.vs_200u_5u_ext_off1#branch - ac2.vd_200u_5u_ext_off1#branch)/omega
let cs_on_200u_5u_sch_ff = 1e15*imag(-ac2.vs_200u_5u_sch_on#branch - ac2.vd_200u_5u_sch_on#branch)/omega
let cs_off0_200u_5u_sch_ff = 1e15*imag(-ac2.vs_200u_5u_sch_off0#branch - ac2.vd_200u_5u_sch_off0#branch)/omega
let cs_off1_200u_5u_sch_ff = 1e15*imag(-ac2.vs_200u_5u_sch_off1#branch - ac2.vd_200u_5u_sch_off1#branch)/omega
let cs_on_600u_1u_ext_ff = 1e15*imag(-ac2.vs_600u_1u_ext_on#branch - ac2.vd_600u_1u_ext_on#branch)/omega
let cs_off0_600u_1u_ext_ff = 1e15*imag(-ac2.vs_600u_1u_ext_off0#branch - ac2.vd_600u_1u_ext_off0#branch)/omega
let cs_off1_600u_1u_ext_ff = 1e15*imag(-ac2.vs_600u_1u_ext_off1#branch - ac2.vd_600u_1u_ext_off1#branch)/omega
let cs_on_600u_1u_sch_ff = 1e15*imag(-ac2.vs_600u_1u_sch_on#branch - ac2.vd_600u_1u_sch_on#branch)/omega
let cs_off0_600u_1u_sch_ff = 1e15*imag(-ac2.vs_600u_1u_sch_off0#branch - ac2.vd_600u_1u_sch_off0#branch)/omega
let cs_off1_600u_1u_sch_ff = 1e15*imag(-ac2.vs_600u_1u_sch_off1#branch - ac2.vd_600u_1u_sch_off1#branch)/omega
let cs_on_600u_2u_ext_ff = 1e15*imag(-ac2.vs_600u_2u_ext_on#branch - ac2.vd_600u_2u_ext_on#branch)/omega
let cs_off0_600u_2u_ext_ff = 1e15*imag(-ac2.vs_600u_2u_ext_off0#branch - ac2.vd_600u_2u_ext_off0#branch)/omega
let cs_off1_600u_2u_ext_ff = 1e15*imag(-ac2.vs_600u_2u_ext_off1#branch - ac2.vd_600u_2u_ext_off1#branch)/omega
let cs_on_600u_2u_sch_ff = 1e15*imag(-ac2.vs_600u_2u_sch_on#branch - ac2.vd_600u_2u_sch_on#branch)/omega
let cs_off0_600u_2u_sch_ff = 1e15*imag(-ac2.vs_600u_2u_sch_off0#branch - ac2.vd_600u_2u_sch_off0#branch)/omega
let cs_off1_600u_2u_sch_ff = 1e15*imag(-ac2.vs_600u_2u_sch_off1#branch - ac2.vd_600u_2u_sch_off1#branch)/omega
let cs_on_600u_5u_ext_ff = 1e15*imag(-ac2.vs_600u_5u_ext_on#branch - ac2.vd_600u_5u_ext_on#branch)/omega
let cs_off0_600u_5u_ext_ff = 1e15*imag(-ac2.vs_600u_5u_ext_off0#branch - ac2.vd_600u_5u_ext_off0#branch)/omega
let cs_off1_600u_5u_ext_ff = 1e15*imag(-ac2.vs_600u_5u_ext_off1#branch - ac2.vd_600u_5u_ext_off1#branch)/omega
let cs_on_600u_5u_sch_ff = 1e15*imag(-ac2.vs_600u_5u_sch_on#branch - ac2.vd_600u_5u_sch_on#branch)/omega
let cs_off0_600u_5u_sch_ff = 1e15*imag(-ac2.vs_600u_5u_sch_off0#branch - ac2.vd_600u_5u_sch_off0#branch)/omega
let cs_off1_600u_5u_sch_ff = 1e15*imag(-ac2.vs_600u_5u_sch_off1#branch - ac2.vd_600u_5u_sch_off1#branch)/omega

print ron_200u_1u_ext_ohm coff0_200u_1u_ext_ff coff1_200u_1u_ext_ff cd_on_200u_1u_ext_ff cs_on_200u_1u_ext_ff cd_off0_200u_1u_ext_ff
print cs_off0_200u_1u_ext_ff cd_off1_200u_1u_ext_ff cs_off1_200u_1u_ext_ff ron_200u_1u_sch_ohm coff0_200u_1u_sch_ff coff1_200u_1u_sch_ff
print cd_on_200u_1u_sch_ff cs_on_200u_1u_sch_ff cd_off0_200u_1u_sch_ff cs_off0_200u_1u_sch_ff cd_off1_200u_1u_sch_ff cs_off1_200u_1u_sch_ff
print ron_200u_2u_ext_ohm coff0_200u_2u_ext_ff coff1_200u_2u_ext_ff cd_on_200u_2u_ext_ff cs_on_200u_2u_ext_ff cd_off0_200u_2u_ext_ff
print cs_off0_200u_2u_ext_ff cd_off1_200u_2u_ext_ff cs_off1_200u_2u_ext_ff ron_200u_2u_sch_ohm coff0_200u_2u_sch_ff coff1_200u_2u_sch_ff
print cd_on_200u_2u_sch_ff cs_on_200u_2u_sch_ff cd_off0_200u_2u_sch_ff cs_off0_200u_2u_sch_ff cd_off1_200u_2u_sch_ff cs_off1_200u_2u_sch_ff
print ron_200u_5u_ext_ohm coff0_200u_5u_ext_ff coff1_200u_5u_ext_ff cd_on_200u_5u_ext_ff cs_on_200u_5u_ext_ff cd_off0_200u_5u_ext_ff
print cs_off0_200u_5u_ext_ff cd_off1_200u_5u_ext_ff cs_off1_200u_5u_ext_ff ron_200u_5u_sch_ohm coff0_200u_5u_sch_ff coff1_200u_5u_sch_ff
print cd_on_200u_5u_sch_ff cs_on_200u_5u_sch_ff cd_off0_200u_5u_sch_ff cs_off0_200u_5u_sch_ff cd_off1_200u_5u_sch_ff cs_off1_200u_5u_sch_ff
print ron_600u_1u_ext_ohm coff0_600u_1u_ext_ff coff1_600u_1u_ext_ff cd_on_600u_1u_ext_ff cs_on_600u_1u_ext_ff cd_off0_600u_1u_ext_ff
print cs_off0_600u_1u_ext_ff cd_off1_600u_1u_ext_ff cs_off1_600u_1u_ext_ff ron_600u_1u_sch_ohm coff0_600u_1u_sch_ff coff1_600u_1u_sch_ff
print cd_on_600u_1u_sch_ff cs_on_600u_1u_sch_ff cd_off0_600u_1u_sch_ff cs_off0_600u_1u_sch_ff cd_off1_600u_1u_sch_ff cs_off1_600u_1u_sch_ff
print ron_600u_2u_ext_ohm coff0_600u_2u_ext_ff coff1_600u_2u_ext_ff cd_on_600u_2u_ext_ff cs_on_600u_2u_ext_ff cd_off0_600u_2u_ext_ff
print cs_off0_600u_2u_ext_ff cd_off1_600u_2u_ext_ff cs_off1_600u_2u_ext_ff ron_600u_2u_sch_ohm coff0_600u_2u_sch_ff coff1_600u_2u_sch_ff
print cd_on_600u_2u_sch_ff cs_on_600u_2u_sch_ff cd_off0_600u_2u_sch_ff cs_off0_600u_2u_sch_ff cd_off1_600u_2u_sch_ff cs_off1_600u_2u_sch_ff
print ron_600u_5u_ext_ohm coff0_600u_5u_ext_ff coff1_600u_5u_ext_ff cd_on_600u_5u_ext_ff cs_on_600u_5u_ext_ff cd_off0_600u_5u_ext_ff
print cs_off0_600u_5u_ext_ff cd_off1_600u_5u_ext_ff cs_off1_600u_5u_ext_ff ron_600u_5u_sch_ohm coff0_600u_5u_sch_ff coff1_600u_5u_sch_ff
print cd_on_600u_5u_sch_ff cs_on_600u_5u_sch_ff cd_off0_600u_5u_sch_ff cs_off0_600u_5u_sch_ff cd_off1_600u_5u_sch_ff cs_off1_600u_5u_sch_ff
.endc
.end
