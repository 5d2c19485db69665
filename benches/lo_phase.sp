* lo_phase: quadrature LO path into two quads at -6 dBm, for the phase error under mismatch
.include ../cells/core.sp
.include ../cells/bias.sp
.include ../cells/lo_buffer.sp
.include ../cells/lo_ef.sp
.include ../cells/lo_ppf.sp
.include ../cells/lo_drv.sp
.include ../cells/lo_coil.sp

* peak EMF of a 100 ohm differential source of P dBm available is sqrt(8 R P)
.param emf_6={sqrt(800*1e-3*pwr(10, -0.6))}
.param period={1/22g}

vvdd vdd 0 {vdd}
iref vdd iref 100u
xbias iref vtail vcm_rf vcm_lo vb_lo vb_ef vbp vdd 0 bias

* the first eight periods of lo_quadrature's -6 dBm level, without its other levels and without
* the single mixer's buffer beside it, which the phase does not need
vq6 qs_p qs_n dc 0 sin(0 {emf_6} 22g)
rqp qs_p lop 50
rqn qs_n lon 50
xpre lop lon prep pren vcm_lo vb_lo vdd 0 lo_buffer
xlc prep pren 0 lo_coil
xef prep pren efp efn vb_lo vdd 0 lo_ef
xppf efp efn ip in qp qn 0 lo_ppf
xdrvi ip in qbip qbin vb_lo vdd 0 lo_drv
xdrvq qp qn qbqp qbqn vb_lo vdd 0 lo_drv

xcorei rfip rfin qbip qbin vdd vdd cpi cni vtail vbp vdd 0 core
rrfip rfip vcm_rf 50
rrfin rfin vcm_rf 50
xcoreq rfqp rfqn qbqp qbqn vdd vdd cpq cnq vtail vbp vdd 0 core
rrfqp rfqp vcm_rf 50
rrfqn rfqn vcm_rf 50

.save v(vdd) v(qbip) v(qbin) v(qbqp) v(qbqn)

.tran 1p {8*period+2p} 0 1p

.control
run
set filetype=ascii
write lo_quadrature.raw v(vdd) v(qbip) v(qbin) v(qbqp) v(qbqn)
.endc
.end
