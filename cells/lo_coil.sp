* LO tank coil across the preamp's outputs, double-pi model with skin-effect ladder and substrate networks
.subckt lo_coil A B SUB

* series branch, both halves together: 1.05 nH differential and Q = 9.8 at 22 GHz (.ac of the coil
* alone), the values of lrf scaled by the inductance. It resonates the 115 fF a side at the
* preamp's outputs near 22 GHz.
.param l_series=0.95n
.param r_main=19.3
.param r_skin=19.3
.param l_skin=0.183n
.param c_turns=2.0f

* single-pi oxide and substrate values, those of lrf scaled with the square root of the inductance
.param c_ox1=8.1f c_ox2=8.1f
.param r_sub1=962 r_sub2=962

* substrate relaxation time, with the resistivity taken as 20 ohm cm
.param rho_si=0.2
.param tau_si={11.7*8.854e-12*rho_si}

* double-pi values from the single-pi ones
.param c_ox11={c_ox1/2} c_ox22={c_ox2/2} c_ox12={c_ox1/2 + c_ox2/2}
.param r_sub11={2*r_sub1} r_sub22={2*r_sub2} r_sub12={(2*r_sub1*2*r_sub2)/(2*r_sub1 + 2*r_sub2)}
.param c_s11={tau_si/r_sub11} c_s22={tau_si/r_sub22} c_s12={tau_si/r_sub12}

* first half
l1 A a1 {l_series/2}
rm1 a1 M {r_main/2}
rf1 a1 f1 {r_skin/2}
lf1 f1 M {l_skin/2}

* second half
l2 M b1 {l_series/2}
rm2 b1 B {r_main/2}
rf2 b1 f2 {r_skin/2}
lf2 f2 B {l_skin/2}

cp A B {c_turns}

* oxide and substrate at both ends and the middle
cox11 A s11 {c_ox11}
rsub11 s11 SUB {r_sub11}
csub11 s11 SUB {c_s11}
cox12 M s12 {c_ox12}
rsub12 s12 SUB {r_sub12}
csub12 s12 SUB {c_s12}
cox22 B s22 {c_ox22}
rsub22 s22 SUB {r_sub22}
csub22 s22 SUB {c_s22}
.ends lo_coil
