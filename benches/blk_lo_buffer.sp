* blk_lo_buffer: LO buffer at 22 GHz into the switching quad

.param f_lo=22e9
.param emf=0.224

* supplies, buffer current sensed on its own pin
vsup vdd 0 {vdd}
vsense vdd vdd_buf 0

* VCM_LO stand-in, high impedance like the bias cell
vcm cm_source 0 {vdd-0.95}
rcm cm_source vcm_lo 1k

* VB_LO reference
iref vdd vb_lo 0.125m
xmref vb_lo vb_lo 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u

* LO source, 100 ohm differential at -6 dBm available
vlop source_p 0 dc 0 sin(0 {emf} {f_lo})
vlon source_n 0 dc 0 sin(0 {-emf} {f_lo})
rsp source_p block_p 50
rsn source_n block_n 50
cbp block_p lop 10p
cbn block_n lon 10p

xdut lop lon qbp qbn vcm_lo vb_lo vdd_buf 0 lo_buffer

* switching quad as the load
xq1 cp qbp ep 0 npn13G2 Nx=2
xq2 cn qbn ep 0 npn13G2 Nx=2
xq3 cp qbn en 0 npn13G2 Nx=2
xq4 cn qbp en 0 npn13G2 Nx=2
iep ep 0 4m
ien en 0 4m
rcp vdd cp 180
rcn vdd cn 180

.control
op
let dlo = v(vdd) - (v(qbp) + v(qbn)) / 2
echo dlo_v = $&dlo

* tail current by KCL, quad base current taken out of the buffer supply
let i_quad_base = 8m - (v(vdd) - v(cp)) / 180 - (v(vdd) - v(cn)) / 180
let i_tail = 1e3 * (i(vsense) - i_quad_base - i(vcm))
echo i_tail_ma = $&i_tail

* 66 whole LO periods from 1 ns to 4 ns
tran 0.25p 4n 0 1p

* stress over the whole transient
let vce_pair = vecmax(v(qbn) - v(xdut.tail))
let vce_pair = max(vce_pair, vecmax(v(qbp) - v(xdut.tail)))
let vce_quad = max(vecmax(v(cp) - v(ep)), vecmax(v(cn) - v(ep)))
let vce_quad = max(vce_quad, max(vecmax(v(cp) - v(en)), vecmax(v(cn) - v(en))))
let vce_max = max(vce_pair, vce_quad)
let mos_max = max(vecmax(abs(v(xdut.tail))), vecmax(abs(v(vb_lo))))
let mos_max = max(mos_max, vecmax(abs(v(vb_lo) - v(xdut.tail))))
echo vce_pair_v = $&vce_pair
echo vce_quad_v = $&vce_quad
echo vce_max_v = $&vce_max
echo mos_v_max_v = $&mos_max

* 22 and 44 GHz components on a uniform grid
linearize v(qbp) v(qbn) v(vdd) i(vsense)
let omega = 2 * pi * 22e9
let window = (time ge 1n) * (time lt 4n)
let span = mean(window)
let c1 = cos(omega * time) * window
let s1 = sin(omega * time) * window
let c2 = cos(2 * omega * time) * window
let s2 = sin(2 * omega * time) * window
let vp = v(qbp)
let vd = v(qbp) - v(qbn)
let swing = 2 * sqrt(mean(vp * c1)^2 + mean(vp * s1)^2) / span
let swing_diff = 2 * sqrt(mean(vd * c1)^2 + mean(vd * s1)^2) / span
let h2_side = 2 * sqrt(mean(vp * c2)^2 + mean(vp * s2)^2) / span
let h2_diff = 2 * sqrt(mean(vd * c2)^2 + mean(vd * s2)^2) / span
let h2_side_dbc = db(h2_side / swing)
let h2_diff_dbc = db(h2_diff / swing_diff)
let dlo_tran = v(vdd)[0] - mean((v(qbp) + v(qbn)) * window) / span / 2
let i_vdd = 1e3 * mean(i(vsense) * window) / span

echo swing_pk_v = $&swing
echo swing_diff_pk_v = $&swing_diff
echo h2_side_dbc = $&h2_side_dbc
echo h2_diff_dbc = $&h2_diff_dbc
echo dlo_tran_v = $&dlo_tran
echo i_vdd_ma = $&i_vdd
.endc

.end
