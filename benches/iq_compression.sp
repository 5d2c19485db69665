* Input 1-dB compression of both paths of the quadrature mixer, RF level stepped in one transient
.include ../cells/mixer_iq.sp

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

xdut rfp rfn lop lon ifip ifin ifqp ifqn iref vdd 0 mixer_iq
rifi ifip ifin 100
rifq ifqp ifqn 100

.tran 1p {13*dwell + 0.5n} 0 2p

.control
run
set filetype=ascii
write compression.raw v(amp) v(rfp) v(rfn) v(ifip) v(ifin) v(ifqp) v(ifqn)
.endc
.end
