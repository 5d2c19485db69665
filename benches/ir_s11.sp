* RF input match of the image-reject mixer with both quads held steered: differential S11 at the band edges
.include ../cells/mixer_ir.sp

vvdd vdd 0 {vdd}
iref vdd iref 100u

* RF small signal, floating source, 50 ohm a side, so S11 is referred to 100 ohm differential
vrf rfs_p rfs_n dc 0 ac 1
rrfp rfs_p rfp 50
rrfn rfs_n rfn 50

* LO port terminated by its source resistors and held at 0.2 V differential at the pins; the
* drivers pass it on through the filter's DC path, so both quads are steered
vlo los_p los_n dc 0.4
rlop los_p lop 50
rlon los_n lon 50

xdut rfp rfn lop lon ifp ifn iref vdd 0 mixer_ir
rif ifp ifn 100

.control
ac lin 1 24e9 24e9
ac lin 1 24.25e9 24.25e9

* with a 1 V source EMF behind the reference impedance, the reflection is 2 V_in - 1
let gamma_low = 2 * (ac1.v(rfp) - ac1.v(rfn)) - 1
let gamma_high = 2 * (ac2.v(rfp) - ac2.v(rfn)) - 1
let low_db = db(gamma_low)
let high_db = db(gamma_high)
let worst_db = max(low_db, high_db)
echo s11_24g00_db = $&low_db
echo s11_24g25_db = $&high_db
echo s11_db = $&worst_db
.endc
.end
