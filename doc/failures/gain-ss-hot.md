# Conversion gain at ss_hot

**Seen:** with the fourth corner in the lock (ss MOS and HBT, bcs poly, 85 C, 2.375 V), the first
circuit gave 0.10 dB of conversion gain against 1.5 dB (`signoff run signoff/mixer.toml` at commit
bff394f, schematic). The steered gain there was 5.4 dB against 8.6 dB at tt, and the quad lost
1.3 dB to slow switching against 0.4 dB at tt.

**Cause:** three losses add up at that corner. The bleed PMOS ran at a VDSAT of 0.44 V (0.48 V at
ss_hot) with only V_L = 0.42 V across it, so it sat in triode and loaded R_L with about 1.1 kohm
(the 177 ohm of poly worked as 139 ohm). Low-resistance poly takes another 10% off R_L. The LO
swing at the quad bases fell from 0.17 to 0.14 V a side, because R_LO is low there and the slow,
hot HBTs of the buffer do not switch fully at 22 GHz with a -6 dBm drive.

**Fix:** the attempts below were run one bench at a time with `signoff sim` on a working copy of
the cells, from commit bff394f; every figure is from the schematic.

| # | change | tt gain | ss_hot gain | what else moved |
|---|---|---|---|---|
| 1 | bleed of seven 16/0.3 um units a side (later four 28/0.3 um units, the same width) at k = 0.5 (VDSAT 0.32 V), R_L 243 ohm, the VBP mirror family at twice the width | 6.77 dB | 3.10 dB | IF bandwidth 5.4 GHz at ss_cold with the old 0.82 nH coil; least VCB 27 mV at ss_cold, and -52 mV for the mean less 3 sigma |
| 2 | peaking coil 2.33 nH from the fast cold R_L and C_L (194 ohm, 123 fF) | 6.77 dB | 3.10 dB | bandwidth 6.7 GHz at ss_cold, 85 C |
| 3 | R_LO in silicided poly (+3100 ppm/K), LO buffer pair at Nx = 4 | 6.96 dB | 3.32 dB | least VCB 82 mV at ss_cold, but the mismatch row at -2 mV (sigma 25 mV) |
| 4 | the pair replica of the bias cell and the LO tail reference four times larger | 6.85 dB | 3.19 dB | mismatch sigma of VCB 14 mV, row at +32 mV; offset 37 mV |
| 5 | each follower split into two Nx = 4 units; R_LO 126 ohm, D_LO 0.90 V | 6.94 dB | 3.40 dB | offset 31.5 mV; least VCB 76 mV and mismatch row +31 mV at ss_cold |
| 6 | coil 2.63 nH, counting the coil's own 14 fF at the load end in C_L | 7.00 dB | 3.48 dB | bandwidth 7.0 GHz at ss_cold, 85 C |

A sensitivity run (1 mV on each bias gate, operating point at ss_cold) showed why step 1 broke the
mismatch row. The tail runs in triode at VDS 0.18 V, so the pair replica that sets V_X moves V_L by
6 mV for each mV of its own Vth error, and I_LO sets D_LO through R_CM at 7 mV per mV of the LO
reference. With R_L 37% larger, these errors grew with it. Larger replica and reference devices
took the spread from 25 to 14 mV for 0.8 mA more supply current.

More quad units a switch would halve the quad's share of the offset, but the quad then runs at
0.38 of its peak-fT current instead of the 0.7 that the specification names, so the offset was
lowered with the LO swing and the follower split instead.

After the crossings, half of R_LO went back to rppd and the LO tail to L = 1 um (failure note
"Quad VCE and pair VDS at fast transistors with high-resistance poly, hot"), and the core was
drawn. With the core as its extracted layout, `signoff run signoff/mixer.toml` at commit 4091eaf
gives 3.04 dB at ss_hot and 6.83 dB at tt (3.69 and 7.15 dB on the schematic core, which has no
wire loads of its own once the core is drawn). The README holds the other figures of that run.
