* EN inverter, thick oxide

.subckt lna_enable EN ENB VCC VSS
XMP ENB EN VCC VCC sg13_hv_pmos w=2u l=0.45u ng=1
XMN ENB EN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* wire load
XWB ENB VSS cparasitic c=5f
.ends lna_enable
