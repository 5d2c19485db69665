* Operating point of the whole mixer: the levels the headroom budget is written in
.include ../cells/mixer.sp

vvdd vdd 0 {vdd}
iref vdd iref 100u

vrf rfs_p rfs_n dc 0
rrfp rfs_p rfp 50
rrfn rfs_n rfn 50
vlo los_p los_n dc 0
rlop los_p lop 50
rlon los_n lon 50

xdut rfp rfn lop lon ifp ifn iref vdd 0 mixer
rif ifp ifn 100

.control
op
let d_lo_v = {vdd} - (v(xdut.qbp) + v(xdut.qbn)) / 2
let v_l_v = {vdd} - (v(xdut.cp) + v(xdut.cn)) / 2
let vbe_quad_v = v(xdut.qbp) - v(xdut.xcore.dp)
let vcm_rf_v = v(xdut.vcm_rf)
let v_x_v = v(xdut.xcore.xgm.x)
let vds_pair_v = v(xdut.xcore.dp) - v(xdut.xcore.xgm.x)
let vcb_quad_v = v(xdut.cp) - v(xdut.qbp)
let d_in_v = {vdd} - v(xdut.vcm_lo)
let vdsat_pair_v = @n.xdut.xcore.xgm.xpairp.nsg13_lv_nmos[vdss]
let supply_ma = -i(vvdd) * 1e3
echo d_lo_v = $&d_lo_v
echo v_l_v = $&v_l_v
echo vbe_quad_v = $&vbe_quad_v
echo vcm_rf_v = $&vcm_rf_v
echo v_x_v = $&v_x_v
echo vds_pair_v = $&vds_pair_v
echo vcb_quad_v = $&vcb_quad_v
echo d_in_v = $&d_in_v
echo vdsat_pair_v = $&vdsat_pair_v
echo supply_ma = $&supply_ma
.endc
.end
