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

**Fix:** two 45 fF MIMs from the preamp's outputs to VDD, inside lo_ef, put a pole near 20 GHz on
both modes against R_LO. The swing at the filter input falls by 3.6 dB, which the gain stage of
lo_drv (Nx=2, six units, 300 ohm) makes up. With the committed cells the phase error is +0.15
deg at tt, -0.84 deg at ss_cold, +0.77 deg at ff_hot and -0.37 deg at ss_hot (`signoff sim
signoff/mixer_iq.toml lo_quadrature --corner tt,ss_cold,ff_hot,ss_hot --samples 0 -j 2` at
commit fc82fa2, schematic LO path, extracted cores). A bypass capacitor on the gain stage's common
load point and ideal tail sources in the drivers were also tried, and each took off less than
0.7 deg, so neither was kept.
