* Flattener test input: a mixer of two cell levels over kit device names
.INCLUDE flatten_cells.spice
.lib /nonexistent/models/corner.lib mos_tt
.global SUB
.param vdd=2.5

VDD vdd 0 {vdd}
XDUT rf_p rf_n LO_P lo_n if_p
+ if_n vdd Mixer gain=2    $ mixer under test
xref vdd ref 0 0 sg13_lv_pmos w=1u l=0.13u ; reference mirror
R1 ref 0 10k

.control
xghost a b c d sg13_lv_nmos
set filetype=ascii
.endc
.end
xafter a b c d sg13_lv_nmos
