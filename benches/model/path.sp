* Model fit, the path's third order: the LO buffer switches the quad at -6 dBm while a 24 GHz tone
* steps up in level; the collectors carry their load as in the load run and are read ahead of the
* followers
.include header.spice
.include cells.spice

* peak EMF of a 100 ohm differential source of P dBm available is sqrt(8 R P)
.param lo_dbm=-6
.param lo_emf={sqrt(800*1e-3*pwr(10, lo_dbm/10))}
.param emf0={sqrt(800*1e-3*pwr(10, -30/10))}
.param emf1={sqrt(800*1e-3*pwr(10, -22/10))}
.param emf2={sqrt(800*1e-3*pwr(10, -18/10))}
.param emf3={sqrt(800*1e-3*pwr(10, -16/10))}
.param emf4={sqrt(800*1e-3*pwr(10, -14/10))}
.param emf5={sqrt(800*1e-3*pwr(10, -12/10))}
.param emf6={sqrt(800*1e-3*pwr(10, -10/10))}
* each step settles for 0.5 ns and is then read over one IF period
.param dwell=1n ramp=20p

vvdd vdd 0 {vdd}
iref vdd iref 100u
xbias iref vtail vcm_rf vcm_lo vb_lo vb_ef vbp vdd 0 bias

* stepped envelope and a floating RF source made from it, 50 ohm a side
vamp amp 0 pwl(
+ 0 {emf0} {1*dwell + 0.5n} {emf0} {1*dwell + 0.5n + ramp} {emf1} {2*dwell + 0.5n} {emf1}
+ {2*dwell + 0.5n + ramp} {emf2} {3*dwell + 0.5n} {emf2} {3*dwell + 0.5n + ramp} {emf3} {4*dwell + 0.5n} {emf3}
+ {4*dwell + 0.5n + ramp} {emf4} {5*dwell + 0.5n} {emf4} {5*dwell + 0.5n + ramp} {emf5} {6*dwell + 0.5n} {emf5}
+ {6*dwell + 0.5n + ramp} {emf6} {7*dwell + 0.5n} {emf6}
+ )
brf rfs_p rfs_n v = v(amp) * sin(2*pi*24e9*time)
rrfp rfs_p rfp 50
rrfn rfs_n rfn 50
vlo los_p los_n dc 0 sin(0 {lo_emf} 22g)
rlop los_p lop 50
rlon los_n lon 50
xlo lop lon qbp qbn vcm_lo vb_lo vdd 0 lo_buffer

* the core with its peaking coils and followers into 100 ohm
xlpp vdd tp 0 lpeak
xlpn vdd tn 0 lpeak
xterm rfp rfn vcm_rf 0 rf_term
xcore rfp rfn qbp qbn tp tn cp cn vtail vbp vdd 0 core
xef cp cn ifp ifn vb_ef vdd 0 ef_out
rif ifp ifn 100

.tran 1p {7*dwell + 0.5n} 0 1p

.control
set num_threads=1
run
set filetype=ascii
write path.raw v(amp) v(rfp) v(rfn) v(cp) v(cn)
.endc
.end
