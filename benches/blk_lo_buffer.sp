* blk_lo_buffer: LO buffer at 22 GHz into the switching quad
.include ../cells/quad.sp

.param f_lo=22e9
.param emf=0.224

* supplies, buffer current sensed on its own pin
vsup vdd 0 {vdd}
vsense vdd vdd_buf 0

* VCM_LO stand-in, high impedance like the bias cell
vcm cm_source 0 {vdd-0.95}
rcm cm_source vcm_lo 1k

* VB_LO reference
iref vdd vb_lo 0.48m
xmref vb_lo vb_lo 0 0 sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=52.64u pd=43.04u

* LO source, 100 ohm differential at -6 dBm available
vlop source_p 0 dc 0 sin(0 {emf} {f_lo})
vlon source_n 0 dc 0 sin(0 {-emf} {f_lo})
rsp source_p block_p 50
rsn source_n block_n 50
cbp block_p lop 10p
cbn block_n lon 10p

xdut lop lon qbp qbn vcm_lo vb_lo vdd_buf 0 lo_buffer

* switching quad as the load
xquad qbp qbn ep en cp cn 0 quad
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

* every node, for the stress scan
set filetype=ascii
write blk_lo_buffer.raw
.endc

.end
