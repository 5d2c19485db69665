* RF input shunt coil, centre-tapped, double-pi model with skin-effect ladder and substrate networks
.subckt lrf A B CT SUB

* series branch, both halves together: 0.55 nH differential and Q = 10 at 24 GHz (blk_rf_match)
.param l_series=0.52n
.param r_main=12
.param r_skin=12
.param l_skin=0.1n
.param c_turns=1.5f

* single-pi oxide and substrate values, for a coil about 70 um across on the top metal
.param c_ox1=6f c_ox2=6f
.param r_sub1=1.3k r_sub2=1.3k

* substrate relaxation time, with the resistivity taken as 20 ohm cm
.param rho_si=0.2
.param tau_si={11.7*8.854e-12*rho_si}

* double-pi values from the single-pi ones
.param c_ox11={c_ox1/2} c_ox22={c_ox2/2} c_ox12={c_ox1/2 + c_ox2/2}
.param r_sub11={2*r_sub1} r_sub22={2*r_sub2} r_sub12={(2*r_sub1*2*r_sub2)/(2*r_sub1 + 2*r_sub2)}
.param c_s11={tau_si/r_sub11} c_s22={tau_si/r_sub22} c_s12={tau_si/r_sub12}

* first half, A to the centre tap
l1 A a1 {l_series/2}
rm1 a1 CT {r_main/2}
rf1 a1 f1 {r_skin/2}
lf1 f1 CT {l_skin/2}

* second half, centre tap to B
l2 CT b1 {l_series/2}
rm2 b1 B {r_main/2}
rf2 b1 f2 {r_skin/2}
lf2 f2 B {l_skin/2}

cp A B {c_turns}

* oxide and substrate at both ends and the centre tap
cox11 A s11 {c_ox11}
rsub11 s11 SUB {r_sub11}
csub11 s11 SUB {c_s11}
cox12 CT s12 {c_ox12}
rsub12 s12 SUB {r_sub12}
csub12 s12 SUB {c_s12}
cox22 B s22 {c_ox22}
rsub22 s22 SUB {r_sub22}
csub22 s22 SUB {c_s22}
.ends lrf
