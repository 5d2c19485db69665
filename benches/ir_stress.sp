* Device voltages of the image-reject mixer at rated input: quad headroom, IF chain saturation, lv MOS and HBT stress
.include ../cells/mixer_ir.sp

.param rf_dbm=-18
.param lo_dbm=-6
.param rf_emf={sqrt(800*1e-3*pwr(10, rf_dbm/10))}
.param lo_emf={sqrt(800*1e-3*pwr(10, lo_dbm/10))}

vvdd vdd 0 {vdd}
iref vdd iref 100u

vrf rfs_p rfs_n dc 0 sin(0 {rf_emf} 24g)
rrfp rfs_p rfp 50
rrfn rfs_n rfn 50
vlo los_p los_n dc 0 sin(0 {lo_emf} 22g)
rlop los_p lop 50
rlon los_n lon 50

xdut rfp rfn lop lon ifp ifn iref vdd 0 mixer_ir
rif ifp ifn 100

* one whole IF period after 1 ns, every node kept
.tran 1p 1.5n 1n 1p

.control
run
set filetype=ascii
write stress.raw
.endc
.end
