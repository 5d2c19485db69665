# IF offset over 200 mismatch samples

The dc_offset row is judged on 30 fixed-seed mismatch samples at tt, which leaves the three-sigma
figure uncertain by several millivolts. `make offset-long` runs the same offset bench on 200
samples (`signoff sim signoff/mixer.toml offset --corner tt --samples 200`), with the core as its
extracted layout and the other blocks from their schematics. It takes about 13 minutes on two
cores and is not part of CI.

| figure | 200 samples | 30 samples (the row) |
|---|---|---|
| mean | 0.57 mV | 1.44 mV |
| sigma | 11.2 mV | 10.7 mV |
| mean plus 3 sigma | 34.1 mV | 33.5 mV |
| mean less 3 sigma | -33.0 mV | -30.7 mV |
| smallest and largest sample | -29.1 and 32.6 mV | |

The 200-sample run was made once with `make offset-long JOBS=2` at commit d0ab984. The 30-sample
column is from `signoff run signoff/mixer.toml` at the same commit. Both are from the extracted
core. The limit is 40 mV either way, so the longer run confirms about 6 mV of margin. An earlier
run, at commit 4091eaf before the core's wiring was resized and its bleed redrawn in one row, gave
a sigma of 10.5 mV and -31.8 to 31.3 mV.

Most of the spread comes from the quad. The kit draws one 10% emitter-area mismatch per npn13G2
instance, which moves a switch's VBE by about 2.6 mV, and each millivolt at a quad base shifts the
LO zero crossing and splits the tail current unevenly between CP and CN. The followers add their
own VBE error directly, and the bleed and R_L add a little. The failure notes "IF offset at the
edge of its limit" and "Conversion gain at ss_hot" tell how the spread was brought down.
