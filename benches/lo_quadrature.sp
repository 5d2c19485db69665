* lo_quadrature: quadrature LO path into two quads, beside the single mixer's LO buffer into one
.include ../cells/core.sp
.include ../cells/bias.sp
.include ../cells/lo_buffer.sp
.include ../cells/lo_ef.sp
.include ../cells/lo_ppf.sp
.include ../cells/lo_drv.sp
.include ../cells/lo_coil.sp

* peak EMF of a 100 ohm differential source of P dBm available is sqrt(8 R P)
.param emf_6={sqrt(800*1e-3*pwr(10, -0.6))}
.param emf_9={sqrt(800*1e-3*pwr(10, -0.9))}
.param emf_3={sqrt(800*1e-3*pwr(10, -0.3))}

* LO at -6 dBm from the start, -9 dBm from period 8 and -3 dBm from period 16, each step on a
* whole period so the phase runs on unbroken; the post reads the last three periods of each level
.param period={1/22g}
.param t9={8*period}
.param t3={16*period}

vvdd vdd 0 {vdd}
iref vdd iref 100u
xbias iref vtail vcm_rf vcm_lo vb_lo vb_ef vbp vdd 0 bias

* quadrature path, from a floating source of 50 ohm a side
vq6 qs_p qs_a dc 0 sin(0 {emf_6} 22g)
vq9 qs_a qs_b dc 0 sin(0 {emf_9-emf_6} 22g {t9})
vq3 qs_b qs_n dc 0 sin(0 {emf_3-emf_9} 22g {t3})
rqp qs_p lop 50
rqn qs_n lon 50
xpre lop lon prep pren vcm_lo vb_lo vdd 0 lo_buffer
xlc prep pren 0 lo_coil
xef prep pren efp efn vb_lo vdd 0 lo_ef
xppf efp efn ip in qp qn 0 lo_ppf
xdrvi ip in qbip qbin vb_lo vdd 0 lo_drv
xdrvq qp qn qbqp qbqn vb_lo vdd 0 lo_drv

* each driver into the quad of a whole core, RF pins on VCM_RF and load tops on VDD
xcorei rfip rfin qbip qbin vdd vdd cpi cni vtail vbp vdd 0 core
rrfip rfip vcm_rf 50
rrfin rfin vcm_rf 50
xcoreq rfqp rfqn qbqp qbqn vdd vdd cpq cnq vtail vbp vdd 0 core
rrfqp rfqp vcm_rf 50
rrfqn rfqn vcm_rf 50

* the single mixer's LO buffer into one core, from a source of its own with the same steps
* Its VCM_LO also carries the preamp's base current, so its inputs sit about 40 mV lower than in
* the single mixer (tt); the swing hardly depends on that level.
vs6 ss_p ss_a dc 0 sin(0 {emf_6} 22g)
vs9 ss_a ss_b dc 0 sin(0 {emf_9-emf_6} 22g {t9})
vs3 ss_b ss_n dc 0 sin(0 {emf_3-emf_9} 22g {t3})
rsp ss_p lsp 50
rsn ss_n lsn 50
xsingle lsp lsn qbsp qbsn vcm_lo vb_lo vdd 0 lo_buffer
xcores rfsp rfsn qbsp qbsn vdd vdd cps cns vtail vbp vdd 0 core
rrfsp rfsp vcm_rf 50
rrfsn rfsn vcm_rf 50

.save v(vdd) v(qbip) v(qbin) v(qbqp) v(qbqn) v(qbsp) v(qbsn)

* 1 ps steps: at 2 ps the Gear method damps the drivers' swing 1.6% more than the single's
.tran 1p {24*period+2p} 0 1p

.control
run
set filetype=ascii
write lo_quadrature.raw v(vdd) v(qbip) v(qbin) v(qbqp) v(qbqn) v(qbsp) v(qbsn)
.endc
.end
