* Test input, not a model: sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos and npn13G2 are resistor stand-ins
.subckt sg13_lv_nmos d g s b w=1u l=0.13u
r1 d s 1e12
r2 g s 1e12
r3 b s 1e12
.ends
.subckt sg13_lv_pmos d g s b w=1u l=0.13u
r1 d s 1e12
r2 g s 1e12
r3 b s 1e12
.ends
.subckt sg13_hv_nmos d g s b w=1u l=0.13u
r1 d s 1e12
r2 g s 1e12
r3 b s 1e12
.ends
.subckt npn13G2 c b e bn Nx=1
r1 c e 1e12
r2 b e 1e12
r3 bn e 1e12
.ends

.subckt mixer vdd rfp rfn qbp qbn cp cn dp dn tail out
xgm rfp rfn dp dn tail gm_stage
xquad qbp qbn cp cn dp dn quad
xbuf vdd cp out ef_out
xmp qbn cn vdd vdd sg13_lv_pmos w=4u l=0.13u
.ends

.subckt gm_stage in_p in_n d_p d_n tail
xpair_p d_p in_p tail 0 sg13_lv_nmos w=2u l=0.13u
xpair_n d_n in_n tail 0 sg13_lv_nmos w=2u l=0.13u
xtail tail gb 0 0 sg13_lv_nmos w=4u l=0.13u
rg1 d_p gb 1k
rg2 gb 0 1k
.ends

.subckt quad lo_p lo_n c_p c_n e_p e_n
xq1 c_p lo_p e_p 0 npn13G2 Nx=1
xq2 c_n lo_n e_p 0 npn13G2 Nx=1
xq3 c_p lo_n e_n 0 npn13G2 Nx=1
xq4 c_n lo_p e_n 0 npn13G2 Nx=1
.ends

.subckt ef_out vdd in out
xq5 vdd in out 0 npn13G2 Nx=1
xq6 out in 0 0 npn13G2 Nx=1
xhv vdd in 0 0 sg13_hv_nmos w=1u l=0.45u
re1 in out 1k
re2 out 0 1k
.ends
