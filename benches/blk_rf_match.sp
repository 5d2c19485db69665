* RF input match of two cores on one input: rf_term, the shunt coil lrf, and both pairs
.include ../cells/core.sp

vvdd vdd 0 {vdd}
iref vdd iref 100u

* RF small signal, floating source, 50 ohm a side
vrf rfs_p rfs_n dc 0 ac 1
rrfp rfs_p rfp 50
rrfn rfs_n rfn 50

* one termination and the coil across the shared pins, centre tap on VCM_RF
xterm rfp rfn vcm_rf 0 rf_term
xlrf rfp rfn vcm_rf 0 lrf

* two cores, each quad held steered through its own LO buffer, load tops on VDD
vloi losi_p losi_n dc 0.4
rloip losi_p loi_p 50
rloin losi_n loi_n 50
xloi loi_p loi_n qbip qbin vcm_lo vb_lo vdd 0 lo_buffer
xcorei rfp rfn qbip qbin vdd vdd cpi cni vtail vbp vdd 0 core
vloq losq_p losq_n dc 0.4
rloqp losq_p loq_p 50
rloqn losq_n loq_n 50
xloq loq_p loq_n qbqp qbqn vcm_lo vb_lo vdd 0 lo_buffer
xcoreq rfp rfn qbqp qbqn vdd vdd cpq cnq vtail vbp vdd 0 core
xbias iref vtail vcm_rf vcm_lo vb_lo vb_ef vbp vdd 0 bias

* the coil alone, centre tap grounded, for its inductance and Q
xcoil ca cb 0 0 lrf
icoil cb ca dc 0 ac 1

.control
ac lin 1 24e9 24e9
ac lin 1 24.25e9 24.25e9
ac lin 1 24.1e9 24.1e9

* S11 against 100 ohm differential: 2 V_in - 1 with a 1 V source EMF
let gamma_low = 2 * (ac1.v(rfp) - ac1.v(rfn)) - 1
let gamma_high = 2 * (ac2.v(rfp) - ac2.v(rfn)) - 1
let gamma_mid = 2 * (ac3.v(rfp) - ac3.v(rfn)) - 1
let low_db = db(gamma_low)
let high_db = db(gamma_high)
let worst_db = max(low_db, high_db)
echo s11_24g00_db = $&low_db
echo s11_24g25_db = $&high_db
echo s11_db = $&worst_db

* input impedance at the band centre
let zin = 100 * (1 + gamma_mid) / (1 - gamma_mid)
let r_in = real(zin)
let x_in = imag(zin)
echo zin_24g10_re_ohm = $&r_in
echo zin_24g10_im_ohm = $&x_in

* the coil at 24 GHz
let z_coil = ac1.v(ca) - ac1.v(cb)
let coil_q = imag(z_coil) / real(z_coil)
let coil_l_nh = imag(z_coil) / (2*pi*24e9) * 1e9
let coil_rp_ohm = 1 / real(1 / z_coil)
echo lrf_q_24g = $&coil_q
echo lrf_l_nh = $&coil_l_nh
echo lrf_rp_ohm = $&coil_rp_ohm
.endc
.end
