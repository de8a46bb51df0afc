* EN inverter, thick oxide

* as and ad are left at zero, so the sg13_hv model computes the junction areas

.subckt lna_enable EN ENB VCC VSS
XMP ENB EN VCC VCC sg13_hv_pmos w=2u l=0.45u ng=1
XMN ENB EN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
.ends lna_enable
