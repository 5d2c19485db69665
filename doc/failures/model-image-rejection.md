# Model image rejection against the transistors

**Seen:** the row model_image_rejection (model less transistors, image rejection of mixer_ir at
24.0 and 24.25 GHz, within 3 dB) of `signoff sim signoff/mixer_ir.toml model_modes --corner C`
misses at tt and ff_hot. Model figures come from the fitted models, transistor figures from
mixer_ir with its extracted cores, on benches/image_rejection.sp. The gain rows hold within
0.13 dB at every corner throughout.

**Attempts:**

| attempt | change | tt, 24.0 / 24.25 GHz (dB) | ff_hot (dB) | ss_cold (dB) | ss_hot (dB) |
|---|---|---|---|---|---|
| 1 | LO lead as cos(phi) v + sin(phi) dv/dt / w_LO; swings scaled by their fundamentals | -4.0 / -3.1 | | | |
| 2 | LO rebuilt from its envelope (lo_tau); swings still by fundamentals | -4.7 / +1.0 | | | |
| 3 | swings scaled by the zero-crossing slopes | +12.3 / +3.2 | fit failed | -1.6 / -2.0 | +1.1 / +1.0 |
| 4 | filter fitted from 1.1 to 4 GHz | +12.1 / +3.3 | -5.5 / -5.9 | | |
| 5 | mixer_ir's LO error fitted with its IF chain on VB_LO | +7.3 / +0.4 | -3.8 / -4.0 | -0.9 / -1.2 | +2.0 / +1.7 |
| 6 | the single mixer's fit with the third-order term from the path (merged) | +7.4 / +0.4 | -3.8 / -4.0 | -0.9 / -1.2 | +2.0 / +1.7 |

Attempt 1 ran on the ifpath cells before the NMOS follower sinks, outside signoff with the
run's netlist, at reltol 1e-4. Attempt 2 is a rerun of the tt model of attempt 3 with the
fundamental scales (outside signoff). Attempts 3 to 6 are `signoff sim` runs at commits
d6e30d4, 43ce537, d1cae4a and 5ef9f5e.

**Cause:** three, in turn.
- The derivative. At the 2 ps steps of the image testbench the Gear derivative of the 22 GHz
  LO is about 2.5% high, so the model's Q path got a swing and phase error of its own, and a
  perfectly balanced model read 43 dB at tt. With 1 ps steps the model read 54.4 and 56.8 dB and
  the transistors 57.4 and 54.9 dB (outside signoff, attempt 1's cells). The envelope form is
  exact at any step.
- The LO swing. The drivers limit, so their fundamentals differ by 0.2 dB where their edges agree
  within 0.04 dB (tt). The tanh quad turned the fundamentals' difference into 0.03 dB of I/Q
  imbalance against the transistors' 0.003 dB. Scaling by the zero-crossing slope gives 0.001 dB.
- The LO phase. At ff_hot the LO path alone gives a phase error of -0.66 deg and the quadrature
  mixer shows +0.56 deg at its IF, while the image-reject mixer's rejection (49.7 and 50.9 dB)
  corresponds to about 0.4 deg. A transistor image run at reltol 1e-4 and 1 ps steps gave 48.9 and
  50.7 dB, so that figure is not numerical. The IF chain's sinks and tails on VB_LO move the LO
  path's phase error to -0.54 deg (attempt 5), and the rest is not found yet.

At tt the rejection of both is 58 to 68 dB, which a phase error of 0.1 deg decides. The
transistors' I/Q phase error at tt reads +0.25 deg in signoff/mixer_iq.toml (reltol 1e-4) and
+0.09 deg in signoff/mixer_ir.toml (reltol 1e-3), so there the row compares figures that the
transistor runs themselves do not repeat to 3 dB.

**Fix:** not yet. The next step is an LO fit on the LO path as it sits in mixer_ir, with the cores'
RF pins on rf_term and lrf and the IF chain driven, and a transistor image run at tt with the
steps and tolerance that repeat its figure.
