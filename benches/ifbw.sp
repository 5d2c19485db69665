* IF response with the quad held steered: 3 dB bandwidth and peaking
.include ../cells/mixer.sp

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
ac dec 40 100e6 60e9
let gain_db = vdb(ifp, ifn) - vdb(rfp, rfn)
let low_db = gain_db[0]
let edge_db = low_db - 3
meas ac top_db max gain_db
meas ac edge_hz when gain_db=edge_db fall=last
let bw_ghz = edge_hz / 1e9
let peaking_db = top_db - low_db
echo bw_ghz = $&bw_ghz
echo peaking_db = $&peaking_db
echo steered_gain_db = $&low_db
.endc
.end
