* Steered gain of the drawn core alone, RF pins to the collectors at 2 GHz
.include ../cells/core.sp
.include ../cells/bias.sp
.include ../cells/lo_buffer.sp
.include ../cells/rf_term.sp

vvdd vdd 0 {vdd}
iref vdd iref 100u

* RF small signal, floating source, 50 ohm a side
vrf rfs_p rfs_n dc 0 ac 1
rrfp rfs_p rfp 50
rrfn rfs_n rfn 50

* quad held steered through the LO buffer, 0.4 V of LO offset at the pins as in the ifbw bench
vlo los_p los_n dc 0.4
rlop los_p lop 50
rlon los_n lon 50
xlo lop lon qbp qbn vcm_lo vb_lo vdd 0 lo_buffer

* the termination and the load tops on VDD in place of the peaking coils, all off the core
xterm rfp rfn vcm_rf 0 rf_term
xcore rfp rfn qbp qbn vdd vdd cp cn vtail vbp vdd 0 core
xbias iref vtail vcm_rf vcm_lo vb_lo vb_ef vbp vdd 0 bias

.control
ac lin 1 2e9 2e9
* QBP high steers DP into CP, so the collectors swing against the RF pins
let ratio = (v(cp) - v(cn)) / (v(rfp) - v(rfn))
let steered_gain = -real(ratio)
let quadrature = imag(ratio)
echo steered_gain = $&steered_gain
echo steered_quadrature = $&quadrature
op
let vcb = v(cp) - v(qbp)
echo quad_vcb_v = $&vcb
.endc
.end
