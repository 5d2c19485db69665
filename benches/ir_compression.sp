* Input 1-dB compression of the image-reject mixer, RF level stepped in one transient
.include ../cells/mixer_ir.sp

.param lo_dbm=-6
.param lo_emf={sqrt(800*1e-3*pwr(10, lo_dbm/10))}

.include rf_steps.inc

vvdd vdd 0 {vdd}
iref vdd iref 100u

rrfp rfs_p rfp 50
rrfn rfs_n rfn 50
vlo los_p los_n dc 0 sin(0 {lo_emf} 22g)
rlop los_p lop 50
rlon los_n lon 50

xdut rfp rfn lop lon ifp ifn iref vdd 0 mixer_ir
rif ifp ifn 100

* the first ten levels, -24 to -6 dBm, which hold the 1 dB point at every corner
.tran 1p {10*dwell + 0.5n} 0 2p

.control
run
set filetype=ascii
write compression.raw v(amp) v(rfp) v(rfn) v(ifp) v(ifn)
.endc
.end
