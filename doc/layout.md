# Drawn Gilbert core

The core (gm_stage, quad and if_load) is one cell, `core`, drawn by `layout/core.py` from the
kit's device cells: the SG13_dev PCells nmos, pmos and rppd, and the npn13G2 cell of
sg13g2_pr.gds. `make layout` writes build/gds/core.gds, and `make layout-png` redraws
doc/core_layout.png from it. The script places and straps everything itself. It has no router,
so each strap is written out for this cell. The RF termination (two 50 ohm rppd and the 210 fF
centre-tap MIM) is not part of the core. It is the cell rf_term beside it, so that the quadrature
mixer can feed two cores from one termination.

![core layout](core_layout.png)

## Floorplan

The cell is mirrored about one vertical axis (x = 0). RF enters at the bottom, the LO reaches the
quad bases from the sides, CP and CN leave at the sides at the top of the quad, and TP and TN leave
at the top. From the bottom up:

| block | what is placed | routing |
|---|---|---|
| tail | 16 units in two rows of eight, sources abutted, symmetric about the axis | VTAIL bus under each row, joined on Metal3 at the left; VSS and X on Metal2 bands over the active; four Metal3 risers carry X up to the pair |
| RF pair | one row of 20 units of two fingers, a dummy at each end, gates down | RFP/RFN buses on Metal2 under the row, fed on Metal3 straight up from the pins past the tail; the DP track (Metal3) lies over the drain ends and the DN track (Metal2) just above |
| quad | 16 npn13G2 units in four rows of four on shared substrate rings | the four units of a column share an emitter net, so one Metal3 strap runs down each column over the units' own Metal2 emitter pads to its track; a collector rises on Metal1, runs along on Metal2 and goes up past the rows above on Metal4, and the top row's rise straight into their track on Metal1; bases to two Metal2 tracks a row |
| channel | over the top row's cells: CP track on Metal2 next to the quad, CN track on Metal3 0.9 um above it | collectors from below, bleed stubs and R_L straps from above; CP runs out to the right side and CN to the left |
| bleed | 8 PMOS units of four 7 um fingers in one row, one n-well with a tap strip at each side | drains down to the channel, gates up to the VBP bus; VDD on a Metal2 band out to the tap strips |
| load | R_L as eight 2 um rppd segments in one row, each over a bleed unit of its side, a dummy segment at each end | CP/CN ends down on Metal4 over the bleed to the channel, two neighbours of one side on one strap; TP/TN ends up to their Metal2 buses |

Each column has a bleed unit and an R_L segment of each side right above it, and together they
give about the current that the column's collectors of that side draw. The channel tracks
therefore carry little current along the cell. Where two R_L segments of one side stand side by
side (places 1 and 2, and 5 and 6 of the row), they come down on one strap halfway between them.
CP leaves on its Metal2 track at the right side of the cell and CN on its Metal3 track at the left,
at the height of the channel, which is shorter than a riser over the load to the top edge. A p-tap
ring on Metal1 (VSS) surrounds the cell, the npn rings are contacted between the rows and on the
two outer sides and tied to it, and the load dummies are tied to it on Metal1.

| port | metal | where |
|---|---|---|
| RFP, RFN | Metal3 | bottom edge |
| QBP, QBN | Metal3 | left and right of the quad |
| CP | Metal2 | right edge, at the channel |
| CN | Metal3 | left edge, at the channel |
| TP, TN | Metal3 | top edge |
| VTAIL | Metal3 | left of the tail |
| VBP | Metal2 | on the VBP bus at the axis |
| VDD | Metal2 | both ends of the bleed's VDD band |
| VSS | Metal2 | both ends of each tail row's VSS band |

## Matching

The pair, the bleed and the load each sit in one row. A row pattern must do two things: the
mirror about the axis must exchange the two sides, and both sides must have the same centroid.
The pair's pattern (PAIR_PATTERN) is `PNPNPNNPNN PPNPPNPNPN`. Position k and position 19 - k
always hold opposite sides, so the mirror exchanges P and N, and the P positions add up to 95,
which puts their centroid at 9.5, the centre of the row, like that of the N positions. Runs are at
most two long. The bleed and the load use `NPPNPNNP` (BLEED_PATTERN and LOAD_PATTERN) in the same
way, and the script checks that the two are equal, because each segment sits over a bleed unit of
its side. Not every count has such a pattern: an odd count a side has none, and neither has a
count of two, which is why R_L is drawn as four 2 um segments a side and the pair keeps units of
two fingers (ten a side). The tail's two rows are symmetric about the axis.

The quad has one row for each unit of a switch (QUAD_UNITS, four), in the order A B B A from the
bottom, where row A is q1 q3 q2 q4 and row B is q2 q4 q1 q3. The units of a column then share an
emitter net, and each switching pair (q1 with q2 on DP, q3 with q4 on DN) is cross-coupled over
two columns (0 and 2, or 1 and 3), so the two switches of a pair share their centroid, and within
each column too. The mirror maps q1 to q4 and q2 to q3, under which CP, CN, DP and DN swap while
QBP and QBN keep their place. That is the only mirror a Gilbert quad admits, because each switch
ties one RF side, one LO side and one IF side together, so each base net runs as a full-width
track in every row. The centroids of the two switching pairs lie one column apart. The offset and
the LO feedthrough come from the mismatch between the two switches of a pair, so a linear
gradient across the quad leaves both pairs balanced.

A unit under the top row takes its collector past the devices above it at the edge of its column,
on the side that puts the collectors in the order of the bleed and the load above them, and the
top row goes straight up. Collectors of one side that meet on a column edge share one strap,
stepped as it gathers them. The centre edge would carry both nets, so there each strap moves
1.6 um into its own column (STRAP_PULL), which keeps the two straps 3.2 um apart. Every emitter column and every collector strap has its
mirror image on the other net.

## Current density

Every wire that carries DC is sized for the limits of the SG13G2 Process Specification (section
"Maximum Current Densities", 11 years at 105 C): 0.6 mA for a Metal2 to Metal5 line up to 0.3 um
wide and 2 mA/um beyond, 0.36 mA and 1 mA/um for Metal1, 0.4 mA a via and 0.3 mA a contact. The
script names the currents it sizes for at the top (TAIL_MA, BLEED_UNIT_MA, LOAD_SEGMENT_MA, and
the pair, quad and tail unit currents derived from the tail), about 10% over the largest of the
schematic's operating points at the four corners. `line_width` turns a current into the narrowest
line of a metal, every via stack asserts that its cuts carry its current, and every band asserts
its height. Our sign-off does not check current density, so these assertions are the check.

A track that is fed and drained at several points (`Track`) is stepped, each stretch as wide as the
current along it, from the points' currents. The widest wires are the X risers (1.13 um of Metal3,
2.25 mA each), the quad's emitter straps (1.13 um of Metal3 for the four units of a column), the
shared collector straps (0.57 um of Metal4 for two units) and the TP/TN buses (1.2 um of Metal2).
The layouts of the earlier attempts ran their risers and tracks at several times these limits, and
the failure note "Wiring capacitance of the drawn core over budget" tells how the floorplan was
reworked to carry the currents within the budget.

Up to commit 8929b7c one strap broke the limit without an assertion firing. The two lower
collectors on the CP column edge at x = -5.8 um came out at -5.799999999999999 and
-5.800000000000001, so the script did not see them as one strap and drew two overlapping 0.57 um
straps for 2.25 mA (3.9 mA/um of Metal4). The CN edge happened to match. Collector positions are
now compared within 1 fm.

## IF and emitter wiring

The drawn wiring on CP, CN, DP and DN is what the budget limits, and in Magic's model a narrow wire
costs 60 to 90 aF/um whatever its width, most of it fringe, so the floorplan keeps these nets
short. The quad's collectors, the bleed drains and the R_L straps all meet in one channel right
above the quad, and the emitters meet the pair drains on two tracks right under it. Where a stub
to the far track crosses the near one, the two tracks lie on different metals. In a bleed slot
with a neighbour of the other side on one hand only (or at an end of the row), the drain stub and
the R_L strap move 0.6 um (STUB_SHIFT) away from that neighbour. Via stacks of one net that would
meet in the channel are drawn as one. The quad's top substrate ring, right under the channel, and
the rings between its columns, under the collector straps, have no Metal1.

Each level of a via stack adds its own edges, about 0.1 fF for a pad of 0.8 um, so the quad keeps
its levels few. An emitter needs one cut level, because the column's Metal3 strap runs over the
cell's own Metal2 pad. A lower collector needs two (Metal1 to Metal2, then Metal2 to Metal4), since
its strap crosses the Metal2 base tracks and passes the Metal3 emitter straps, and a top-row
collector needs one or two into its track. The R_L heads carry stacks 0.4 um wide with two cuts a
level, as many as their 0.6 mA needs.

Moving a line to another metal or further from a neighbour mostly moves its capacitance from one
net to another in Magic's model. What does cost is two parallel lines of different nets close
together on one metal (37 to 53 aF/um divided by their gap in um), so CP and CN straps are kept
at least 3 um apart. The failure note "Wiring capacitance of the drawn core over budget" gives the
trials behind these rules.

The DP track lies over the contacted end of the pair's drains, so a DP drain goes straight up into
it, while the DN drains pass under it on Metal1 to the DN track.

The pair and the bleed use copies of the kit's PCell with part of their contacts taken out. The
PCell contacts every source and drain over the whole finger, which puts each drain stripe 0.35 to
0.52 um from two source stripes along its full length. In our copies the drain stripes keep their
contacts at the far end of the finger only (three in the pair and in the bleed), and the source
stripes keep those at the gate end (all the others in the pair, five in the bleed). The source
bands run over the source part only. The active, poly and implants are the PCell's own, so LVS
sees the same devices.

## Changing sizes

Every group's size and count is a named value at the top of the script (PAIR_W, PAIR_PATTERN,
TAIL_COUNT, QUAD_UNITS, LOAD_W, LOAD_SEGMENTS, LOAD_PATTERN, BLEED_W, BLEED_PATTERN, the contact
counts, TRACK_SPACE, CHANNEL_SPACE, STUB_SHIFT, STRAP_PULL and the sizing currents),
and the placement is computed from the PCells the script gets back. QUAD_UNITS, the quad's row
count, must stay even, every MOS unit needs an even finger count (the units abut on shared
sources), each pattern needs one letter a unit and the two properties above, the bleed needs two
units for each quad column, and
LOAD_SEGMENTS must divide LOAD_W into widths the PCell accepts. The script stops with an assertion
where a change breaks one of these or a current limit.

## Results

Every figure in this table is from the extracted layout (Magic, C only), from `signoff run
signoff/core.toml` at commit 556cb80, with the quad in four rows.

| figure | value | limit |
|---|---|---|
| area (core.area_um2) | 2737 um2 | reported only |
| wiring capacitance on CP (row wiring_cp) | 19.67 fF | at most 15 fF, missed |
| wiring capacitance on CN (row wiring_cn) | 19.74 fF | at most 15 fF, missed |
| wiring capacitance on DP (row wiring_dp) | 16.30 fF | at most 10 fF, missed |
| wiring capacitance on DN (row wiring_dn) | 16.58 fF | at most 10 fF, missed |
| steered gain, RF pins to CP/CN at 2 GHz (row steered_gain) | 4.12 V/V at tt, 4.40 at ss_cold, 3.72 at ff_hot | at least 2.0 V/V |

DRC, LVS and the planted collector-landing fault pass at the same commit. The wiring figure is
every capacitor of the extracted core with one plate on the net, to ground and to other nets alike
(benches/post/wiring.tcl). With the eight-unit quad (commit d0ab984) CP and CN met their 15 fF with
14.69 and 14.85 fF, and DP and DN carried 11.50 and 11.79 fF. The sixteen-unit quad first gave
22.26, 22.21, 17.23 and 17.52 fF (commit 725d4c9). Those budgets were set for eight units. The
devices alone now bring about 3.8 fF to each IF net (eight npn13G2 collectors and four rppd ends)
and 6.7 fF to each emitter net (eight npn13G2 emitters and ten pair drain stripes), twice what the
npn13G2 cells brought before. The failure note "Wiring capacitance of the drawn core over budget"
records every attempt, where the rest of the capacitance sits and why the rows stay open. The
failure note "IF offset at the slow corners" tells why the quad doubled and how the peaking coil
took up the added capacitance.

Taking the termination out left all four wiring figures and the steered gain as they were at commit
d0ab984, to the digits printed. The resistors and the MIM sat under the tail, far from the IF and
emitter nets, and the RF feeds now run straight up from the pins. The cell lost 17 um of height
(2949 um2 before).

The whole mixer runs the extracted core in place of gm_stage, quad and if_load. The next table
compares it with the schematic core, which has no wire loads of its own since the core is drawn.
The extracted columns are from `signoff sim signoff/mixer.toml conversion ifbw --corner C` at commit
556cb80, and the schematic ones from the same command with `--schematic` at commit fbe48dd, whose
cells the core still has. The bandwidth is the worst over -20, 27 and 85 C, which is 85 C at every
corner.

| corner | conversion gain, extracted | schematic | IF bandwidth, extracted | schematic | IF peaking, extracted |
|---|---|---|---|---|---|
| tt | 7.02 dB | 7.50 dB | 8.29 GHz | 9.43 GHz | 0.013 dB |
| ss_cold | 7.39 dB | 7.98 dB | 6.76 GHz | 7.83 GHz | 0.011 dB |
| ff_hot | 6.14 dB | 6.60 dB | 9.77 GHz | 10.96 GHz | 0.177 dB |
| ss_hot | 3.33 dB | 4.26 dB | 8.91 GHz | 9.97 GHz | 0.023 dB |

The rows conv_gain (at least 1.5 dB), if_bw (at least 6 GHz) and if_peaking (at most 1.5 dB) hold
at every corner on the extracted core. The drawn wiring costs 0.46 to 0.93 dB of gain, the most at
ss_hot, and 1.06 to 1.19 GHz of bandwidth. The offset at ss_hot, the worst corner, is -29.0 to
23.4 mV for the mean less and plus three sigma of 30 samples (sigma 8.74 mV) on the extracted core
of commit 556cb80 (`signoff sim signoff/mixer.toml offset --corner ss_hot --samples 30 -j 2`),
within its 40 mV.

Commit fbe48dd gives, on its extracted core (`signoff sim signoff/mixer.toml stress --corner
C`), a least quad VCB of 83 mV (ss_hot) to 103 mV (ss_cold) at 2.375 V and -20 C, 60 mV for the
mean less three sigma of 30 samples at ss_cold, a largest lv MOS voltage of 1.13 V and a largest
HBT VCE of 1.40 V (both at ss_cold, 2.625 V). The sixteen units run at a lower VBE than eight,
which raised the quad's VCB by 3 to 13 mV over commit d0ab984. The headroom of the eight-unit
quad was about 10 mV less than with the bleed drawn as eight 3.5 um fingers a unit (commit
d5828c8). The bleed mirrors a VBP master of 4 um fingers, and units of four 7 um fingers take
about 2% less current than units of eight 3.5 um ones, so R_L takes more and V_L rises by 11 mV, to
0.487 V at tt (`signoff sim signoff/mixer.toml dc_point --corner tt --schematic` at commit d0ab984
with either finger count in if_load.sp). The operating point (dc_point) reads the tail node as the
core-level net X, whose name the extraction keeps.

## Kit traps and how the script handles them

- The nmos and pmos PCells draw no gate contact. Every unit gets a poly bar 0.3 um off the active,
  one contact and a Metal1 stub.
- KLayout's PCells load only with KLAYOUT_PATH set and the layout's technology_name set to sg13g2,
  and they take their parameters as strings such as '2u'. The script refuses to go on when a PCell
  comes back empty.
- The npn13G2 cell's substrate ring has no contacts. The script contacts the rings once, over the
  rings that neighbouring cells share at a pitch of 5.8 um by 6.21 um, so no two contacts overlap.
- Overlapping contact arrays where ring sides meet form contact bars, which the DRC refuses. The
  short sides of every ring stop their contacts short of the corners.
- A dummy MOS is the full PCell with its gate, drain and source on X, and a dummy resistor has
  both ends on VSS, so LVS drops them as shorted dummies and no node of theirs floats in
  simulation.
- Magic gives every rppd body its own net (net_X_Y in the extracted netlist), so the couplings to
  the R_L bodies (about 0.6 fF on CP and on CN) are counted in the wiring figures.
- The rppd PCell draws its silicide block 0.2 um beyond the body, and two blocks must be 0.42 um
  apart. The R_L segments stand 0.72 um apart to sit over the bleed units, so the script fills the
  gaps with silicide block and the blocks join.
- A cut array centred on an off-grid point came out with cuts of 0.185 or 0.195 um, which the DRC
  refuses, so every array is snapped to the 5 nm grid.
- Two via stacks of one net that overlap put cut on cut, which the DRC also refuses, so the
  channel's stacks are merged first, and a pair drain's pad beside an emitter strap is joined to it
  instead of leaving a notch.
