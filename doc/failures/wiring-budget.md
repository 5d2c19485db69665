# Wiring capacitance of the drawn core over budget

**Seen:** with the reworked load drawn (R_L at 7.23 um, a bleed of four 28 um units a side), the
first cut of the core carried 31.33 fF on CP, 31.47 fF on CN, 18.86 fF on DP and 18.45 fF on DN
against budgets of 15 fF and 10 fF (`signoff run signoff/core.toml -j 3` at commit a92202c, rows
wiring_cp to wiring_dn, extracted layout). The largest parts, read from `signoff extract
signoff/core.toml core` at the same commit, were CP to VDD 14.2 fF, to CN 7.1 fF, to VSS 4.8 fF
and to VBP 2.3 fF, and DP to X 5.5 fF, to DN 4.5 fF and to VSS 3.4 fF.

**Cause:** three things add up.

- The kit's MOS PCells put a Metal1 stripe and contacts along the whole finger. Every drain stripe
  of the bleed and the pair therefore ran 0.35 to 0.52 um from two source stripes (VDD or X) over
  its full length, and the Metal2 source bands crossed every drain.
- Facing rows shared their drain buses, so the stubs of the two rows to opposite nets ran side by
  side 0.25 um apart in every column.
- The quad's collector straps climbed through the bleed's lower row to buses in the middle of the
  bleed, and its emitter straps went down through a pair row to buses between the pair rows, 13 to
  19 um each. In Magic's model a narrow wire costs 60 to 90 aF/um whatever its width, most of it
  fringe to the substrate, so wire length matters far more than the metal level.

**Fix:** three attempts, each one commit measured with `signoff run signoff/core.toml -j 3` on the
extracted layout. While each attempt was worked out, intermediate layouts were extracted with
`signoff extract` to find the parts, and only the committed state is listed.

| # | commit | change | CP (fF) | CN (fF) | DP (fF) | DN (fF) |
|---|---|---|---|---|---|---|
| 0 | a92202c | first cut at the new sizes | 31.33 | 31.47 | 18.86 | 18.45 |
| 1 | 57a5b78 | drain contacts at the drain end of the finger only, source bands off the drains | 21.66 | 21.81 | 15.56 | 15.15 |
| 2 | e8c1664 | new floorplan with short straps and a channel per meeting point | 18.78 | 18.28 | 11.37 | 12.18 |
| 3 | 249ac11 | facing tracks on different metals, shorter stubs, fewer bleed contacts, upper emitter straps on Metal4 | 15.87 | 14.87 | 10.64 | 11.24 |

In attempt 1 the pair and bleed units are copies of the PCell that keep three drain contacts at
the far end of each finger and the source contacts below them, so no drain stripe faces a source
stripe. CP to VDD fell from 14.2 to 5.0 fF and DP to X from 5.5 to 1.7 fF. The shared buses still
gave 7.4 fF between CP and CN and 5.2 fF between DP and DN.

Attempt 2 redrew the floorplan. The pair became one row of 20 units (a one-row pattern whose sides
share their centroid), with its drains up to two tracks right under the quad. The quad's
collectors meet the lower bleed row in a channel right above the quad, the bleed rows face
outward, and the upper bleed row meets the load in a second channel. The load became one row of
eight 2 um segments with its CP/CN ends down into that channel, and one Metal5 riser a side ties
the channels and leaves at the top. CP to CN fell to 3.5 fF, but each IF net still had two tracks of
about 20 um and a 27 um riser, and the DN stubs, which cross the DP track, were 2.9 um long.

Attempt 3 kept the floorplan and worked on the crossings and lengths. In every channel the two
tracks lie on different metals (DP on Metal3 and DN on Metal2, CP and CN on Metal2 and Metal4,
swapped between the two channels), 1.0 um apart and 0.4 to 0.5 um from the rows. The bleed keeps
three source contacts at the gate end with a narrow VDD band and two drain contacts, which took
CP to VDD from 4.5 to 2.1 fF. The upper quad row's emitter straps run on Metal4, one metal further
from the lower row's base tracks and emitter straps.

**Left over:** CN meets its budget, while CP is 0.87 fF over, DP 0.64 fF and DN 1.24 fF. In
attempt 3 the largest parts are CP to VSS 7.2 fF (the 25 um riser, two tracks of about 20 um
and the quad straps over the substrate), to CN 2.8 fF, to VDD 2.1 fF and to VBP 1.1 fF, and DN to VSS 4.1 fF,
to DP 2.0 fF, to QBN 1.3 fF and to X 1.0 fF. About 2.5 fF of each emitter net sits inside the
kit's cells: the npn13G2 cell's own emitter metal beside its base and collector, and the pair's
drain stripes beside their gates. The riser above the second channel only carries CP to its pin
at the top edge, where the floorplan puts the IF outputs. The pair keeps three drain contacts,
about 0.13 mA each, and fewer were not tried because current density is not checked here.

Magic gives every rppd body its own net (net_X_Y in the extracted netlist). The couplings to the
R_L bodies, about 0.6 fF on CP and CN, are counted in the figures.
