* Extraction without parasitics
.subckt core CP CN VSS
X0 CP CN VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends core
