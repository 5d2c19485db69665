# RF input match

The RF pins are terminated by rf_term, a cell of its own beside the drawn core. It holds two
50 ohm rppd from RFP and RFN to a centre tap, VCM_RF, which a 210 fF MIM ties to VSS at RF and the
bias cell's pair replica sets to the pair's gate level. The cell carries 5 fF a pin of estimated
feed wiring, since it is not drawn. Each top uses one rf_term however many cores it feeds, so the
termination left the core, whose RF pins now lead straight to the pair's gates.

The input is then the 100 ohm termination in parallel with the pair's gate capacitance, about
41 fF differential at 24 GHz (from the input impedance that the s11 bench prints, 71 - j43 ohm at
tt). That alone gives an S11 near -10.7 dB, and a second pair on the same pins would take it to
about -6 dB.

## Single mixer

The bench s11 drives the whole mixer from a floating 100 ohm source with the quad steered by a
DC offset through the LO source resistors, as the ifbw bench does, and the IF port into 100 ohm.
With a 1 V source EMF behind the reference impedance, the reflection is 2 V_in - 1, so the bench
needs no post script. It prints S11 at 24.0 and 24.25 GHz, and the row s11 (at most -10 dB) takes
the worse of the two.

| corner | S11 at 24.0 GHz | S11 at 24.25 GHz | Z_in at 24.0 GHz |
|---|---|---|---|
| tt | -10.73 dB | -10.65 dB | 71.2 - j42.5 ohm |
| ss_cold | -10.27 dB | -10.19 dB | 72.2 - j47.1 ohm |
| ff_hot | -11.11 dB | -11.03 dB | 69.5 - j37.5 ohm |
| ss_hot | -10.97 dB | -10.89 dB | 68.6 - j37.4 ohm |

Figures from `signoff sim signoff/mixer.toml s11 --corner C` at commit 368e438, extracted core.
The row holds at every corner, so the single mixer gets no shunt coil. Its margin is thin where the
poly is high-resistance and the die is cold. At the corner crossings (`signoff sim
crossings/crossings.toml s11 --corner C --at temp=-20,85 --at vdd=2.375,2.625`, same commit) the
worst is -10.17 dB at ff_rc_high, -20 C and 2.375 V, and every crossing with wcs poly at -20 C
lies between -10.17 and -10.36 dB. A larger pair or more feed wiring will push it over, and the
remedy is then a shunt coil like lrf, sized for one pair.

## Two cores on one input

The quadrature mixer feeds two cores from one rf_term. lrf, a centre-tapped shunt coil across
RFP/RFN with its tap on VCM_RF, resonates the two pairs near 24.1 GHz. Like lpeak it is a lumped
double-pi model with a skin-effect ladder and substrate networks, off the core and never drawn.
Its tap carries no DC, so the coil does not move the gate level.

| figure at 24 GHz (centre tap to ground) | value |
|---|---|
| differential inductance | 0.555 nH |
| Q | 10.1 |
| parallel loss resistance | 852 ohm |

The design bench blk_rf_match wires rf_term, lrf, two cores (each quad steered through its own
lo_buffer, load tops on VDD) and one bias cell, and prints S11 at both band edges, the input
impedance at 24.1 GHz and the coil's figures. l_series is the value that puts the input's
reactance near zero at 24.1 GHz at tt. The coil's loss in parallel with the termination leaves the
input near 84 ohm, which sets the match.

| corner | S11 at 24.0 GHz | S11 at 24.25 GHz | Z_in at 24.1 GHz |
|---|---|---|---|
| tt | -21.40 dB | -21.27 dB | 84.3 - j1.7 ohm |
| ss_cold | -23.93 dB | -23.32 dB | 88.4 - j4.2 ohm |
| ff_hot | -18.78 dB | -18.82 dB | 79.4 + j0.4 ohm |
| ss_hot | -18.29 dB | -18.27 dB | 78.3 - j0.6 ohm |

Figures from `signoff sim signoff/mixer.toml blk_rf_match --corner C` at commit 368e438, extracted
cores. The worst corners are those with low-resistance poly, where the termination and the coil's
loss together fall furthest below 100 ohm. The bench holds no estimate of the feeds from rf_term to
the two cores, which mixer_iq adds as 10 fF a pin. They have ample room: a 40 fF capacitor added
across the pins of the tt run (its deck from build/, run again by hand and not kept) detunes the
match to -10.6 dB at 24.25 GHz, and 30 fF gives -12.5 dB. In mixer_iq itself, with the feeds and
both LO drivers, s11_iq is -19.3 dB at worst (ss_hot) and -22.6 dB at tt (`signoff run
signoff/mixer_iq.toml` in `make check` at commit 6652f95, extracted cores).
