* Test input, not a model: blk_lo_buffer bench over stand-ins; its record is written by the test
.include cells.spice

vsup vdd 0 2.5
vsense vdd vdd_buf 0
xmref vb_lo vb_lo 0 0 sg13_lv_nmos w=5u l=0.5u
xdut lop lon qbp qbn vcm_lo vb_lo vdd_buf 0 lo_buffer
xquad qbp qbn ep en cp cn 0 quad
.end
