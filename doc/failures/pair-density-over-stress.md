# RF pair at its peak-fT density breaks the lv stress limit

**Seen:** dev_nmos_ft (tt, 27 and 85 C, and ss_cold), schematic. At the measured J_PfT of
0.34 mA/um the pair needs VGS = 1.21 V at tt and 1.28 V at ss and -20 C. With the source on the
0.18 V tail node and the bulk on VSS, its VGB would be about 1.45 V.

**Cause:** the kit's sg13_lv_nmos peaks in fT at a large overdrive (about 0.7 V), not the 0.35 V
that the plan assumed. The specification caps every lv MOS terminal pair at 1.2 V at 2.625 V.

**Fix:** the pair runs at 0.10 mA/um (W = 40 um a side), where fT is 53 GHz at tt and gm/ID is
5.2 /V. Its VGB in the whole mixer is at most 1.13 V (stress bench, ss_cold, 2.625 V, -20 C, in
`signoff run signoff/mixer.toml` at commit bd57214).
The higher gm/ID lets the bleed drop from k = 0.45 to 0.35. Running at J_PfT stays on the
pending list as pair_density, since the specification names that bias.

## Three attempts

| # | density | pair W a side | result |
|---|---|---|---|
| 1 | 0.34 mA/um (J_PfT) | 12 um | VGS 1.21 V at tt and 1.28 V at ss, -20 C (dev_nmos_ft), so VGB about 1.45 V against 1.2 V; not built |
| 2 | 0.10 mA/um | 40 um | built: mos_stress 1.12 V at worst, conversion gain 7.00 dB at tt and 3.48 dB at ss_hot (the README's run) |
| 3 | 0.20 mA/um | 20 um | mos_stress 1.28 V (VGB of the pair at ss_cold, 85 C, 2.625 V) and 1.20 V at tt; conversion gain 3.35 dB at tt and -0.66 dB at ss_hot; pair VDS 0.44 V against VDSAT 0.37 V at ss_cold |

The third attempt was run with `signoff sim` (conversion, dc_point and stress) on a copy of the
cells at commit a6808e0 with the pair at 20 um a side and the VCM_RF replica at the same density,
on the schematic. Halving the pair's width halves its gm/ID at the same current (5.2 to about
2.7 /V), which costs 3.7 dB of gain, and the higher VGS pushes the gate-to-bulk voltage over the
stress limit. The pair stays at 0.10 mA/um, and pair_density stays on the pending list.
