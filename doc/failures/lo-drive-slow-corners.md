# LO drivers short of the single mixer's swing at the slow corners

**Seen:** at ss_hot each quad of the quadrature path gets 0.220 V of differential LO swing
against the single mixer's 0.288 V, a ratio of 0.764 against the row's 0.95, and the I swing
moves 1.10 dB from LO -9 to -3 dBm against 1 dB. At ss_cold the ratio is 0.898. tt (0.974) and
ff_hot (1.042) meet the ratio, and every other corner keeps the swing within 0.32 dB
(`signoff sim signoff/mixer_iq.toml lo_quadrature --corner tt,ss_cold,ff_hot,ss_hot --samples 0
-j 2` at commit 92d500a, schematic LO path, extracted cores).

**Cause:** the drivers' gain stage drives the output pair's input, about 70 fF a side once its
Miller part is counted, so at 22 GHz its gain is set by that capacitance and its transconductance
rather than by its 300 ohm loads. Hot and with the slow HBT, the transconductance falls and the
output pair's diffusion capacitance grows. In a design run of attempt 5's cells with the inner
nodes saved, the stage gives 2.3 at ss_hot (0.054 to 0.125 V) where it gives 3.2 at tt, and the
preamp and followers deliver 1.6 dB less. The output pair needs about
0.2 V to switch as hard as the single mixer's LO buffer, which is driven from 25 ohm.

**Attempts:** at ss_hot, each on the run deck of `signoff sim signoff/mixer_iq.toml lo_quadrature
--corner ss_hot` with the cells edited as stated (ngspice, schematic LO path, extracted cores),
except the two commits, which come from the command above.

| # | source | change | ratio | change -9 to -3 dBm (dB) |
|---|---|---|---|---|
| 1 | edited cells | gain stage Nx=2, six units, 250 ohm; 60 fF preamp filter; bases on VCM_LO | 0.720 | 1.45 |
| 2 | edited cells | as 1, bases on the gain stage's own collector midpoint | 0.702 | 1.43 |
| 3 | edited cells | as 2, output pair Nx=2 | 0.731 | 1.47 |
| 4 | edited cells | as 2, gain pair Nx=4 | 0.700 | 1.41 |
| 5 | commit fc82fa2 | as 2, 45 fF preamp filter and 300 ohm loads | 0.773 | 1.15 |
| 6 | commit 92d500a | as 5, devices in Nx=1 units and the gain stage degenerated at DC | 0.764 | 1.10 |
| 7 | commit c62ae19 | as 6, 55 fF preamp filter for the phase spread under mismatch | 0.731 | 1.26 |

What is left is current. By hand, making up the 4 dB of drive that the output pair lacks at
ss_hot needs the gain stage's transconductance about 1.6 times higher, some 2 mA more in each
driver, while the LO path (preamp, followers and two drivers, 38 tail units of 0.48 mA) already
draws 18.2 mA against the 13 mA of the mode's power estimate. Attempt 7 gave back some swing for
the phase row (ss_cold 0.877, tt 0.955).

## Within the power budget

mixer_iq drew 127.2 mW at tt with those 38 units (iq_conversion in `signoff run
signoff/mixer_iq.toml` on main just before commit 611883c), and a unit adds about 1.4 mW there
(0.55 mA in design runs), so 120 mW leaves room for about 32. The preamp and the two output stages
keep their 18. We weighed the levers on small-signal runs of the LO path first (.ac at 22 GHz on
the cells of the lo_quadrature run deck at ss_hot, nominal and 20 mismatch seeds, design decks
that are not committed):

- A coil on the gain stage's collectors, resonating the output pair's input, gave a gain of 2.8 at
  0.96 mA where the resistive stage gives 2.2 at 2.9 mA. It also turned the kit's 10% area draw on
  the output pair's junction capacitance into I/Q phase, since a tank of loaded Q near 3 shifts
  its phase by Q times the capacitance error. The spread at the quads grew from 0.5 to 4.6 deg
  sigma, and it was still 1.3 deg with the output pair's draws switched off. Tuning out part of
  the capacitance gave 1.2 and 1.5 times the gain for 0.9 and 1.5 deg sigma. A gain after the
  split into I and Q therefore has to come from resistive loads.
- A coil across the preamp's outputs acts before the split, so its phase error is common to both
  paths. It resonates the 115 fF a side there (the 55 fF filter MIMs, the preamp's collectors, the
  followers and wiring) and raises the preamp's output from 0.23 to 0.41 V at ss_hot, in large
  signal too, because the preamp already switches.
- The filter's impedance and the followers' current trade against each other: at 1.5 times the
  impedance the followers drive 0.7 times the current for the same swing.
- Two output-pair units a side instead of four take the gain stage's load from 50 to 36 fF.

At the tank's swing the followers cut off on their own sinks' drain capacitance and make a common-
mode second harmonic of about 25 mV, which moved the phase error by up to 2 deg (failure note "LO
phase error from the preamp's harmonics", section Common mode at the tank's swing). The cuts below
deal with that too. Each ran on the run deck of `signoff sim signoff/mixer_iq.toml lo_quadrature
--corner ss_hot` with the cells edited as stated, except the commits, which are from that command
(ngspice, schematic LO path, extracted cores). Units are VB_LO tail units in the LO path.

| # | source | change | units | ratio | change -9 to -3 dBm (dB) | phase error (deg) |
|---|---|---|---|---|---|---|
| 8 | edited cells | lo_coil across the preamp's outputs, the cells of d8ab854 otherwise | 38 | 0.963 | 0.49 | +1.36 |
| 9 | edited cells | as 8, filter at 216 ohm, followers on two sinks a side, gain stage at 0.96 mA a side with 760 ohm loads, output pair of two units a side | 30 | 0.862 | 0.78 | +1.65 |
| 10 | edited cells | as 9, filter at 281 ohm, followers on three sinks a side, gain stage at 0.72 mA a side with 1.03 kohm loads | 30 | 0.900 | 0.83 | +1.98 |
| 11 | edited cells | as 10, filter at 216 ohm, 316 ohm between followers and sinks, 1.13 kohm loads, 1 kohm resistors as the gain stage's tails | 24 and the tail resistors | 0.963 | 0.74 | +0.69 |
| 12 | commit 7a310a5 | as 11, the gain stage's tails on one and a half VB_LO units a side behind 490 ohm | 30 | 0.94986 | 0.78 | +0.85 |
| 13 | commit 8b12060 | as 12, one and three quarter units a side behind 407 ohm, 967 ohm loads | 31 | 0.991 | 0.72 | +0.73 |

Attempts 9 and 10 starved the followers, which set the swing and the phase error. Attempt 11 met
the ratio and the limiting, with 30-sample phase errors of -2.47 to +0.81 deg at ff_hot and -0.32
to +2.19 deg at ss_cold (mean -+ 3 sigma, the run deck with the kit's mismatch models and seeds 1
to 30), but with resistor tails the gain stage's current follows VDD less VBE. Its collectors then
set the output stage's tail voltage, so D_LO moved 22 to 28 mV away from the single mixer's at
ss_cold and ff_hot, and it was dropped. Attempt 12 missed the ratio by 0.0001.

**Fix:** attempt 13 is kept; commit 7ca5d5d changes only its comments. The figures below are from
`signoff sim signoff/mixer_iq.toml lo_quadrature --corner C --samples 0` (nominal) and `--samples
30 -j 2` (mismatch), and `signoff sim signoff/mixer_iq.toml iq_conversion --corner
tt,ss_cold,ff_hot,ss_hot -j 2` at commit 7ca5d5d (schematic LO path, extracted cores).

| row | limit | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|---|
| lo_swing_ratio | >= 0.95 | 1.130 | 1.076 | 1.185 | 0.991 |
| lo_limiting | within +-1 dB | 0.27 | 0.24 | 0.33 | 0.72 |
| lo_phase | within +-2 deg | +0.08 | +0.78 | -0.65 | +0.73 |
| lo_phase_mismatch, mean -+ 3 sigma of 30 samples | within +-3 deg | -1.34 to +1.75 | -0.47 to +2.25 | -2.25 to +1.26 | -0.72 to +2.44 |
| conv_gain_i, conv_gain_q | >= 1.5 dB | 7.05, 7.04 | 7.34, 7.35 | 6.25, 6.23 | 3.12, 3.19 |

The LO path now draws 31 tail units, and mixer_iq 117.2 mW at tt (46.9 mA), against 127.2 mW. The
swing ratio is lowest at ss_hot, where the I quad gets 0.209 V against the single mixer's 0.211 V,
and the conversion gain there is 3.12 dB (I) and 3.19 dB (Q) against 1.88 dB before.

The weak LO of the earlier drivers also raised the quadrature mixer's offset, because the IF
offset is the quads' VBE mismatch over the LO slope at the crossing. dc_offset_i reached -41.6 mV
at ss_hot (mean less three sigma of 30 samples, `signoff run signoff/mixer_iq.toml` in CI at
commit d8ab854) against 40 mV. With the kept drivers it is -32.1 mV there (`make check` at commit
6652f95), and every corner holds for both outputs.
