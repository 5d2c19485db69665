* Cells of the flattener test
.subckt MIXER rf_p rf_n lo_p lo_n if_p if_n vdd params: gain=1
xgm rf_p rf_n e_p e_n gm_stage ; RF pair and tail
xquad lo_p lo_n if_p if_n e_p e_n quad $ LO switches
* load and its kit resistor
rload vdd if_p 100
xres if_p vdd gnd rppd w=1u l=2u
.ends mixer

.subckt gm_stage in_p in_n d_p d_n
xpair_p d_p in_p tail 0 sg13_lv_nmos w=2u
* a comment inside a continued card
+ l=0.13u ng=2
xpair_n d_n in_n tail 0 SG13_LV_NMOS w = 2u l = 0.13u
xtail tail bias gnd 0 sg13_hv_nmos w=4u l=0.45u
xcap bias 0 cap_cmim w=5u l=5u
.ends

.subckt quad lo_p lo_n c_p c_n e_p e_n
xq1 c_p lo_p e_p sub npn13G2 Nx=2
xq2 c_n lo_n e_p sub npn13g2 nx={nx * 1}
xtap sub 0 ptap1
.ends
