* IF offset of the image-reject mixer: operating point with the RF and LO inputs terminated
.include ../cells/mixer_ir.sp

* The cores' offsets stop at the coupling capacitors of if_amp, so the output's DC is set by
* if_amp and the output followers alone, with or without the LO; an operating point gives it,
* where a transient would still carry the coupling's settling.
vvdd vdd 0 {vdd}
iref vdd iref 100u

vrf rfs_p rfs_n dc 0
rrfp rfs_p rfp 50
rrfn rfs_n rfn 50
vlo los_p los_n dc 0
rlop los_p lop 50
rlon los_n lon 50

xdut rfp rfn lop lon ifp ifn iref vdd 0 mixer_ir
rif ifp ifn 100

.control
op
let vos_mv = (v(ifp) - v(ifn)) * 1000
echo vos_mv = $&vos_mv
.endc
.end
