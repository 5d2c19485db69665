# Verilog-A model

model/mixer.va (module `asapeak_mixer`) is a behavioural model of the whole mixer with the same
nine pins as the `mixer` subcircuit, so every whole-mixer testbench runs on it unchanged. It is
continuous-time, with no events, and OpenVAF compiles it in well under a second. Its parameters
are fitted at each corner by the `model` bench from simulations of the blocks alone, on the
extracted core. The bench never fits to the conversion gain that it then compares.

## Equations

The signal path is differential. With v_rf = V(RFP, RFN) and v_lo = V(LOP, LON):

| block | equation | parameters |
|---|---|---|
| RF and LO inputs | each pin to its common-mode level through half the differential resistance, with twice the differential capacitance to VSS | rf_r, rf_c, rf_vcm, lo_r, lo_c, lo_vcm |
| pair | i_rf = g1 v_rf - g3 v_rf^3 | g1, g3 |
| LO buffer | v_b = a_lo v_lo at the quad bases | a_lo |
| quad | i_if = i_rf tanh(v_b / V_sw), V_sw = 2 V_T + r_e I_EE | re, iee |
| load, each side | R_L from the collector to the coil tap, L_P from the tap to the supply, C_L from the collector to ground | rl, lp, cl |
| followers, each side | base at if_vcm + a_EF v_c; emitter current I_EF exp(V_BE' / V_T) through r_EE; a sink of I_EF | a_ef, ief, ree, if_vcm |
| supply and reference | a constant current idd; IREF sits at iref_v with its 100 uA | idd, iref_v, iref_i |

The followers carry the model's hard compression. Into the 100 ohm load one follower turns off
when the differential output reaches I_EF x 100 ohm (about 0.35 V), and the exponential gives the
soft knee before it and part of the third-order term at small signals. The pair's g3 stands for
the rest of the path's third order, from the RF pins to the collectors (see "Third-order term"
below). V_T is taken at the simulation temperature.

Left out on purpose: noise, the DC offset and every mismatch effect, LO feedthrough, the
collectors' DC level, and any dependence on the LO level other than through a_lo (the buffer is
fitted at the -6 dBm of the specification).

## Fit

The bench (benches/model/run.tcl) runs five block decks from benches/model with every cell taken
from the run's netlist, so the core is the extracted one. The core is one drawn cell, so the pair
cannot be run without the quad. It is run through the quad held steered, with the collectors held
at their operating levels by voltage sources, and the sources read the collector currents. The
load, pair, switching and path decks wire rf_term across the RF pins as the mixer does, so rf_r
holds the termination.

| run | what it simulates | what it gives |
|---|---|---|
| load | the core with RF at rest and the quad steered, its coils and followers in place; 1 A differential into the collectors, .ac 0.1 to 20 GHz | the operating levels held by the other runs; R_L, L_P and C_L fitted to the impedance from 0.1 to 12 GHz |
| pair | the same, collectors held; .ac at 24 GHz | g1 = the magnitude of the 24 GHz transconductance; rf_r and rf_c from the input admittance |
| path | the core with its coils, followers and 100 ohm as in the load run, the LO buffer at -6 dBm driving the quad, and a 24 GHz tone stepped through -30, -22, -18, -16, -14, -12 and -10 dBm | g3 from the 2 GHz tone at the collectors against the level (see "Third-order term") |
| switching | the LO buffer at -6 dBm driving the quad, the pair giving it its DC emitter current and a -30 dBm 24 GHz current, collectors held | the 22 GHz LO amplitude at the quad bases (a_lo) and at the pins (lo_r, lo_c); the conversion ratio, IF current over steered RF current, which sets V_sw through the fundamental of tanh(x cos t) and so r_e |
| follower | the followers alone, driven at the collector level; .ac at 2 GHz into 100 ohm and into an open output, DC sweep into 100 ohm | a_ef (open), the output resistance and r_EE = r_out - V_T / I_EF, I_EF from the swing limit |

### Third-order term

The path run reads the differential 2 GHz tone at the collectors, ahead of the followers, over the
last IF period of each 1 ns step. The level at the pins is taken as the lowest step's pin
amplitude scaled with the source EMF, so any compression at the input stays with the output.
The collector tone over this amplitude A is fitted to a1 + 3/4 a3 A^2 + 5/8 a5 A^4, the fundamental
of an odd polynomial a1 v + a3 v^3 + a5 v^5, and the fifth-order term takes the top of the sweep.
In the model the collectors see g1 v_rf - g3 v_rf^3 through the switching and the load, both
linear in the RF current, so g3 = -a3 g1 / a1. The followers' own compression is not in the
reading and stays with their fit, so no part of the path is counted twice.

The collectors are read with their load in place because most of the third order comes in with
the collector swing. In trial decks at tt (on commit d46d674, extracted core, outside CI) the pair's
static transfer gave g3 / g1 = 0.87 /V^2, the same stepped tone with the collectors held by
voltage sources gave 0.92 /V^2, and with the load in place 1.93 /V^2. The model bench fits 1.93
(tt), 1.59 (ss_cold), 1.93 (ff_hot) and 1.63 /V^2 (ss_hot) at commit a46380d
(`signoff sim signoff/mixer.toml model --corner C`). In the same trials at tt a cubic alone
followed the collector tone within 0.003 dB from -30 to -10 dBm, and 2 ns steps in place of 1 ns
moved the fitted a3 / a1 by 1%.

The bench then compiles the model into its run folder, loads it with the run's own ngspice
start-up file, and runs two decks on it. The conversion testbench (benches/conversion.sp) gives
the model's gain, and the same testbench on the whole mixer gives the transistors' gain. Their
difference is gain_err_db. A two-tone at 24.000 and 24.010 GHz, with 10 ns of settling and a
100 ns window that holds a whole number of periods of every tone and product, is run at -40 and
-30 dBm a tone. The IM3 slope between the two levels must lie between 2.7 and 3.3 dB per dB,
else the bench fails. iip3_dbm is the lower of the two extrapolations, taken with the smaller IF
tone and the larger product. Every fitted parameter is printed in the bench's log.

Two details of the two-tone matter. The products are read through a measurement filter (four
buffered 10 GHz RC poles on a copy of the IF output), because the sum products near 46 GHz
otherwise leak into the IM3 bins through the Fourier integral's error over the uneven time steps.
In trial runs of the model fitted at tt (commit ed7f4ae, outside CI) the IM3 at -30 dBm a tone
read -92.7 dBm with 1 ps steps and -96.1 dBm with 0.25 ps steps without the filter, and -94.0 dBm
with 1 ps or 0.5 ps steps through it, the filter's 0.7 dB included. And between -30 and -20 dBm a tone the slope is already 3.1 at tt (the
tt table of "Model records"), so the upper level is -30 dBm.

A slip in the gain path that the block runs do not see shows up in gain_err_db. The planted fault
`followers_on_coil_taps` wires the followers to TP and TN in place of CP and CN in the mixer's
top level. The block runs wire the followers themselves and miss it, and the comparison fails
by 16.8 to 18.2 dB at the four corners (the faults check of `signoff run signoff/mixer.toml` at
commit d5828c8).

## Linearity against the transistors

`make twotone-record` runs the twotone bench (benches/twotone.sp, a design bench that no row
reads) on the whole mixer with its extracted core at every corner, and the same deck on the model
that the model bench fitted at that corner in the same run. The tones are 24.000 and 24.050 GHz at
-35 and -25 dBm each, well under the P1dB of -8 to -5 dBm, with the LO at -6 dBm and the IF into
100 ohm. The deck settles for 20 ns and reads the last 20 ns, one period of the 50 MHz grid, through
the same measurement filter as the model bench's two-tone. The post script (benches/post/twotone.tcl)
fails the run when the IM3 slope lies outside 2.7 to 3.3, and the record fails when the model
stands more than 1 dB from the transistors. The table goes to "IIP3 record".

At commit a46380d (`make twotone-record`) the two agree within 0.3 dB at every corner:

| corner | IIP3 transistors, extracted core (dBm) | IIP3 model (dBm) | model less transistors (dB) | IIP3 model, before (dBm) |
|---|---|---|---|---|
| tt | 3.09 | 2.86 | -0.24 | 4.70 |
| ss_cold | 3.00 | 3.08 | +0.08 | 4.39 |
| ff_hot | 3.83 | 3.53 | -0.30 | 5.88 |
| ss_hot | 4.86 | 4.72 | -0.14 | 6.95 |

The last column is the iip3 row (tones 10 MHz apart) with g3 from the pair's static transfer, as
the datasheet gives it at commit d46d674. With g3 from the path the row reads 3.19 (tt), 3.31
(ss_cold), 3.93 (ff_hot) and 4.77 dBm (ss_hot) at commit a46380d (`signoff sim signoff/mixer.toml
model --corner C`), and model_gain stays within 0.1 dB.

Two details of the transistor run matter. With 3 ns of settling the tones still drift over the
window and leak into the IM3 bins, which lie one bin from the tones: at tt the skirt next to the
tones fell from about 1 uV at 3 ns to under 0.1 uV at 9 ns, and the -35 dBm level read an IIP3 of
0.75 dBm (slope 2.6, so the run failed) against 3.18 dBm after 20 ns. The time step sets the
lower level's figure to about 0.3 dB. At tt and -35 dBm a tone, after 20 ns of settling, the
transistors gave 3.21 dBm with 0.25 ps steps, 2.79 dBm with 0.5 ps and 3.18 dBm with 1 ps (trial
copies of the deck on the extracted core, outside the record). The model gave 3.17 dBm with 0.5 ps
steps and 3 ns of settling, and 2.86 dBm in the record. The deck uses 1 ps, where one corner's two
levels take about 4 minutes.

## Use

The fitted card of a corner is left in the bench's run folder as model/model.spice, beside
mixer.osdi and the .spiceinit that loads it. `make model-records` sweeps the fitted model from
-40 to 0 dBm and compares its IF response with the transistors', with the tables in "Model
records".

## Quadrature and image-reject modes

The two other tops are built from the single mixer's model, one `asapeak_mixer` a path, with the
same fitted card. The Q model drops its RF termination and LO input (rf_r and lo_r at 1e12 ohm,
lo_c and idd at zero), so the pins see one termination, two pairs and the shunt coil, which is
the lrf cell itself. Two groups of parameters are added to the single mixer's model, and their
defaults leave it as it was:

| parameter | meaning | single mixer |
|---|---|---|
| lo_phase | lead of the LO at the quad bases at f_lo, degrees | 0 |
| lo_scale | scale of the LO swing at the quad bases | 1 |
| f_lo | LO frequency for the phase | 22 GHz |
| lo_tau | with lo_tau > 0 the LO at the bases is rebuilt from its envelope, three poles of lo_tau | 0 |

With lo_tau = 0 a lead phi is cos(phi) v_lo + sin(phi) dv_lo/dt / w_LO. The modes do not use that
form: at the 2 ps steps of the image testbench the Gear derivative of a 22 GHz wave is 2.5% high,
which alone caps the image rejection near 40 dB. They set lo_tau = 0.1 ns, and the model takes
the LO's complex envelope z = v_lo e^(-j w t) through three poles and drives the quad with
Re(2 z e^(j (w t + phi))). The quadrature is then exact at any step, the 44 GHz ripple is under
1e-4, and the envelope settles to 3e-3 in 1 ns. This form holds only for an LO at f_lo.

The image-reject path adds model/ifpath.va and ideal elements:

| block | model | parameters |
|---|---|---|
| I and Q followers (ef_ppf) | the mixer model's followers with their own fit | a_ef, ief, ree |
| IF polyphase filter (if_ppf) | the cell's three RC stages with ideal R and C; every output takes R from its own phase and C from the next | R and C of each stage |
| IF amplifier (if_amp), `asapeak_ifamp` | each input a MIM cc into rb with cb; the dummy inputs alike; i = 2 I_T tanh(g_m v_b / 2 I_T) into rl with cl a side | cc, rb, cb, dcc, drb, dcb, gm, itail, rl, cl |
| output followers (ef_out), `asapeak_follower` | the mixer model's follower equations about the output level vcm | a_ef, ief, ree (the single mixer's), vcm |

### Fit of the modes

The bench `model_modes` (benches/model/modes.tcl, in signoff/mixer_ir.toml) first runs the model
bench's own fit and checks, so everything above about the single mixer holds for it. It then
runs these block decks on the extracted core:

| run | what it simulates | what it gives |
|---|---|---|
| lo_quadrature (the testbench itself) | the quadrature LO path into two cores' quads beside the single mixer's LO buffer, once alone and once with mixer_ir's IF chain at rest on VB_LO | lo_phase of the Q path, 90 deg plus the phase error; lo_scale of each path, the zero-crossing slope at its quad bases over the single mixer's |
| follower, with ef_ppf | as for ef_out | a_ef, ief, ree of the I and Q followers |
| ifppf | if_ppf driven in each sequence through the followers' output resistance, each output pair into an if_amp input with ef_out on 100 ohm; .ac 1.1 to 4 GHz | R and C of each stage, by Levenberg-Marquardt on both sequence responses, with the load as measured |
| ifamp | if_amp with ef_out on 100 ohm; input and dummy admittance, gain, and the output impedance with 0.5 A into each side, .ac 1.8 to 2.7 GHz | cc, rb, cb and the dummy's from the admittances; rl, cl; gm from the gain; itail from the outputs' DC drop |

Two choices in the fit matter. The LO drivers limit, so the I and Q waves have equal edges but
fundamentals 0.2 dB apart, and a tanh quad fed with the fundamentals turned that into 0.03 dB of
I/Q imbalance where the transistors show 0.003 dB (tt). A limited wave switches the quad as a
sine of the same zero-crossing slope, so lo_scale is the slope ratio. The filter is fitted with an
amplifier input on both output pairs, so the fit takes none of the dummy's difference, which the
model's amplifier carries itself. The rejected sequence is fitted down to 40 dB under the passed
one, because its nulls fall far under anything that the mixer's own quadrature error leaves.

The bench then runs benches/iq_conversion.sp and benches/image_rejection.sp on the models and on
the transistors and prints both sets and their differences. The image testbench's saved record
is started 0.1 ns earlier in both runs, because its post reads a window that begins exactly at
the record's start. gain_err_db is the largest gain difference over the I and Q paths and the two
image-reject edges (row model_gain_modes, within 1 dB); irr_err_db the larger image-rejection
difference (row model_image_rejection, within 3 dB). `make image-records` sweeps the image-reject
model from 23.9 to 24.35 GHz at every corner into "Image rejection records".

### Where it stands

Each corner was run alone with `signoff sim signoff/mixer_ir.toml model_modes --corner C` at
commit 5ef9f5e. Model figures come from the fitted models, transistor figures from the tops with
their extracted cores, on the same testbenches and the configuration's reltol of 1e-3.

| corner | largest gain difference (dB) | IRR 24.0 GHz, model / transistors (dB) | IRR 24.25 GHz, model / transistors (dB) | I/Q phase error, model / transistors (deg) |
|---|---|---|---|---|
| tt | +0.12 | 67.8 / 60.5 | 58.5 / 58.1 | -0.05 / +0.09 |
| ss_cold | +0.13 | 45.2 / 46.1 | 44.6 / 45.8 | -0.72 / -0.45 |
| ff_hot | +0.13 | 45.9 / 49.7 | 46.9 / 50.9 | +0.66 / +0.56 |
| ss_hot | -0.08 | 45.6 / 43.6 | 45.2 / 43.5 | -0.67 / -0.66 |

The gains agree within 0.13 dB in both modes. The image rejection is met at ss_cold and ss_hot,
where a phase error of about 0.7 deg sets it. At ff_hot the model stands 4 dB low. An image run
of the transistors at reltol 1e-4 with 1 ps steps (48.9 and 50.7 dB, the bench's deck and netlist
at commit 43ce537, outside signoff) shows that their figure is not a numerical one. The model
takes -0.54 deg of LO phase error from the LO path with the IF chain on VB_LO, while the
transistors of mixer_ir behave as if it were about 0.4 deg. At tt both mixers reject the image by
58 to 68 dB, which a phase error of 0.1 deg decides, and that lies within the repeatability of the
transistor runs: their I/Q phase error at tt reads +0.25 deg under the reltol of 1e-4 of
signoff/mixer_iq.toml (its iq_conversion bench at commit d46d674) and +0.09 deg under 1e-3. The
failure note "Model image rejection against the transistors" keeps the attempts.

In `signoff run signoff/mixer_ir.toml` at commit ffd3d9f (the image windows start after 1.1 ns
there) the rows read, model less transistors, +0.8, -2.3, -4.2 and +2.7 dB of image rejection
at tt, ss_cold, ff_hot and ss_hot, and at most 0.21 dB of gain. Only ff_hot misses, and it stays
listed in signoff/pending.
