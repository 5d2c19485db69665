* Model fit, the IF polyphase filter: each sequence from the followers' output resistance into if_amp
.include header.spice
.include cells.spice
.include ifpath.spice

vvdd vdd 0 {vdd}
iref vdd iref 100u
xbias iref vtail vcm_rf vcm_lo vb_lo vb_ef vbp vdd 0 bias

* the four phases at the followers' level, Q lagging I; the second run reverses them
vip sip 0 dc {v_f} ac 1 0
vqp sqp 0 dc {v_f} ac 1 -90
vin sin 0 dc {v_f} ac 1 180
vqn sqn 0 dc {v_f} ac 1 90
rip sip ip {r_src}
rqp sqp qp {r_src}
rin sin in {r_src}
rqn sqn qn {r_src}
xppf ip qp in qn oip oqp oin oqn 0 if_ppf

* zero-volt sources read the current into the amplifier and its dummy
vlip oip aip 0
vlqp oqp aqp 0
vlin oin ain 0
vlqn oqn aqn 0
xamp aip ain aqp aqn outp outn vb_lo vdd 0 if_amp
xef outp outn ifp ifn vb_ef vdd 0 ef_out
rif ifp ifn 100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
ac lin 33 1.4e9 3.0e9
let load = i(vlip) / v(oip)
wrdata ifppf_passed.dat real(v(oip)) imag(v(oip)) real(load) imag(load)
alter @vqp[acphase] = 90
alter @vqn[acphase] = -90
ac lin 33 1.4e9 3.0e9
wrdata ifppf_rejected.dat real(v(oip)) imag(v(oip))
.endc
.end
