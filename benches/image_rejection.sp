* Gain and image rejection of the image-reject mixer at both band edges, two tones a run
.include ../cells/mixer_ir.sp

* each tone's peak EMF for rf_dbm available from the 100 ohm differential source; well under
* P1dB, and high enough that the image's IF stays far above the simulator's noise
.param rf_dbm=-25
.param lo_dbm=-6
.param rf_emf={sqrt(800*1e-3*pwr(10, rf_dbm/10))}
.param lo_emf={sqrt(800*1e-3*pwr(10, lo_dbm/10))}

vvdd vdd 0 {vdd}
iref vdd iref 100u

* wanted tone and image in series, 50 ohm a side; the first run puts the wanted 24.0 GHz on the
* 2.0 GHz IF and the 19.75 GHz image on 2.25 GHz, the second swaps the band edges
vwant rfs_p rfs_m dc 0 sin(0 {rf_emf} 24g)
vimage rfs_m rfs_n dc 0 sin(0 {rf_emf} 19.75g)
rrfp rfs_p rfp 50
rrfn rfs_n rfn 50
vlo los_p los_n dc 0 sin(0 {lo_emf} 22g)
rlop los_p lop 50
rlon los_n lon 50

xdut rfp rfn lop lon ifp ifn iref vdd 0 mixer_ir
rif ifp ifn 100

* 1.1 ns of settling, then 4 ns: whole periods of every tone on the 250 MHz grid; the record
* starts a little earlier so that the window lies inside it
.tran 1p 5.1n 1.0n 2p

.control
set filetype=ascii
run
write image_low.raw v(rfp) v(rfn) v(ifp) v(ifn) i(vvdd)

* the amplitude stays as set above; alter leaves the mismatch draw of a sample as it was
let wanted = @vwant[sin]
let emf = wanted[1]
alter @vwant[sin] = [ 0 $&emf 24.25g ]
alter @vimage[sin] = [ 0 $&emf 20g ]
run
write image_high.raw v(rfp) v(rfn) v(ifp) v(ifn) i(vvdd)
.endc
.end
