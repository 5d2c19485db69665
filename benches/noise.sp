* DSB noise figure estimate at 2 GHz IF from .noise with the quad held steered
.include ../cells/mixer.sp

vvdd vdd 0 {vdd}
iref vdd iref 100u

* the source resistors are noiseless, so inoise is the added noise alone, referred to the input
vrf rfs_p rfs_n dc 0 ac 1
rrfp rfs_p rfp 50 noisy=0
rrfn rfs_n rfn 50 noisy=0
vlo los_p los_n dc 0.4
rlop los_p lop 50
rlon los_n lon 50

xdut rfp rfn lop lon ifp ifn iref vdd 0 mixer
rif ifp ifn 100

.control
* hard switching by a +-1 square wave keeps the white noise at the output and scales
* the signal by 2/pi, and the DSB figure counts both sidebands, so F_DSB = F_steered pi^2/8;
* the quad's own noise during the LO edges is left out, so the estimate is optimistic
let switching_factor = pi*pi/8
noise v(ifp, ifn) vrf lin 1 2e9 2e9
let f_steered = 1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 100)
let nf_steered_db = 10 * log10(f_steered)
let nf_dsb_db = 10 * log10(f_steered * switching_factor)
echo nf_steered_db = $&nf_steered_db
echo switching_factor = $&switching_factor
echo nf_dsb_db = $&nf_dsb_db
.endc
.end
