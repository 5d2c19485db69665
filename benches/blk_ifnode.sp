* IF node load: the resistance and capacitance that set the peaking coil, with the coil left out
.include ../cells/core.sp

vvdd vdd 0 {vdd}
iref vdd iref 100u

vrf rfs_p rfs_n dc 0
rrfp rfs_p rfp 50
rrfn rfs_n rfn 50
vlo los_p los_n dc 0.4
rlop los_p lop 50
rlon los_n lon 50

* the mixer's wiring, with the load tops on VDD in place of the coils
xterm rfp rfn vcm_rf 0 rf_term
xcore rfp rfn qbp qbn vdd vdd cp cn vtail vbp vdd 0 core
xlo lop lon qbp qbn vcm_lo vb_lo vdd 0 lo_buffer
xef cp cn ifp ifn vb_ef vdd 0 ef_out
xbias iref vtail vcm_rf vcm_lo vb_lo vb_ef vbp vdd 0 bias
rif ifp ifn 100

* differential test current into the IF nodes
iinp 0 cp dc 0 ac 0.5
iinn 0 cn dc 0 ac -0.5

.control
ac lin 1 5e9 5e9
* v(cp) - v(cn) is the single-ended node impedance
let y_node = 1 / (v(cp) - v(cn))
let c_if_ff = imag(y_node) / (2*pi*5e9) * 1e15
let r_if_ohm = 1 / real(y_node)
echo c_if_ff = $&c_if_ff
echo r_if_ohm = $&r_if_ohm
ac lin 1 1e6 1e6
let r_load_ohm = real(v(cp) - v(cn))
echo r_load_ohm = $&r_load_ohm
.endc
.end
