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
