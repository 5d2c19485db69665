* Model fit, the switching quad: the LO buffer drives the quad bases at -6 dBm while the pair gives
* the quad its DC emitter current and a small 24 GHz current; the collectors are held
.include header.spice
.include cells.spice
.include levels.spice

* peak EMF of a 100 ohm differential source of P dBm available is sqrt(8 R P)
.param rf_dbm=-30
.param lo_dbm=-6
.param rf_emf={sqrt(800*1e-3*pwr(10, rf_dbm/10))}
.param lo_emf={sqrt(800*1e-3*pwr(10, lo_dbm/10))}

vvdd vdd 0 {vdd}
iref vdd iref 100u
xbias iref vtail vcm_rf vcm_lo vb_lo vb_ef vbp vdd 0 bias

vrf rfs_p rfs_n dc 0 sin(0 {rf_emf} 24g)
rrfp rfs_p rfp 50
rrfn rfs_n rfn 50
vlo los_p los_n dc 0 sin(0 {lo_emf} 22g)
rlop los_p lop 50
rlon los_n lon 50
xlo lop lon qbp qbn vcm_lo vb_lo vdd 0 lo_buffer

* collectors and coil taps held at their levels in the load run
vcp cp 0 {v_cp}
vcn cn 0 {v_cn}
vtp tp 0 {v_tp}
vtn tn 0 {v_tn}
xterm rfp rfn vcm_rf 0 rf_term
xcore rfp rfn qbp qbn tp tn cp cn vtail vbp vdd 0 core

* 1.5 ns of settling, then two IF periods
.tran 1p 2.5n 1.4n 1p

.control
set num_threads=1
run
set filetype=ascii
write switching.raw v(rfp) v(rfn) v(lop) v(lon) v(qbp) v(qbn) i(vcp) i(vcn)
.endc
.end
