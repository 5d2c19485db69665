# IF amplifier coupling: settling against loss

**Seen:** `signoff sim signoff/mixer_ir.toml blk_if_path --corner C` at commit 5079ec3
(schematic). A 20 mV differential step on the I input, which reaches the filter outputs as
17 to 19 mV, leaves 8.0% (tt), 12.0% (ss_cold), 4.8% (ff_hot) and 8.1% (ss_hot) of itself on
the output 1.5 ns later, referred to the filter outputs (step_residual_pct). The aim was well
under 1%, with the coupling costing under 0.2 dB at 2 GHz.

**Cause:** two things, neither of which the coupling can fix alone.

- The filter itself settles slowly from a step on one input. Each stage loads the one before
  it, which gives the network a mode near 0.45 ns, far slower than its 60 to 95 ps poles.
  In plain ngspice decks of ideal R and C with no load (not kept in the project), 200/300/400 ohm stages leave 3.3% of the step 1.5 ns later
  and 200/2k/20k ohm stages 0.006%.
- A first-order high-pass that costs 0.2 dB at 2 GHz has its corner at 0.43 GHz, a 0.37 ns
  time constant, so it leaves 1.7% after 1.5 ns on its own. The base resistor also loads the
  filter: with 240 fF and 1 kohm the coupling cost about 2 dB against a high-impedance input.

Sweeps of the same ideal networks (R_B from 0.5 to 3 kohm, C_C from 0.1 to 0.5 pF, 25 to 35 fF at the
base) kept the residual between 5 and 16% and the loss from the I input to the bases between
2.6 and 6.2 dB. Less loss always came with more residual.

**Attempts** (same bench at tt, schematic):

| filter stages | C_C, R_B | residual | I input to filter outputs | state |
|---|---|---|---|---|
| 200/300/400 ohm | 240 fF, 1 kohm | not referred (38% of the output peak) | -3.3 dB | commit 1c3114e |
| 200/300/400 ohm | 150 fF, 1.5 kohm | 8.5% | -2.7 dB | uncommitted step between the two |
| 200/400/800 ohm | 150 fF, 1.5 kohm | 8.0% | -2.0 dB | commit 5079ec3 |

**Status:** open. The cell keeps the last row, which loses the least. A residual of 8% of a
20 mV step is about 1.5 mV at the filter outputs, about 2 mV at the IF output, against a
wanted IF of tens of mV at RF -30 dBm, so the conversion benches should see little of it. A
filter whose stages load each other less (higher impedance ratio) settles faster but needs a
higher-impedance coupling, which is slower. The whole-mixer benches will show whether the
1.5 ns start is enough.
