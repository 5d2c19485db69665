# IF offset at the slow corners

**Seen:** once the dc_offset row was held at every corner, the 30-sample mean plus three sigma of
the extracted core went over 40 mV at both slow corners. `signoff sim signoff/mixer.toml offset
--corner C --samples 30 -j 2` at commit 8929b7c gave 43.3 mV at ss_cold (sigma 13.8 mV) and
43.7 mV at ss_hot (sigma 14.0 mV), against 29.5 mV at ff_hot (sigma 9.4 mV). At tt the same
circuit gave 33.5 mV in `signoff run signoff/mixer.toml` at commit d0ab984.

## Where the spread comes from

We split the offset by device group on the 30 samples of each slow corner. Each sample's deck from
the runs above was copied under build/, and in the copy every kit device outside one group got
`mm_ok=0`. The copy also read a copy of the kit's model files in which `mm_ok=0` still draws its
random number (the third argument of agauss set to 1e30 instead of 0), so every sample keeps the
draws of the full run and the groups of a sample add up. The sum of the group offsets of each
sample has a sigma of 13.91 mV at ss_hot against 13.99 mV for the full run, so the split is
linear. All figures are from the extracted core with the other blocks from their schematics.

| group | devices | sigma at ss_hot (mV) | sigma at ss_cold (mV) |
|---|---|---|---|
| all | | 13.99 | 13.81 |
| quad | 8 npn13G2 | 13.66 | 13.62 |
| followers | 4 npn13G2 Nx=4 | 3.43 | 2.94 |
| follower sinks | 2 npn13G2 Nx=10 and their rppd | 1.07 | 0.64 |
| bleed | 8 PMOS units (32 extracted fingers) | 0.74 | 1.07 |
| R_L | 8 rppd segments | 0.73 | 1.00 |
| LO buffer | pair, tail, R_LO, R_CM, termination | 0.01 | not run |
| pair, tail, RF termination, bias | | under 0.01 each | not run |

The quad carries 95% of the variance at ss_hot and 97% at ss_cold. The pair's imbalance is
chopped to the LO frequency, and an LO buffer or bias error reaches both switching pairs alike,
so neither shows at the IF.

**Cause:** the kit draws one 10% emitter-area mismatch per npn13G2 instance, whatever its Nx. At
the LO zero crossing each of the eight units carries 1 mA, and the draw moves its threshold twice
in the same direction: by V_T ln 1.1 in VBE and by 10% of its I RE drop. RE is 28.5 ohm for an
Nx=1 device, 1.27 times that with wcs HBTs, so the second part (2.9 to 3.6 mV) is as large as the
first (2.1 to 3.0 mV). The split of the tail current then scales with R_L over the LO swing at
the quad bases. The block benches (`signoff sim signoff/mixer.toml blk_lo_buffer blk_ifnode
--corner C` at commit 8929b7c) show why the slow corners are worst:

| corner | LO swing, differential peak (V) | R_L with the bleed (ohm) | offset sigma (mV) | sigma over R_L (uV/ohm) |
|---|---|---|---|---|
| tt | 0.389 | 216 | 10.7 | 50 |
| ss_cold | 0.375 | 238 | 13.8 | 58 |
| ff_hot | 0.395 | 195 | 9.4 | 48 |
| ss_hot | 0.328 | 189 | 14.0 | 74 |

At ss_cold R_L is high (wcs poly) and the slow HBTs have a larger RE. At ss_hot the swing is 16%
below tt, V_T is 19% higher and RE is again larger.

## Attempts

Every figure is the 30-sample mean plus three sigma of the extracted core (`signoff sim
signoff/mixer.toml offset --corner C --samples 30 -j 2`), and the other rows are from `signoff
sim signoff/mixer.toml BENCH --corner C` on the same tree.

| # | change | tt | ss_cold | ff_hot | ss_hot | rows it moved |
|---|---|---|---|---|---|---|
| 0 | as at commit 8929b7c | 33.5 mV | 43.3 mV | 29.5 mV | 43.7 mV | |
| 1 | R_LO 126 to 176 ohm (rsil 24 um, rppd 1.76 um), R_CM 223 to 213 ohm | 28.8 mV | 37.3 mV | 25.4 mV | 37.4 mV | hbt_stress 1.485 V at ss_cold (from 1.42 V), pair least VDS 0.341 V at ss_cold (VDSAT 0.29 V), quad_headroom_mismatch 33.5 mV, conv_gain 3.41 dB at ss_hot |
| 2 | four Nx=1 units a switch, quad drawn in four rows of four | 19.8 mV | 22.0 mV | 19.7 mV | 25.4 mV | if_bw 6.02 GHz at ss_cold (from 7.55 GHz), wiring_cp 22.26 fF (from 14.69 fF), conv_gain 3.18 dB at ss_hot |
| 3 | attempt 2 with the peaking coil 1.2 times larger, Q still 10 at 6 GHz | 19.8 mV | 22.0 mV | 19.7 mV | 25.4 mV | if_bw 6.56 GHz at ss_cold, conv_gain 3.32 dB at ss_hot |

Attempt 1 ran on the cells of commit 8929b7c with the new LO buffer resistors. It raises the LO
swing at the quad by 18% at ss_cold (0.443 V) and 17% at ss_hot (0.385 V). At 22 GHz the swing
is set by R_LO against the quad's base capacitance, so it grows more slowly than R_LO. The larger
swing has to fit the headroom window: the base peak sets the quad's VCB, the crossing level sets
the pair's VDS and the off switch's VCE. Attempt 1 spent the pair's margin down to the 50 mV over
VDSAT that the headroom budget keeps and left 15 mV under hbt_stress, for 14% less offset. It
was not kept. Two more trials ran on the schematic core (`signoff sim ... --schematic` on the
cells of commit 8929b7c, where ss_hot gives 40.5 mV) and were not kept either: R_LO 1.6 times
larger with D_LO held took the offset to 31.8 mV at ss_hot but the quad VCB to -26 mV at ss_cold,
and the quad as eight Nx=2 units (the kit has no drawn cell for it) gave 34.2 mV at ss_hot.

Attempt 3 is commit fbe48dd, and attempt 2 is that tree with the coil of commit 8929b7c. With four
units a switch each unit carries 0.5 mA at the crossing, so the I RE part of its threshold error
halves, and four draws average where two did: the quad's share of the sigma falls to about 0.55 of
what it was. The units run at 0.38 of their peak-fT current instead of 0.76, which costs no
conversion gain (it rose by up to 0.3 dB, because the smaller RE sharpens the switching), and their
VBE is about 18 mV lower, which helps every headroom row. This departs from the specification's
description of the quad, sized to run near 0.7 times its peak-fT density. No binding row rests on
that density, and the conversion gain it was meant to keep did not drop. The cost is capacitance.
The eight more devices and their wiring add about 20 fF to each IF node, 7.6 fF of it drawn wiring:
C_IF at tt went from 124.6 to 144.3 fF (blk_ifnode, commits 8929b7c and fbe48dd). The peaking coil
was sized as L_P = R_L^2 C_L / 2 from the fast cold R_L and C_L, so it follows C_L: l_series went
from 2.43 to 2.92 nH, with its resistances scaled to keep Q at 10 at 6 GHz and its oxide
capacitances scaled with it. The offset is the same with either coil.

A first layout of the sixteen units in two rows of eight, with the bleed and R_L rows split to
sixteen units to sit over the collectors, put 25.7 fF on CP and CN and was dropped before it
passed LVS. The four-row plan keeps the bleed, load and channel of commit 8929b7c and is
described in "Drawn Gilbert core".

## Result

The quad is sixteen npn13G2 Nx=1 units in four rows, and the coil is 1.2 times larger (commit
fbe48dd). Figures from the extracted core, `signoff sim signoff/mixer.toml BENCH --corner C` at
that commit (the offset and the mismatch row with `--samples 30 -j 2`):

| row | limit | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|---|
| dc_offset, mean plus 3 sigma (sigma) | within 40 mV | 19.8 mV (6.6) | 22.0 mV (7.3) | 19.7 mV (6.5) | 25.4 mV (8.4) |
| conv_gain | >= 1.5 dB | 7.00 dB | 7.37 dB | 6.13 dB | 3.32 dB |
| ip1db | >= -18 dBm | -7.75 dBm | -8.35 dBm | -6.57 dBm | -5.21 dBm |
| if_bw, worst of -20/27/85 C | >= 6 GHz | 8.08 GHz | 6.56 GHz | 9.56 GHz | 8.72 GHz |
| if_peaking | <= 1.5 dB | 0.013 dB | 0.010 dB | 0.123 dB | 0.015 dB |
| power | <= 52 mW at tt | 49.68 mW | | | |
| quad_headroom | >= 0 V | 97 mV | 103 mV | 90 mV | 83 mV |
| quad_headroom_mismatch | >= 0 V | | 60 mV | | |
| mos_stress | <= 1.2 V | 1.06 V | 1.13 V | 1.08 V | 1.09 V |
| hbt_stress | <= 1.5 V | 1.38 V | 1.40 V | 1.35 V | 1.32 V |
| model_gain | within 1 dB | +0.08 dB | +0.06 dB | +0.09 dB | +0.09 dB |
| iip3 (model) | >= -9 dBm | 4.69 dBm | 4.38 dBm | 5.86 dBm | 6.93 dBm |

The pair's least VDS at 2.375 V and -20 C is 0.47 V at tt, 0.41 V at ss_cold, 0.54 V at ff_hot
and 0.57 V at ss_hot. `signoff run signoff/core.toml` at commit fbe48dd passes DRC and LVS, gives
a steered gain of 3.71 V/V at worst (ff_hot), and 22.26 fF on CP, 22.21 fF on CN, 17.23 fF on DP
and 17.52 fF on DN. The CP and CN rows (15 fF) are now missed, and DP and DN (10 fF) are further
over than before. The budget was set for the eight-unit quad. The IF bandwidth it protects holds
at every corner with the larger coil, with 0.56 GHz to spare at ss_cold and 85 C.

The worst corner is now ss_hot at 25.4 mV, below the 32 mV we aimed at. The four-unit step
cannot be made smaller, since an odd unit count a switch has no common-centroid plan with the
columns on one emitter net. `make offset-long CORNER=ss_hot` runs the 200-sample record at that corner.
