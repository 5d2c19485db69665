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

* Pair replica, biased in .control at the operating point of xpairp. The extracted core
* renumbers its devices, so the pair's own VDSAT could be probed with --schematic only.
vrep_d rep_d 0 0
vrep_g rep_g 0 0
vrep_b rep_b 0 0
xrep rep_d rep_g 0 rep_b sg13_lv_nmos w=40u l=0.13u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u

* bleed replica, one unit of if_load, biased the same way at the bleed's VSG and VDS
vble_s ble_s 0 0
vble_g ble_g 0 0
vble_d ble_d 0 0
xble ble_d ble_g ble_s ble_s sg13_lv_pmos w=28u l=0.3u ng=4 as=7.42p ad=5.32p ps=44.12u pd=29.52u

.control
* only core-level nets keep their names in the extracted core, so the tail node X is a net of core
op
let d_lo_v = {vdd} - (v(xdut.qbp) + v(xdut.qbn)) / 2
let v_l_v = {vdd} - (v(xdut.cp) + v(xdut.cn)) / 2
let vbe_quad_v = v(xdut.qbp) - v(xdut.xcore.dp)
let vcm_rf_v = v(xdut.vcm_rf)
let v_x_v = v(xdut.xcore.x)
let vds_pair_v = v(xdut.xcore.dp) - v(xdut.xcore.x)
let vcb_quad_v = v(xdut.cp) - v(xdut.qbp)
let d_in_v = {vdd} - v(xdut.vcm_lo)
let supply_ma = -i(vvdd) * 1e3
let vgs_pair_v = v(rfp) - v(xdut.xcore.x)
let vbs_pair_v = -v(xdut.xcore.x)
let vbp_v = v(xdut.vbp)
echo d_lo_v = $&d_lo_v
echo v_l_v = $&v_l_v
echo vbe_quad_v = $&vbe_quad_v
echo vcm_rf_v = $&vcm_rf_v
echo v_x_v = $&v_x_v
echo vds_pair_v = $&vds_pair_v
echo vcb_quad_v = $&vcb_quad_v
echo d_in_v = $&d_in_v
echo supply_ma = $&supply_ma

* second point for the replica alone
alter vrep_d dc = $&vds_pair_v
alter vrep_g dc = $&vgs_pair_v
alter vrep_b dc = $&vbs_pair_v
alter vble_s dc = {vdd}
alter vble_g dc = $&vbp_v
let vble_d = {vdd} - v_l_v
alter vble_d dc = $&vble_d
set v_l = $&v_l_v
op
let vdsat_pair_v = @n.xrep.nsg13_lv_nmos[vdss]
echo vdsat_pair_v = $&vdsat_pair_v
let vdsat_bleed_v = @n.xble.nsg13_lv_pmos[vdss]
let bleed_margin_v = $v_l - vdsat_bleed_v
echo vdsat_bleed_v = $&vdsat_bleed_v
echo bleed_margin_v = $&bleed_margin_v
.endc
.end
