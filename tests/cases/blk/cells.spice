* Test input, not a model: kit devices as resistor stand-ins, and cut-down cells of the block benches
.subckt sg13_lv_nmos d g s b w=1u l=0.13u
r1 d s 1e12
r2 g s 1e12
r3 b s 1e12
.ends
.subckt sg13_lv_pmos d g s b w=1u l=0.13u
r1 d s 1e12
r2 g s 1e12
r3 b s 1e12
.ends
.subckt sg13_hv_nmos d g s b w=1u l=0.45u
r1 d s 1e12
r2 g s 1e12
r3 b s 1e12
.ends
.subckt npn13G2 c b e bn Nx=1
r1 c e 1e12
r2 b e 1e12
r3 bn e 1e12
.ends

* inner nets are held by sources, so every device voltage is known
.subckt bias iref vtail vb_ef vdd vss
xm2a vtail iref xa vss sg13_lv_nmos w=2.4u l=0.5u
xm1a xa vtail vss vss sg13_lv_nmos w=4.4u l=0.5u
xpbp vbp vbp vdd vdd sg13_lv_pmos w=4u l=0.3u
xhcl nd vbp vss vss sg13_hv_nmos w=20u l=0.5u
xqef vb_ef vb_ef eef vss npn13G2 Nx=1
vxa xa vss 0.2
vvbp vbp vss 1.6
vnd nd vss 0.4
veef eef vss -0.6
.ends

.subckt ef_out inp inn ifp ifn vb_ef vdd vss
xqfp cf inp ifp vss npn13G2 Nx=8
xqfn cf inn ifn vss npn13G2 Nx=8
xqsp ifp vb_ef esp vss npn13G2 Nx=10
xqsn ifn vb_ef esn vss npn13G2 Nx=10
vcf cf vss 2.35
vesp esp vss 0.2
vesn esn vss 0.25
.ends

.subckt lo_buffer lop lon qbp qbn vcm_lo vb_lo vdd vss
xq1 qbn lop tail vss npn13G2 Nx=2
xq2 qbp lon tail vss npn13G2 Nx=2
xmt1 tail vb_lo vss vss sg13_lv_nmos w=20u l=0.5u
xmt2 tail vb_lo vss vss sg13_lv_nmos w=20u l=0.5u
.ends

.subckt quad qbp qbn ep en cp cn vss
xq1a cp qbp ep vss npn13G2 Nx=1
xq1b cp qbp ep vss npn13G2 Nx=1
xq2a cn qbn ep vss npn13G2 Nx=1
xq2b cn qbn ep vss npn13G2 Nx=1
xq3a cp qbn en vss npn13G2 Nx=1
xq3b cp qbn en vss npn13G2 Nx=1
xq4a cn qbp en vss npn13G2 Nx=1
xq4b cn qbp en vss npn13G2 Nx=1
.ends
