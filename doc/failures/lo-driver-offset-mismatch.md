# LO phase error of the drivers under mismatch

**Seen:** the first 30-sample mismatch run of the quadrature LO path held the phase error to
-11.4 to +8.9 deg at tt, -18.6 to +13.1 deg at ss_cold, -7.2 to +6.8 deg at ff_hot and -10.5 to
+8.2 deg at ss_hot (mean less and plus three sigma, `signoff sim signoff/mixer_iq.toml
lo_quadrature --corner tt,ss_cold,ff_hot,ss_hot --samples 30 -j 2` at commit 1b2cfda, schematic
LO path, extracted cores), against +-3 deg. The nominal error at the same commit stayed within
-0.84 to +0.77 deg. The worst samples all lost I swing as well (0.21 against 0.34 V at tt, an I/Q
ratio of -3.7 dB).

**Cause:** the gain stage of lo_drv had one tail node, so its own offset reached the DC-coupled
output pair times its DC gain. In the worst tt sample its collectors stood 62 mV apart at the
operating point, and when the LO started, the drivers' coupling capacitors took a further step
that settles with their 1 ns time constant. The output pair then sat up to 0.3 V off balance
during the windows, switched unevenly and delayed the I phase. We split the phase error by
repeating five tt samples with the kit's mismatch left on one group of devices only (ngspice on
the sample decks of that run with mm_ok=0 on every other device): the drivers' gain pair gave a
sigma of 0.93 deg, their output pair 1.46 deg, the quads 0.36 deg, the preamp 0.41 deg, the
filter 0.16 deg, the drivers' passives and tails 0.09 deg and the followers 0.01 deg.

**Fix:** two attempts, each a commit measured at tt with `signoff sim signoff/mixer_iq.toml
lo_quadrature --corner tt --samples 30 -j 2` (schematic LO path, extracted cores).

| # | commit | change | phase error, mean -+ 3 sigma (deg) | sigma (deg) |
|---|---|---|---|---|
| 1 | f7c702e | every driver HBT split into Nx=1 units, one mismatch draw each | -18.9 to +14.9 | 5.63 |
| 2 | 92d500a | gain stage with split tails and a 400 ohm resistor between them, bypassed by 1 pF | -1.72 to +2.52 | 0.71 |

Attempt 1 averages the kit's 10% area draw, but it left the offset mechanism in place, and the
worst sample still moved 24 deg. Attempt 2 takes the gain stage's DC gain down to about 1.2 while
the MIM keeps its 22 GHz gain, so neither its own offset nor the coupling step unbalances the
output pair. Both are kept.
