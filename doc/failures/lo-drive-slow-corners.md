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
the phase row (ss_cold 0.877, tt 0.955). The rows stay open until the power budget of mixer_iq
is settled.
