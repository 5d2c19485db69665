* blk_if_path: I and Q followers, IF polyphase filter, IF amplifier and output follower into 100 ohm

* IF amplitude a side at the core nodes for RF -18 dBm (9.3 dB from the RF pins at ss_cold), and
* the offset step at the I input
.param a_if=0.08
.param step=0

vss vss 0 0
vdde vdde vss {vdd}
vddb vddb vss {vdd}
iref vddb iref 100u
xbias iref vtail vcm_rf vcm_lo vb_lo vb_ef vbp vddb vss bias

* core IF nodes: VDD - 0.5 V behind R_L, I and Q in quadrature at 2 GHz, Q lagging
vip sip vss dc {vdd-0.5} ac 0.5 sin({vdd-0.5} {a_if} 2g 0 0 0)
vin sin vss dc {vdd-0.5} ac 0.5 180 sin({vdd-0.5} {a_if} 2g 0 0 180)
vqp sqp vss dc {vdd-0.5} ac 0.5 -90 sin({vdd-0.5} {a_if} 2g 0 0 -90)
vqn sqn vss dc {vdd-0.5} ac 0.5 90 sin({vdd-0.5} {a_if} 2g 0 0 90)
vstp sip sip2 dc 0 pulse(0 {step} 0.2n 20p 20p 20n 40n)
rip sip2 cpi 243
rin sin cni 243
rqp sqp cpq 243
rqn sqn cnq 243

xefi cpi cni eip ein vb_lo vdde vss ef_ppf
xefq cpq cnq eqp eqn vb_lo vdde vss ef_ppf
xppf eip eqp ein eqn oip oqp oin oqn vss if_ppf
xamp oip oin oqp oqn ap an vb_lo vdde vss if_amp
xefo ap an ifp ifn vb_ef vdde vss ef_out
rload ifp ifn 100

* the quadrature mixer's output follower from a copy of the I source, for the gain difference
vddr vddr vss {vdd}
vrp srp vss dc {vdd-0.5} ac 0.5
vrn srn vss dc {vdd-0.5} ac 0.5 180
rrp srp crp 243
rrn srn crn 243
xref crp crn rfp rfn vb_ef vddr vss ef_out
rrload rfp rfn 100

.control
op
let i_chain = -i(vdde) * 1e3
let ppf_dc = (v(oip) + v(oin)) / 2
let amp_dc = (v(ap) + v(an)) / 2
let amp_base_dc = (v(xamp.bp) + v(xamp.bn)) / 2
echo i_chain_ma = $&i_chain
echo ppf_dc_v = $&ppf_dc
echo amp_base_dc_v = $&amp_base_dc
echo amp_dc_v = $&amp_dc
let vos = (v(ifp) - v(ifn)) * 1e3
echo vos_out_mv = $&vos

* wanted sequence (Q lagging I), then the image (Q leading)
ac lin 11 2e9 2.25e9
let g_pass = mag(v(ifp) - v(ifn))
let g_ppf = mag(v(oip) - v(oin))
let g_amp = mag(v(ap) - v(an)) / mag(v(oip) - v(oin))
let g_ref = mag(v(rfp) - v(rfn))
let load_ratio = ((v(xamp.bp) - v(xamp.bn)) / (v(oip) - v(oin))) / ((v(xamp.ddp) - v(xamp.ddn)) / (v(oqp) - v(oqn)))
alter @vqp[acphase] = 90
alter @vqn[acphase] = -90
ac lin 11 2e9 2.25e9
let g_image = mag(v(ifp) - v(ifn))
let gain = db(ac1.g_pass)
let rej = db(ac1.g_pass / g_image)
let ppf = db(ac1.g_ppf)
let amp = ac1.g_amp
let delta = db(ac1.g_pass / ac1.g_ref)
let delta_lo = delta[0]
let after = ac1.g_pass / ac1.g_ppf
let after_lo = mag(after[0])
set after_text = "$&after_lo"
let gain_lo = gain[0]
let gain_hi = gain[10]
let rej_lo = rej[0]
let rej_hi = rej[10]
let ppf_lo = ppf[0]
let amp_lo = amp[0]
echo gain_2g0_db = $&gain_lo
echo gain_2g25_db = $&gain_hi
echo rej_2g0_db = $&rej_lo
echo rej_2g25_db = $&rej_hi
let rej_min = vecmin(rej)
echo rej_min_db = $&rej_min
echo ppf_gain_2g0_db = $&ppf_lo
echo amp_gain_2g0 = $&amp_lo
echo gain_over_ef_out_db = $&delta_lo
let dummy_db = db(ac1.load_ratio[0])
let dummy_deg = 180 / pi * ph(ac1.load_ratio[0])
echo dummy_error_db = $&dummy_db
echo dummy_error_deg = $&dummy_deg

* IF of RF -18 dBm: base less collector of every HBT, as a stress scan reads it
tran 2p 3n 1n
let swing = vecmax(abs(v(ap) - v(an)))
echo amp_swing_v = $&swing
let f_i = vecmax(v(cpi) - v(xefi.cf))
let f_q = vecmax(v(cpq) - v(xefq.cf))
let a_1 = vecmax(v(xamp.bp) - v(an))
let a_2 = vecmax(v(xamp.bn) - v(ap))
let o_f = vecmax(v(ap) - v(xefo.cf))
let o_f2 = vecmax(v(an) - v(xefo.cf))
let o_s = vecmax(v(vb_ef) - v(ifp))
let o_s2 = vecmax(v(vb_ef) - v(ifn))
let vbc_ppf_follower = (f_i + f_q + abs(f_i - f_q)) / 2
let vbc_amp = (a_1 + a_2 + abs(a_1 - a_2)) / 2
let vbc_out_follower = (o_f + o_f2 + abs(o_f - o_f2)) / 2
let vbc_out_sink = (o_s + o_s2 + abs(o_s - o_s2)) / 2
let m_1 = vbc_ppf_follower
let m_2 = (vbc_out_follower + vbc_out_sink + abs(vbc_out_follower - vbc_out_sink)) / 2
let m_3 = (m_1 + m_2 + abs(m_1 - m_2)) / 2
let vbc_max = (m_3 + vbc_amp + abs(m_3 - vbc_amp)) / 2
echo vbc_max_v = $&vbc_max
echo vbc_ef_ppf_follower_v = $&vbc_ppf_follower
echo vbc_if_amp_v = $&vbc_amp
echo vbc_ef_out_follower_v = $&vbc_out_follower
echo vbc_ef_out_sink_v = $&vbc_out_sink

* collector-emitter of every HBT and the amplifier's tail VDS at the same IF
let vce_max = -1
let x = vecmax(v(xefi.cf) - v(eip))
let vce_max = (vce_max + x + abs(vce_max - x)) / 2
let x = vecmax(v(xefi.cf) - v(ein))
let vce_max = (vce_max + x + abs(vce_max - x)) / 2
let x = vecmax(v(xefq.cf) - v(eqp))
let vce_max = (vce_max + x + abs(vce_max - x)) / 2
let x = vecmax(v(xefq.cf) - v(eqn))
let vce_max = (vce_max + x + abs(vce_max - x)) / 2
let x = vecmax(v(an) - v(xamp.ep))
let vce_max = (vce_max + x + abs(vce_max - x)) / 2
let x = vecmax(v(ap) - v(xamp.en))
let vce_max = (vce_max + x + abs(vce_max - x)) / 2
let x = vecmax(v(xefo.cf) - v(ifp))
let vce_max = (vce_max + x + abs(vce_max - x)) / 2
let x = vecmax(v(xefo.cf) - v(ifn))
let vce_max = (vce_max + x + abs(vce_max - x)) / 2
let x = vecmax(v(ifp) - v(xefo.esp))
let vce_max = (vce_max + x + abs(vce_max - x)) / 2
let x = vecmax(v(ifn) - v(xefo.esn))
let vce_max = (vce_max + x + abs(vce_max - x)) / 2
let vds_max = vecmax(v(xamp.sp))
let x = vecmax(v(xamp.sn))
let vds_max = (vds_max + x + abs(vds_max - x)) / 2
echo vce_max_v = $&vce_max
echo vds_tail_max_v = $&vds_max

* the sinks at rest, and ef_out's sinks when it follows a core node as in the quadrature mixer
op
let vbc_dc_out_sink = v(vb_ef) - v(ifp)
let vbc_dc_ref_sink = v(vb_ef) - v(rfp)
echo vbc_dc_ef_out_sink_v = $&vbc_dc_out_sink
echo vbc_dc_ef_out_at_core_level_v = $&vbc_dc_ref_sink

* settling after a 20 mV differential step on the I input: what is left on the output 1.5 ns
* later, referred to the filter outputs, as a share of their own step
alterparam a_if=0
alterparam step=0.02
reset
tran 2p 2n
let dout = v(ifp) - v(ifn)
let dppf = v(oip) - v(oin)
meas tran out_before find dout at=0.19n
meas tran out_after find dout at=1.7n
meas tran ppf_before find dppf at=0.19n
meas tran ppf_after find dppf at=1.7n
let step_ppf = (ppf_after - ppf_before) * 1e3
let residual = 100 * abs(out_after - out_before) / abs($after_text * (ppf_after - ppf_before))
echo ppf_step_mv = $&step_ppf
echo step_residual_pct = $&residual
.endc
.end
