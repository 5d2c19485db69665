* IF offset of both outputs of the quadrature mixer with the LO running and the RF input terminated
.include ../cells/mixer_iq.sp

.param lo_dbm=-6
.param lo_emf={sqrt(800*1e-3*pwr(10, lo_dbm/10))}

vvdd vdd 0 {vdd}
iref vdd iref 100u

* RF source at rest, still 50 ohm a side
vrf rfs_p rfs_n dc 0
rrfp rfs_p rfp 50
rrfn rfs_n rfn 50
vlo los_p los_n dc 0 sin(0 {lo_emf} 22g)
rlop los_p lop 50
rlon los_n lon 50

xdut rfp rfn lop lon ifip ifin ifqp ifqn iref vdd 0 mixer_iq
rifi ifip ifin 100
rifq ifqp ifqn 100

* mean over five LO periods after 0.5 ns
.tran 1p 0.73n 0.4n 2p

.control
run
let vif_i = v(ifip) - v(ifin)
let vif_q = v(ifqp) - v(ifqn)
meas tran vos_i_volts avg vif_i from=0.5n to=0.72727n
meas tran vos_q_volts avg vif_q from=0.5n to=0.72727n
let vos_i_mv = vos_i_volts * 1000
let vos_q_mv = vos_q_volts * 1000
echo vos_i_mv = $&vos_i_mv
echo vos_q_mv = $&vos_q_mv
.endc
.end
