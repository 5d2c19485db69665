* Model fit, the followers alone: gain, output resistance and the limit of the 100 ohm load
.include header.spice
.include cells.spice
.include levels.spice

vvdd vdd 0 {vdd}
iref vdd iref 100u
xbias iref vtail vcm_rf vcm_lo vb_lo vb_ef vbp vdd 0 bias

* inputs at the IF node level of the load run, driven differentially by vd
.param v_c={(v_cp + v_cn) / 2}
vd d 0 dc 0 ac 1
binp inp 0 v = v_c + v(d) / 2
binn inn 0 v = v_c - v(d) / 2
xef inp inn ifp ifn vb_ef vdd 0 ef_out
rif ifp ifn 100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
* at the IF, into 100 ohm and into an open output
ac lin 1 2e9 2e9
let g_load = v(ifp) - v(ifn)
alter rif 1e9
ac lin 1 2e9 2e9
let g_open = v(ifp) - v(ifn)
wrdata follower_ac.dat real(ac2.g_open) imag(ac2.g_open) real(ac1.g_load) imag(ac1.g_load)
alter rif 100
* the static transfer into 100 ohm, to beyond the sinks' limit
dc vd -1.2 1.2 0.01
let vout = v(ifp) - v(ifn)
wrdata follower_dc.dat vout
.endc
.end
