* Conversion gain of both paths of the quadrature mixer, their balance, and supply power
.include ../cells/mixer_iq.sp

* peak EMF of a 100 ohm differential source of P dBm available is sqrt(8 R P)
.param rf_dbm=-30
.param lo_dbm=-6
.param rf_emf={sqrt(800*1e-3*pwr(10, rf_dbm/10))}
.param lo_emf={sqrt(800*1e-3*pwr(10, lo_dbm/10))}

vvdd vdd 0 {vdd}
iref vdd iref 100u

* RF above LO, floating sources of 50 ohm a side
vrf rfs_p rfs_n dc 0 sin(0 {rf_emf} 24g)
rrfp rfs_p rfp 50
rrfn rfs_n rfn 50
vlo los_p los_n dc 0 sin(0 {lo_emf} 22g)
rlop los_p lop 50
rlon los_n lon 50

xdut rfp rfn lop lon ifip ifin ifqp ifqn iref vdd 0 mixer_iq
rifi ifip ifin 100
rifq ifqp ifqn 100

* 1 ns of settling, then two IF periods
.tran 1p 2n 0.9n 2p

.control
run
set filetype=ascii
write iq_conversion.raw v(rfp) v(rfn) v(ifip) v(ifin) v(ifqp) v(ifqn) i(vvdd)
.endc
.end
