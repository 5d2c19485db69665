* Conversion gain and supply power of the whole mixer, RF -30 dBm, LO -6 dBm, IF into 100 ohm
.include ../cells/mixer.sp

* peak EMF of a 100 ohm differential source of P dBm available is sqrt(8 R P)
.param rf_dbm=-30
.param lo_dbm=-6
.param rf_emf={sqrt(800*1e-3*pwr(10, rf_dbm/10))}
.param lo_emf={sqrt(800*1e-3*pwr(10, lo_dbm/10))}

vvdd vdd 0 {vdd}
iref vdd iref 100u

* floating sources, 50 ohm a side, so the inputs keep their own common mode
vrf rfs_p rfs_n dc 0 sin(0 {rf_emf} 24g)
rrfp rfs_p rfp 50
rrfn rfs_n rfn 50
vlo los_p los_n dc 0 sin(0 {lo_emf} 22g)
rlop los_p lop 50
rlon los_n lon 50

xdut rfp rfn lop lon ifp ifn iref vdd 0 mixer
rif ifp ifn 100

* 2.5 ns of settling, then four IF periods
.tran 1p 4.5n 2.4n 1p

.control
run
set filetype=ascii
write conversion.raw v(rfp) v(rfn) v(ifp) v(ifn) i(vvdd)
.endc
.end
