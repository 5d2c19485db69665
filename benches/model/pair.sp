* Model fit, the pair: the core's transconductance with the quad held steered and the collectors held
.include header.spice
.include cells.spice
.include levels.spice

vvdd vdd 0 {vdd}
iref vdd iref 100u
xbias iref vtail vcm_rf vcm_lo vb_lo vb_ef vbp vdd 0 bias

* RF from the 100 ohm source; LO held at 0.2 V differential at the pins
vrf rfs_p rfs_n dc 0 ac 1
rrfp rfs_p rfp 50
rrfn rfs_n rfn 50
vlo los_p los_n dc 0.4
rlop los_p lop 50
rlon los_n lon 50
xlo lop lon qbp qbn vcm_lo vb_lo vdd 0 lo_buffer

* collectors and coil taps held at their levels in the load run, so no signal reaches the load
* and the sources read the quad's collector currents
vcp cp 0 {v_cp}
vcn cn 0 {v_cn}
vtp tp 0 {v_tp}
vtn tn 0 {v_tn}
xterm rfp rfn vcm_rf 0 rf_term
xcore rfp rfn qbp qbn tp tn cp cn vtail vbp vdd 0 core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
* transconductance and input admittance at 24 GHz
ac lin 1 24e9 24e9
let vin = v(rfp) - v(rfn)
let gm = (i(vcn) - i(vcp)) / vin
let yin = -i(vrf) / vin
wrdata pair_ac.dat real(gm) imag(gm) real(yin) imag(yin)
.endc
.end
