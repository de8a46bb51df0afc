* Trial sg13_hv_nmos switches drawn by layout/switch_trials.py (as and ad left at zero)

.subckt trial_200u_1u D G S VSS
XM D G S VSS sg13_hv_nmos w=200u l=0.45u ng=200
.ends trial_200u_1u

.subckt trial_200u_2u D G S VSS
XM D G S VSS sg13_hv_nmos w=200u l=0.45u ng=100
.ends trial_200u_2u

.subckt trial_200u_5u D G S VSS
XM D G S VSS sg13_hv_nmos w=200u l=0.45u ng=40
.ends trial_200u_5u

.subckt trial_600u_1u D G S VSS
XM D G S VSS sg13_hv_nmos w=600u l=0.45u ng=600
.ends trial_600u_1u

.subckt trial_600u_2u D G S VSS
XM D G S VSS sg13_hv_nmos w=600u l=0.45u ng=300
.ends trial_600u_2u

.subckt trial_600u_5u D G S VSS
XM D G S VSS sg13_hv_nmos w=600u l=0.45u ng=120
.ends trial_600u_5u
