* Test input, not a model: blk_bias bench over stand-ins, every net held by a source
.include cells.spice

vss vss 0 0
vdd vdd vss 2.5
viref iref vss 1.2
vtail vtail vss 0.8
vbef vb_ef vss 0.9
vinp inp vss 1.98
vinn inn vss 1.98
vifp ifp vss 0.6
vifn ifn vss 1.15

xbias iref vtail vb_ef vdd vss bias

* a tail stand-in outside the bias cell, with more VDS than any device inside it
vtx tx vss 1.5
xt1 tx vtail vss vss sg13_lv_nmos w=20u l=0.5u

xef inp inn ifp ifn vb_ef vdd vss ef_out

.control
set num_threads=1
op
set filetype=ascii
write blk_bias.raw
.endc
.end
