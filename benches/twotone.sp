* Two-tone of the whole mixer: RF tones at 24.000 and 24.050 GHz, LO 22 GHz -6 dBm, IF into 100 ohm
.include ../cells/mixer.sp

* each tone's peak EMF for tone_dbm available from the 100 ohm differential source
.param tone_dbm=-35
.param lo_dbm=-6
.param tone_emf={sqrt(800*1e-3*pwr(10, tone_dbm/10))}
.param lo_emf={sqrt(800*1e-3*pwr(10, lo_dbm/10))}

vvdd vdd 0 {vdd}
iref vdd iref 100u

* two floating sources in series, 50 ohm a side
vrfa rfs_p rfs_m dc 0 sin(0 {tone_emf} 24.000g)
vrfb rfs_m rfs_n dc 0 sin(0 {tone_emf} 24.050g)
rrfp rfs_p rfp 50
rrfn rfs_n rfn 50
vlo los_p los_n dc 0 sin(0 {lo_emf} 22g)
rlop los_p lop 50
rlon los_n lon 50

* the tone's EMF as a node, so each record carries its own level
vemf emf 0 {tone_emf}

xdut rfp rfn lop lon ifp ifn iref vdd 0 mixer
rif ifp ifn 100

* measurement filter on a copy of the IF output: four buffered 10 GHz RC poles. The sum products
* near 46 GHz would otherwise leak into the IM3 bins through the Fourier integral's error over
* the uneven time steps. Tones and products, 150 MHz apart, see the same loss within 0.1 dB.
emeas0 meas0 0 ifp ifn 1
rmeas1 meas0 pole1 1k
cmeas1 pole1 0 15.9f
emeas1 meas1 0 pole1 0 1
rmeas2 meas1 pole2 1k
cmeas2 pole2 0 15.9f
emeas2 meas2 0 pole2 0 1
rmeas3 meas2 pole3 1k
cmeas3 pole3 0 15.9f
emeas3 meas3 0 pole3 0 1
rmeas4 meas3 ifm 1k
cmeas4 ifm 0 15.9f

* 20 ns of settling, then 20 ns: one period of the 50 MHz grid that every tone and product is on.
* After 3 ns the tones still drift enough to leak into the IM3 bins at the lower level.
.tran 1p 40n 19.9n 1p

* two levels 10 dB apart, each written to its own record
.control
run
set filetype=ascii
write twotone_low.raw v(ifm) v(emf)
alterparam tone_dbm=-25
reset
run
write twotone_high.raw v(ifm) v(emf)
.endc
.end
