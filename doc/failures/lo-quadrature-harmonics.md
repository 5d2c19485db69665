# LO phase error from the preamp's harmonics

**Seen:** the first two-stage cut of the quadrature LO path (lo_ef with Nx=2 followers and five
sink units a side, lo_ppf at 150 ohm, lo_drv with an Nx=1 gain stage of four units and 150 ohm
loads) put the Q quad bases 92.5 deg after the I bases at tt, a phase error of +2.5 deg against
the +-2 deg of the phase row. The run was `signoff sim signoff/mixer_iq.toml lo_quadrature
--corner tt` on the cells of that cut, which were never committed (schematic LO path, extracted
cores). The polyphase filter itself was exact: its I and Q outputs stood 90.04 deg apart.

**Cause:** the preamp switches, so its outputs carry a third harmonic of 7.4% and a common-mode
second harmonic of a quarter of the fundamental. The first filter stage is an RC-CR pair, so at
its outputs the third harmonic stands at 10.8% on I and 6.1% on Q with opposite phases, and the
common mode differs in the same way. A limiting stage moves its zero crossings with the
harmonics at its input, so the drivers turned those differences into phase. We checked this on
the run deck with the followers replaced by ideal sources, where a clean sine at the filter input
gave +0.10 deg, 8.6% of third harmonic gave -0.85 to +1.08 deg depending on its phase, and a
common-mode second harmonic of 13 mV gave +0.52 to +1.10 deg. Replaying the followers' own
waveforms gave +1.9 deg.

**Fix:** two MIMs from the preamp's outputs to VDD, inside lo_ef, put a pole on both modes
against R_LO. The swing at the filter input falls by about 4 dB, which the gain stage of lo_drv
(four Nx=1 units, 2.9 mA, 300 ohm) makes up. A bypass capacitor on the gain stage's common load
point and ideal tail sources in the drivers were also tried on the run deck, and each took off
less than 0.7 deg, so neither was kept. The filter was sized in two steps, each a commit run with
`signoff sim signoff/mixer_iq.toml lo_quadrature --corner tt,ss_cold,ff_hot,ss_hot` (schematic
LO path, extracted cores), nominal with `--samples 0` and under mismatch with `--samples 30 -j 2`.

| commit | filter | tt | ss_cold | ff_hot | ss_hot | ff_hot, mean -+ 3 sigma of 30 samples |
|---|---|---|---|---|---|---|
| 92d500a | 45 fF | +0.50 | -0.51 | +1.04 | -0.21 | -1.25 to +3.19 |
| c62ae19 | 55 fF | +0.15 | -0.79 | +0.73 | -0.35 | -1.55 to +2.87 |

The phase errors are in degrees. With 45 fF the mismatch row missed at ff_hot, where the
nominal error is largest. With 55 fF it holds there, and ss_cold, now the other edge, gives
-2.93 to +1.08 deg. The larger filter costs about 2% of swing ratio at every corner.

## Common mode at the tank's swing

**Seen:** with lo_coil across the preamp's outputs (attempt 8 of the failure note "LO drivers
short of the single mixer's swing at the slow corners") the phase error at ss_hot went from
-0.35 to +1.36 deg, and to +1.65 and +1.98 deg in attempts 9 and 10, where the followers ran on
fewer sinks. Their outputs carried a common-mode second harmonic of 24 to 34 mV, against 4 mV
before the coil. These are design runs on the run deck of `signoff sim signoff/mixer_iq.toml
lo_quadrature --corner ss_hot` with the cells edited as stated there.

**Cause:** a VB_LO sink unit puts 23 fF on the follower's output. At the tank's swing, 0.13 V a
side, three units and the filter draw more than the followers' 1.4 mA on the falling edges, so
the followers cut off. Driven from an ideal differential source they still made 24 mV of common
mode at 44 GHz, and 10 mV with ideal current sinks in place of the units. The filter passes the
common mode unequally to I and Q. In the drivers it moves the gain stage's emitters, the sinks'
drain capacitance turns that into tail current at 44 GHz, and the product with the LO shifts the
phase. On a reduced design deck (the filter and two drivers into 100 fF in place of the quads,
from ideal sources through 20 ohm, ss_hot) 27 mV of common mode at 44 GHz gave -2.1 to +1.9 deg
depending on its phase, and 4% of third harmonic less than 0.25 deg.

**Fix:** 316 ohm between each follower and its sinks hides their capacitance at 22 GHz, the
filter at 216 ohm needs less current for the same swing, and resistors between the gain stage's
emitters and its sinks took the drivers' response to the same 27 mV from about +-2 to +-0.8 deg
on the reduced deck. The followers' outputs still carry 20 mV of common mode at ss_hot, and the
nominal phase error stays within -0.65 to +0.78 deg at the four corners (failure note "LO drivers
short of the single mixer's swing at the slow corners", section Within the power budget).
