* Two-tone of the whole mixer: RF tones at 24.000 and 24.010 GHz, LO -6 dBm, IF into 100 ohm
.include ../../cells/mixer.sp
.include tone.spice

* each tone's peak EMF for tone_dbm available from the 100 ohm differential source
.param lo_dbm=-6
.param tone_emf={sqrt(800*1e-3*pwr(10, tone_dbm/10))}
.param lo_emf={sqrt(800*1e-3*pwr(10, lo_dbm/10))}

vvdd vdd 0 {vdd}
iref vdd iref 100u

* two floating sources in series, 50 ohm a side
vrfa rfs_p rfs_m dc 0 sin(0 {tone_emf} 24.000g)
vrfb rfs_m rfs_n dc 0 sin(0 {tone_emf} 24.010g)
rrfp rfs_p rfp 50
rrfn rfs_n rfn 50
vlo los_p los_n dc 0 sin(0 {lo_emf} 22g)
rlop los_p lop 50
rlon los_n lon 50

xdut rfp rfn lop lon ifp ifn iref vdd 0 mixer
rif ifp ifn 100

* 10 ns of settling, then 100 ns: a whole number of periods of every tone and product
.tran 1p 110n 9.9n 1p

.control
run
set filetype=ascii
write twotone.raw v(ifp) v(ifn) v(rfp) v(rfn)
.endc
.end
