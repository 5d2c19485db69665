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

The followers carry the model's compression. Into the 100 ohm load one follower turns off when the
differential output reaches I_EF x 100 ohm (about 0.35 V), and the exponential gives the soft
knee before it and the third-order term at small signals. The pair's g3 adds the rest. V_T is
taken at the simulation temperature.

Left out on purpose: noise, the DC offset and every mismatch effect, LO feedthrough, the
collectors' DC level, and any dependence on the LO level other than through a_lo (the buffer is
fitted at the -6 dBm of the specification).

## Fit

The bench (benches/model/run.tcl) runs four block decks from benches/model with every cell taken
from the run's netlist, so the core is the extracted one. The core is one drawn cell, so the pair
cannot be run without the quad. It is run through the quad held steered, with the collectors held
at their operating levels by voltage sources, and the sources read the collector currents. The
load, pair and switching decks wire rf_term across the RF pins as the mixer does, so rf_r holds
the termination.

| run | what it simulates | what it gives |
|---|---|---|
| load | the core with RF at rest and the quad steered, its coils and followers in place; 1 A differential into the collectors, .ac 0.1 to 20 GHz | the operating levels held by the other runs; R_L, L_P and C_L fitted to the impedance from 0.1 to 12 GHz |
| pair | the same, collectors held; .ac at 24 GHz and a DC sweep of the RF source | g1 = the magnitude of the 24 GHz transconductance; g3 from a cubic fit of the static transfer over 0.15 V at the pins, scaled by g1 over its DC value; rf_r and rf_c from the input admittance |
| switching | the LO buffer at -6 dBm driving the quad, the pair giving it its DC emitter current and a -30 dBm 24 GHz current, collectors held | the 22 GHz LO amplitude at the quad bases (a_lo) and at the pins (lo_r, lo_c); the conversion ratio, IF current over steered RF current, which sets V_sw through the fundamental of tanh(x cos t) and so r_e |
| follower | the followers alone, driven at the collector level; .ac at 2 GHz into 100 ohm and into an open output, DC sweep into 100 ohm | a_ef (open), the output resistance and r_EE = r_out - V_T / I_EF, I_EF from the swing limit |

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

## Use

The fitted card of a corner is left in the bench's run folder as model/model.spice, beside
mixer.osdi and the .spiceinit that loads it. `make model-records` sweeps the fitted model from
-40 to 0 dBm and compares its IF response with the transistors', with the tables in "Model
records".
