* DSB noise figure estimate at 2 GHz IF: steered .noise referred to the measured conversion gain
.include ../cells/mixer.sp

* the conversion tones of the conversion bench
.param rf_dbm=-30
.param lo_dbm=-6
.param rf_emf={sqrt(800*1e-3*pwr(10, rf_dbm/10))}
.param lo_emf={sqrt(800*1e-3*pwr(10, lo_dbm/10))}

vvdd vdd 0 {vdd}
iref vdd iref 100u

* noiseless source resistors, so onoise is the mixer's own output noise
vrf rfs_p rfs_n dc 0 ac 1 sin(0 {rf_emf} 24g)
rrfp rfs_p rfp 50 noisy=0
rrfn rfs_n rfn 50 noisy=0
vlo los_p los_n dc 0 sin(0 {lo_emf} 22g)
rlop los_p lop 50
rlon los_n lon 50

xdut rfp rfn lop lon ifp ifn iref vdd 0 mixer
rif ifp ifn 100

* The post script takes F_DSB = 1 + N_out / (2 G_c^2 4 k T0 R_s), with N_out the steered
* output noise density and G_c the conversion gain from the source EMF to the IF load. So
* the mixer's own noise while switching is taken as its steered noise, with white noise
* folding as in the steered case. The quad's noise during the LO edges is left out, so the
* estimate is optimistic.
.control
set filetype=ascii

* conversion: 2.5 ns of settling, then four IF periods
tran 1p 4.5n 2.4n 1p
write noise_tran.raw v(rfs_p) v(rfs_n) v(rfp) v(rfn) v(ifp) v(ifn)

* quad held steered by 0.4 V of LO offset
alter vlo dc = 0.4
noise v(ifp, ifn) vrf lin 1 2e9 2e9
setplot noise1
write noise_spectrum.raw onoise_spectrum inoise_spectrum
.endc
.end
