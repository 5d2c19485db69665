* The cells of bench stress
* core, extracted by Magic
.subckt core RFP RFN QBP QBN TP TN CP CN VTAIL VBP VDD VSS
X0 DP RFP xgm_x VSS sg13_lv_nmos ad=3.8p pd=23.8u as=4.1p ps=26.1u w=20u l=0.13u pre_layout=0
X1 DN RFN xgm_x VSS sg13_lv_nmos ad=3.8p pd=23.8u as=4.1p ps=26.1u w=20u l=0.13u pre_layout=0
X2 DP RFP xgm_x VSS sg13_lv_nmos ad=3.8p pd=23.8u as=4.1p ps=26.1u w=20u l=0.13u pre_layout=0
X3 DN RFN xgm_x VSS sg13_lv_nmos ad=3.8p pd=23.8u as=4.1p ps=26.1u w=20u l=0.13u pre_layout=0
X4 DP VSS DP VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X5 xgm_x VTAIL VSS VSS sg13_lv_nmos ad=3.8p pd=21.52u as=5.3p ps=32.12u w=20u l=0.5u pre_layout=0
X6 CP VBP VDD VDD sg13_lv_pmos ad=1.52p pd=8.76u as=2.72p ps=17.36u w=8u l=0.3u pre_layout=0
X7 CN VBP VDD VDD sg13_lv_pmos ad=1.52p pd=8.76u as=2.72p ps=17.36u w=8u l=0.3u pre_layout=0
Xxquad_xq1a CP QBP DP VSS npn13g2 nx=1
Xxquad_xq2a CN QBN DP VSS npn13g2 nx=1
Xxquad_xq3a CP QBN DN VSS npn13g2 nx=1
Xxquad_xq4a CN QBP DN VSS npn13g2 nx=1
Cw0 CP QBP 1.687e-17
Cw1 CP VSS 5.2184e-15
Cw2 CN VSS 5.3027e-15
Cw3 DP VSS 4.9508e-15
Cw4 DN VSS 4.8811e-15
Cw5 RFP xgm_x 1.334e-17
Cw6 VSS xgm_x 9.5028e-15
.ends core

* rf_term
.subckt rf_term RFP RFN VCM_RF VSS
xrtp RFP VCM_RF VSS rppd w=4u l=0.5u b=0
xrtn RFN VCM_RF VSS rppd w=4u l=0.5u b=0
.ends rf_term

* lpeak
.subckt lpeak A B SUB
l1 A m 0.82n
r1 m B 4.2
c1 B SUB 20f
.ends lpeak

* lo_buffer
.subckt lo_buffer LOP LON QBP QBN VCM_LO VB_LO VDD VSS
xrtp LOP VCM_LO VSS rppd w=4u l=0.5u b=0
xrtn LON VCM_LO VSS rppd w=4u l=0.5u b=0
xq1 QBN LOP TAIL VSS npn13G2 Nx=2
xq2 QBP LON TAIL VSS npn13G2 Nx=2
xrlp VDD QBP VSS rppd w=6u l=2.27u b=0
xrln VDD QBN VSS rppd w=6u l=2.27u b=0
xmt1 TAIL VB_LO VSS VSS sg13_lv_nmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
.ends lo_buffer

* ef_out
.subckt ef_out INP INN IFP IFN VB_EF VDD VSS
xqfp VDD INP IFP VSS npn13G2 Nx=8
xqfn VDD INN IFN VSS npn13G2 Nx=8
xqsp IFP VB_EF VSS VSS npn13G2 Nx=10
xqsn IFN VB_EF VSS VSS npn13G2 Nx=10
.ends ef_out

* bias
.subckt bias IREF VTAIL VCM_RF VCM_LO VB_LO VB_EF VBP VDD VSS
xm1 IREF IREF VSS VSS sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xhv VDD VB_EF VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends bias
