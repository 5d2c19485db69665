# IF offset over 200 mismatch samples

The dc_offset row is judged on 30 fixed-seed mismatch samples at each of the four corners, which
leaves the three-sigma figure uncertain by several millivolts. `make offset-long CORNER=C` runs
the same offset bench on 200 samples at one corner (`signoff sim signoff/mixer.toml offset
--corner C --samples 200 -j JOBS`, CORNER is tt unless given), with the core as its extracted
layout and the other blocks from their schematics. It takes about 5 minutes with JOBS=4 and is
not part of CI.

The quad of sixteen units is worst at ss_hot, where the LO swing at its bases is smallest, so the
long record was made there, once, with `make offset-long CORNER=ss_hot JOBS=4` at commit f1a0f86.
The 30-sample column is the dc_offset row at ss_hot of `signoff run signoff/mixer.toml --only
faults` at commit 163ccbc, whose clean reference run holds every row, on the same cells and layout.
Both are from the extracted core.

| figure at ss_hot | 200 samples | 30 samples (the row) |
|---|---|---|
| mean | 0.29 mV | -2.79 mV |
| sigma | 9.62 mV | 8.74 mV |
| mean plus 3 sigma | 29.1 mV | 23.4 mV |
| mean less 3 sigma | -28.6 mV | -29.0 mV |
| smallest and largest sample | -25.1 and 30.4 mV | |

The limit is 40 mV either way, so the long run leaves about 11 mV of margin at the worst corner.
The 30-sample figure sits inside the 200-sample one, as the 5 mV scatter of a 30-sample
statistic allows. The other corners are lower on 30 samples:

| corner | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|
| sigma | 6.6 mV | 7.3 mV | 6.5 mV | 8.4 mV |
| mean plus 3 sigma | 19.8 mV | 22.0 mV | 19.7 mV | 25.4 mV |

(`signoff sim signoff/mixer.toml offset --corner C --samples 30 -j 2` at commit fbe48dd, the same
quad before its wiring was reworked.)

The eight-unit quad gave 34.1 mV for mean plus three sigma over 200 samples at tt (sigma 11.2 mV,
`make offset-long JOBS=2` at commit d0ab984), and 43.7 mV at ss_hot on 30 samples.

## Where the spread comes from

Almost all of it comes from the quad. The kit draws one 10% emitter-area mismatch per npn13G2
instance, whatever its Nx. At the LO zero crossing a unit's draw moves its threshold twice in
the same direction: its VBE by V_T ln 1.1 (2 to 3 mV over temperature) and its I RE drop by 10%.
With eight units at 1 mA each, RE (28.5 ohm for Nx = 1, more with wcs HBTs) made the second part
as large as the first. A threshold error between the two switches of a pair moves the zero
crossing and splits the tail current unevenly between CP and CN, and the split reaches the IF
scaled by R_L over the LO swing at the quad bases. That is why the slow corners were worst: at
ss_cold R_L is high, and at ss_hot the LO swing is 16% lower than at tt and V_T higher. When one
device group at a time kept its mismatch, the quad carried 95 to 97% of the variance at the slow
corners, the followers' own VBE error most of the rest (about 3 mV of sigma), and the bleed, R_L
and follower sinks about 1 mV each. The pair, the tails, the LO buffer and the bias show nothing
at the IF, because the pair's error is chopped to the LO frequency and the others reach both
switching pairs alike.

Each switch is now four Nx = 1 units, so each unit carries 0.5 mA at the crossing and four draws
average where two did. That took the sigma at ss_hot from 14.0 to 8.4 mV. The failure notes "IF
offset at the slow corners", "IF offset at the edge of its limit" and "Conversion gain at ss_hot"
tell how the spread was brought down, with the split and the attempts that were not kept.
