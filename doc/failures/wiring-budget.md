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

**After attempt 3:** CN met its budget, while CP was 0.87 fF over, DP 0.64 fF and DN 1.24 fF.
The largest parts were CP to VSS 7.2 fF (a 25 um riser, two tracks of about 20 um and the quad
straps over the substrate), to CN 2.8 fF, to VDD 2.1 fF and to VBP 1.1 fF, and DN to VSS 4.1 fF,
to DP 2.0 fF, to QBN 1.3 fF and to X 1.0 fF.

## Current density

**Seen:** the layout of attempt 3 ran its wiring far over the current limits of the SG13G2 Process
Specification (section "Maximum Current Densities": 0.6 mA for a Metal2 to Metal5 line up to
0.3 um wide and 2 mA/um beyond, 0.36 mA for Metal1 up to 0.36 um, 0.4 mA a via, for 11 years at
105 C). The CP and CN risers (0.4 um of Metal5) brought about 3 mA each from R_L and the upper
bleed row down to the collectors, and the channel tracks carried most of it along the cell on
0.3 um. The two X risers (0.6 um of Metal3) carried 4 mA each, the DP and DN tracks (0.3 um) up
to about 1.2 mA, the quad's emitter and collector straps (0.3 um) 1 mA each through single vias,
and the pair's drain stubs (0.26 um of Metal1) 0.4 mA. These currents were read from the layout
and the schematic's operating point, not from a check, since our sign-off does not check current
density.

**Cause:** the floorplan gathered each IF node's current in one place (the riser) and the wire
widths were chosen for capacitance alone.

**Fix:** layout/core.py now sizes every DC path from named currents (the largest of the schematic's
operating points at the four corners, plus about 10%) and the kit's limits, and asserts the cut
count of every via stack. Two more attempts followed, each measured on the extracted layout.

| # | commit | change | CP (fF) | CN (fF) | DP (fF) | DN (fF) |
|---|---|---|---|---|---|---|
| 4 | none | the floorplan of attempt 3 with every wire sized for its current, tracks stepped with the current along them | 19.27 | 19.17 | 12.38 | 11.85 |
| 5 | d0ab984 | one bleed row and the R_L row over the collectors, one channel, quad columns on one emitter net | 14.69 | 14.85 | 11.50 | 11.79 |

Attempt 4 was measured with `signoff run signoff/core.toml` on a working tree that was not
committed (DRC clean, LVS matched), and its script was not kept. Sizing the old floorplan for its
currents cost 3.4 to 4.3 fF on CP and CN, most of it in the 1.8 um riser, the wide channel tracks
and the riser crossing the other net's track.

Attempt 5 (`signoff run signoff/core.toml` at commit d0ab984) redrew the top of the core so that
little DC current travels along it. The bleed became one row of eight units of four 7 um fingers,
as wide as the quad, and R_L one row of segments over it, in the same centroid pattern. A lower
quad unit's collector passes its upper neighbour at the edge of its column, on the side that puts
the eight collectors in the same order, so each collector has a bleed unit and an R_L segment of
its side right above it. The R_L straps come down on Metal3 over the bleed, and the channel tracks
only carry what a slot leaves unmatched, so they stay narrow and the second channel and the riser
are gone. The quad was rearranged so that the two units of a column share an emitter net, and the
upper emitter drops onto the lower one instead of running past it. Where two lower collectors of
one side meet on a column edge they share one strap. Smaller parts came from the extractions of
the working tree on the way: the pads under the R_L contact heads cut to 0.8 um (about 1.3 fF on
each IF node), the slot stubs moved 0.6 um toward their own side (0.3 fF), no Metal1 on the quad's
top substrate ring (0.2 fF) and smaller collector stacks (0.2 fF). The CN track moved to Metal5,
0.7 um above the CP track, which evened out CP and CN.

**Left over:** CP and CN meet the budget with 0.31 and 0.15 fF to spare. DP is 1.50 fF over and DN
1.79 fF, about 0.9 and 0.5 fF more than with the narrow wiring of attempt 3. In attempt 5 the
largest parts are DP to VSS 2.9 fF, to DN 2.5 fF, to X 2.1 fF and to the quad's bases and
collectors 3.3 fF, and DN to VSS 3.9 fF, to DP 2.5 fF, to QBN 1.3 fF and to X 1.2 fF. The
couplings to the bases and collectors sit mostly in and next to the npn13G2 cells. The kit's cell
alone carries 0.64 fF on its emitter (0.14 fF of it to the base and 0.14 fF to the collector,
from Magic's C extraction of one bare cell with the commands that `signoff extract` runs), so the
four cells on each emitter net bring 2.6 fF before any wire is drawn. DP to X comes from the DP
track over the drain ends, next to the pair's source band. The pair keeps three drain contacts,
0.15 mA each. Further trials on the working tree, each a few tenths of a femtofarad (the upper
emitter strap on Metal3 beside an offset collector stack, the DP/DN tracks closer together or
further apart, the quad further from the tracks, two drain contacts), were not kept.

Magic gives every rppd body its own net (net_X_Y in the extracted netlist). The couplings to the
R_L bodies, about 0.6 fF on CP and CN, are counted in the figures.

## Termination out of the core

The RF termination left the core for its own cell, rf_term, and the RF feeds now run straight up
from the pins to the pair's gate buses. `signoff run signoff/core.toml` at commit 368e438 (extracted
layout) reads the same wiring as attempt 5: 14.69 fF on CP, 14.85 fF on CN, 11.50 fF on DP and
11.79 fF on DN. The resistors and the MIM lay under the tail, away from these nets, so the move
neither helps nor hurts DP and DN, which stay 1.50 and 1.79 fF over.

## Sixteen-unit quad

**Seen:** with the quad at four npn13G2 units a switch in four rows, `signoff run signoff/core.toml`
at commit 725d4c9 gave 22.26 fF on CP, 22.21 fF on CN, 17.23 fF on DP and 17.52 fF on DN
(extracted layout), against 15 fF and 10 fF. DRC, LVS, steered_gain and the planted fault passed.

**What the devices bring alone.** We extracted the kit's cells without any wiring of ours, with
Magic's C extraction run the way `signoff extract` runs it:

| part | on one terminal | on each IF net | on each emitter net |
|---|---|---|---|
| npn13G2, 4 x 4 array on shared rings | collector 0.28 fF, emitter 0.62 fF | 2.23 fF (8 units) | 4.95 fF (8 units) |
| RF pair drain stripes as drawn (three contacts, with the RF buses and X band, no tracks) | | | 1.72 fF (10 units) |
| rppd segment, 2 um x 7.23 um, one end | 0.39 fF (0.30 to substrate, 0.08 to its body) | 1.56 fF (4 segments) | |

So about 3.8 fF of CP and CN (plus the bleed's own drain stripes) and 6.7 fF of DP and DN come
with the devices. The 10 fF budget of an emitter net leaves 3.3 fF for two emitter columns of four
units and a track along the pair, less than those can be drawn in.

**Where the rest sits.** To split a net's figure by place, we cut its metal into pieces 0.2 um
apart, labelled each piece and extracted again. At commit 725d4c9, of the 22.26 fF on CP, the
collectors of the three lower quad rows with their straps took 9.0 fF, the top row 2.1 fF, the
channel with its via stacks 4.0 fF, the R_L straps over the bleed with their heads 4.9 fF, the
Metal5 pin riser 0.8 fF and the bleed stubs 1.4 fF. Three things about Magic's model decide
what helps:

- An edge costs about 30 to 40 aF/um whatever its metal, and its fringe goes to whatever lies
  nearest, so a line moved to another metal or further from a neighbour mostly moves its
  capacitance from one net to another (R_L straps on Metal3, 4 or 5, or CP and CN tracks 0.9 to
  2.5 um apart, changed CP by 0.1 fF or less). Only length, width and the number of edges count.
- Every level of a via stack adds its own edges, about 0.1 fF for a pad of 0.8 um. At commit
  725d4c9 each quad unit had a Metal1 pad and a stack to Metal4 for its collector and a stack
  from Metal2 to Metal5 for its emitter.
- Two parallel lines of different nets on one metal add 37 to 53 aF/um divided by their gap in
  um, so two straps 0.35 um apart cost as much again as the straps themselves.

**Fix:** each attempt below is one layout, measured with `signoff run signoff/core.toml` on the
extracted layout unless said otherwise.

| # | commit | change | CP (fF) | CN (fF) | DP (fF) | DN (fF) |
|---|---|---|---|---|---|---|
| | 725d4c9 | sixteen-unit quad in four rows, as found | 22.26 | 22.21 | 17.23 | 17.52 |
| 6 | fe29a09 | emitters on Metal3 over the units' own pads, collectors up on Metal1, along on Metal2 and up on Metal4; CN track on Metal3, R_L straps on Metal4 | 21.74 | 21.45 | 16.32 | 16.60 |
| 7 | none | bleed turned over so that each R_L end meets its bleed unit above the bleed, one Metal2 strap a slot down across the bleed, VDD on Metal3 and VBP on Metal1; the lower collectors of one net in a column pair on one strap | 25.30 | 25.48 | 16.16 | 16.44 |
| 8 | 556cb80 | attempt 6 with adjacent R_L segments of one side on one strap, smaller R_L head stacks, top-row collectors straight up on Metal1, the centre collector straps 1.6 um into their columns, no Metal1 on the rings between columns, the channel over the top row, CP and CN out at the cell's sides | 19.67 | 19.74 | 16.30 | 16.58 |

Attempt 6 gives each unit one cut level for its emitter instead of three, since the Metal3 column
strap runs over the cell's own Metal2 pad. It took 0.9 fF off DP and DN. The collector of a
lower unit still needs two levels, Metal1 to Metal2 and Metal2 to Metal4, because its strap has to
cross the base tracks (Metal2) and pass the emitter straps (Metal3).

Attempt 7 was drawn on the working tree of commit fe29a09 and never committed, because it failed
DRC and LVS. Its figures come from Magic's C extraction of that tree run the way `signoff extract`
runs it, with DP and DN labelled for the count. It was dropped on its figures. Each slot strap
cost 1.6 fF where it crossed the bleed, against 1.0 fF for an R_L strap before, because where a
Metal2 strap crosses the source ends the VDD stacks on the source stripes stand 0.28 um from it,
and the Metal1 VBP bus runs under every strap. Sharing one strap a column pair put the CP and CN straps 0.35 um apart for 15 to 21 um, which
cost 2.9 fF of CP to CN coupling and left the quad no better than before.

Attempt 8 gathers the changes that each took a few tenths of a femtofarad off CP and CN on the
working tree of commit fe29a09, measured one at a time with the same extraction: CP and CN taken
out at the sides from the ends of their channel tracks instead of up a 13 um riser over the load
(0.5 fF), adjacent R_L segments of one side joined under their heads on one strap (0.4 fF), the
straps on the centre edge moved from 0.9 to 1.6 um into their columns (0.35 fF), R_L head stacks
0.4 um wide with two cuts a level (0.25 fF), the channel 1.2 um lower, over the top row's cells
(0.2 fF), and no Metal1 on the rings between columns (0.2 fF; the rings stay contacted between
rows and on the two outer sides). Top-row collectors that rise on Metal1 straight into their track
were kept, though they changed little (CP 0.06 fF less, CN 0.3 fF more). Trials that moved nothing or made things worse,
each with the same extraction: emitter straps on Metal4 with the collector straps on Metal5 (no
change), the collector run at 1.45 to 1.9 um above the emitter (within 0.15 fF), the channel 1.8 um
lower (its tracks meet the top-row collectors), the DP track 0.6 um higher (DP 0.15 fF more), a
lower X band (DP 0.02 fF less) and a DP track on Metal1 over the drain ends (the stacks shorted DP to DN).

**Two rows of eight** was not drawn again. A first layout of it, with the bleed and R_L split into
sixteen units, put 25.7 fF on CP and CN (failure note "IF offset at the slow corners"). From the
parts measured on the way to attempt 8, a collector strap past one row costs about 0.45 fF and the channel
about 3.3 fF for 20 um: two rows of eight would cut the collectors' row passes from seven to two
(about 2.3 fF) but double the length of the channel and of the DP and DN tracks (each about 1.5 fF),
so CP and CN would gain about 1 fF and DP and DN lose about 1.5 fF. This is an estimate, not a
measurement.

**Left over:** at commit 556cb80 the layout passes DRC, LVS and the planted fault, and gives a
steered gain of 4.12 V/V at tt, 4.40 at ss_cold and 3.72 at ff_hot. CP is 4.67 fF over its
budget, CN 4.74 fF, DP 6.30 fF and DN 6.58 fF. Split by place as above, CP has 9.5 fF in the quad
(2.2 fF of it the npn13G2 cells), 3.9 fF in the channel with the run out to the side, 3.5 fF where
the R_L straps and bleed stubs cross the bleed and 2.6 fF at the R_L heads (1.6 fF of it the rppd
ends). DP has 5.5 fF at the pair's drain ends and the DP track (1.7 fF of it the drain stripes) and
10.1 fF in the quad (5.0 fF of it the npn13G2 cells), where its two Metal3 columns cross two base
tracks a row. The budgets were set for the eight-unit quad, with half the device floor.

The whole mixer still meets its rows with the core of commit 556cb80 (extracted core, other
blocks from their schematics; `signoff sim signoff/mixer.toml conversion ifbw --corner C` and
`signoff sim signoff/mixer.toml offset --corner ss_hot --samples 30 -j 2` at that commit):

| row | limit | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|---|
| conv_gain | >= 1.5 dB | 7.02 dB | 7.39 dB | 6.14 dB | 3.33 dB |
| if_bw, worst of -20/27/85 C | >= 6 GHz | 8.29 GHz | 6.76 GHz | 9.77 GHz | 8.91 GHz |
| if_peaking | <= 1.5 dB | 0.013 dB | 0.011 dB | 0.177 dB | 0.023 dB |
| dc_offset, mean plus and less 3 sigma of 30 samples (sigma) | within 40 mV | | | | -29.0 to 23.4 mV (8.74 mV) |

The bandwidth at ss_cold rose from 6.56 to 6.76 GHz with the lighter IF nodes.
