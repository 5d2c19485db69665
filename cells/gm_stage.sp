* RF transconductor: NMOS pair with its tail
.subckt gm_stage RFP RFN DP DN X VTAIL VSS

* pair, one instance a side so each draws its own mismatch
* 0.1 mA/um, below the 0.34 mA/um peak-fT density, because there VGS is 1.21 V and VGB 1.45 V
xpairp DP RFP X VSS sg13_lv_nmos w=40u l=0.13u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u
xpairn DN RFN X VSS sg13_lv_nmos w=40u l=0.13u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u

* tail, 8 mA in 64 fingers of 0.125 mA, at VDS near 0.18 V
xtail1 X VTAIL VSS VSS sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xtail2 X VTAIL VSS VSS sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xtail3 X VTAIL VSS VSS sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xtail4 X VTAIL VSS VSS sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xtail5 X VTAIL VSS VSS sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xtail6 X VTAIL VSS VSS sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xtail7 X VTAIL VSS VSS sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xtail8 X VTAIL VSS VSS sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xtail9 X VTAIL VSS VSS sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xtail10 X VTAIL VSS VSS sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xtail11 X VTAIL VSS VSS sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xtail12 X VTAIL VSS VSS sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xtail13 X VTAIL VSS VSS sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xtail14 X VTAIL VSS VSS sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xtail15 X VTAIL VSS VSS sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xtail16 X VTAIL VSS VSS sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
.ends gm_stage
