* Bias cell driving the tail, pair, LO tail, bleed and follower sinks

* supplies, the bias cell and its reference on their own source
vss vss 0 0
vdd vdd vss {vdd}
vddb vddb vss {vdd}
vdde vdde vss {vdd}
iref vddb iref 100u

xbias iref vtail vcm_rf vcm_lo vb_lo vb_ef vbp vddb vss bias

* gm stage tail with its drain held at V_X
vtx tx vss 0.18
xt1 tx vtail vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xt2 tx vtail vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xt3 tx vtail vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xt4 tx vtail vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xt5 tx vtail vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xt6 tx vtail vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xt7 tx vtail vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xt8 tx vtail vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xt9 tx vtail vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xt10 tx vtail vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xt11 tx vtail vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xt12 tx vtail vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xt13 tx vtail vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xt14 tx vtail vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xt15 tx vtail vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xt16 tx vtail vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* RF pair with its own tail, drains at the quad emitters (LO buffer output less a quad VBE)
vqe qe vss {vdd-1.84}
xpp qe vcm_rf vx vss sg13_lv_nmos w=40u l=0.13u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u
xpn qe vcm_rf vx vss sg13_lv_nmos w=40u l=0.13u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u
xu1 vx vtail vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xu2 vx vtail vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xu3 vx vtail vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xu4 vx vtail vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xu5 vx vtail vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xu6 vx vtail vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xu7 vx vtail vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xu8 vx vtail vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xu9 vx vtail vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xu10 vx vtail vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xu11 vx vtail vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xu12 vx vtail vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xu13 vx vtail vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xu14 vx vtail vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xu15 vx vtail vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xu16 vx vtail vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* LO buffer tail at its working VDS
vlt lt vss 0.65
xl1 lt vb_lo vss vss sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=52.64u pd=43.04u
xl2 lt vb_lo vss vss sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=52.64u pd=43.04u
xl3 lt vb_lo vss vss sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=52.64u pd=43.04u
xl4 lt vb_lo vss vss sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=52.64u pd=43.04u
xl5 lt vb_lo vss vss sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=52.64u pd=43.04u
xl6 lt vb_lo vss vss sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=52.64u pd=43.04u

* LO buffer base current, drawn through the input terminations
ilob vcm_lo vss 10u

* one side of the IF bleed, drain at the IF collector level
vbl bl vss {vdd-0.48}
xb1 bl vbp vdd vdd sg13_lv_pmos w=28u l=0.3u ng=8 as=6.37p ad=5.32p ps=38.64u pd=31.04u
xb2 bl vbp vdd vdd sg13_lv_pmos w=28u l=0.3u ng=8 as=6.37p ad=5.32p ps=38.64u pd=31.04u
xb3 bl vbp vdd vdd sg13_lv_pmos w=28u l=0.3u ng=8 as=6.37p ad=5.32p ps=38.64u pd=31.04u
xb4 bl vbp vdd vdd sg13_lv_pmos w=28u l=0.3u ng=8 as=6.37p ad=5.32p ps=38.64u pd=31.04u

* followers and sinks, inputs at the IF collector level
vinp inp vss {vdd-0.52}
vinn inn vss {vdd-0.52}
xef inp inn ifp ifn vb_ef vdde vss ef_out
rload ifp ifn 100

.control
op

let i_tail = -i(vtx) * 1e3
let i_lo = -i(vlt) * 1e3
let i_bleed = i(vbl) * 1e3
let i_sink = -(i(vdde) + i(vinp) + i(vinn)) / 2 * 1e3
let i_bias = -i(vddb) * 1e3
let lo_drop = v(vddb) - v(vcm_lo)
echo i_tail_ma = $&i_tail
echo i_lo_tail_ma = $&i_lo
echo i_bleed_ma = $&i_bleed
echo i_ef_sink_ma = $&i_sink
echo vcm_rf_v = $&v(vcm_rf)
echo vx_v = $&v(vx)
echo vcm_lo_drop_v = $&lo_drop
echo i_bias_ma = $&i_bias

* every node of the operating point, for the stress scan
set filetype=ascii
write blk_bias.raw
.endc
.end
