* IF response of the whole mixer with the quad held steered, as the ifbw bench, written out
.include ../../cells/mixer.sp

vvdd vdd 0 {vdd}
iref vdd iref 100u

* RF small signal, floating source, 50 ohm a side
vrf rfs_p rfs_n dc 0 ac 1
rrfp rfs_p rfp 50
rrfn rfs_n rfn 50

* LO held at 0.2 V differential at the pins, so one device of each quad pair carries it all
vlo los_p los_n dc 0.4
rlop los_p lop 50
rlon los_n lon 50

xdut rfp rfn lop lon ifp ifn iref vdd 0 mixer
rif ifp ifn 100

.control
set num_threads=1
ac dec 20 100e6 30e9
let gain_db = vdb(ifp, ifn) - vdb(rfp, rfn)
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata ifresp.dat gain_db
.endc
.end
