* Model fit, the load and followers alone: IF node impedance with the quad held steered
.include header.spice
.include cells.spice

vvdd vdd 0 {vdd}
iref vdd iref 100u
xbias iref vtail vcm_rf vcm_lo vb_lo vb_ef vbp vdd 0 bias

* RF pins at rest on the 100 ohm source; LO held at 0.2 V differential at the pins
vrf rfs_p rfs_n dc 0
rrfp rfs_p rfp 50
rrfn rfs_n rfn 50
vlo los_p los_n dc 0.4
rlop los_p lop 50
rlon los_n lon 50
xlo lop lon qbp qbn vcm_lo vb_lo vdd 0 lo_buffer

* the core with its peaking coils and followers; zero-volt sources read the DC current that
* the coils and the core's own supply pin carry into the quad collectors
vsp vdd lcp 0
vsn vdd lcn 0
vsc vdd vddc 0
xlpp lcp tp 0 lpeak
xlpn lcn tn 0 lpeak
xterm rfp rfn vcm_rf 0 rf_term
xcore rfp rfn qbp qbn tp tn cp cn vtail vbp vddc 0 core
xef cp cn ifp ifn vb_ef vdd 0 ef_out
rif ifp ifn 100

* differential test current into the IF nodes, 1 A in all
iinp 0 cp dc 0 ac 0.5
iinn 0 cn dc 0 ac -0.5

.control
set num_threads=1
op
let quad_ma = (i(vsp) + i(vsn) + i(vsc)) * 1e3
let supply_ma = -i(vvdd) * 1e3
echo level v_cp = $&v(cp)
echo level v_cn = $&v(cn)
echo level v_tp = $&v(tp)
echo level v_tn = $&v(tn)
echo level v_ifp = $&v(ifp)
echo level v_ifn = $&v(ifn)
echo level v_iref = $&v(iref)
let v_rfcm = (v(rfp) + v(rfn)) / 2
let v_locm = (v(lop) + v(lon)) / 2
echo level v_rfcm = $&v_rfcm
echo level v_locm = $&v_locm
echo level quad_ma = $&quad_ma
echo level supply_ma = $&supply_ma
ac dec 10 100e6 20e9
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata load.dat real(v(cp)-v(cn)) imag(v(cp)-v(cn))
.endc
.end
