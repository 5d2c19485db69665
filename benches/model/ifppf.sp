* Model fit, the IF polyphase filter: each sequence from the followers' output resistance into if_amp inputs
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

* Both output pairs drive an amplifier's inputs, each with ef_out on 100 ohm, so the filter
* sees a symmetric load and its fit takes none of the dummy's difference, which the model's
* amplifier carries itself. Zero-volt sources read the current into the I amplifier.
vlip oip aip 0
vlin oin ain 0
vdq dq 0 dc {v_f}
xampi aip ain dq dq outip outin vb_lo vdd 0 if_amp
xefi outip outin ifip ifin vb_ef vdd 0 ef_out
rifi ifip ifin 100
xampq oqp oqn dq dq outqp outqn vb_lo vdd 0 if_amp
xefq outqp outqn ifqp ifqn vb_ef vdd 0 ef_out
rifq ifqp ifqn 100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
ac lin 59 1.1e9 4.0e9
let load = i(vlip) / v(oip)
wrdata ifppf_passed.dat real(v(oip)) imag(v(oip)) real(load) imag(load)
alter @vqp[acphase] = 90
alter @vqn[acphase] = -90
ac lin 59 1.1e9 4.0e9
wrdata ifppf_rejected.dat real(v(oip)) imag(v(oip))
.endc
.end
