# Drawn Gilbert core

The core (gm_stage, quad and if_load) is one cell, `core`, drawn by `layout/core.py` from the
kit's device cells: the SG13_dev PCells nmos, pmos, rppd and cmim, and the npn13G2 cell of
sg13g2_pr.gds. `make layout` writes build/gds/core.gds, and `make layout-png` redraws
doc/core_layout.png from it. The script places and straps everything itself. It has no router,
so each strap is written out for this cell.

![core layout](core_layout.png)

## Floorplan

The cell is mirrored about one vertical axis (x = 0). RF enters at the bottom, the LO reaches the
quad bases from the sides, and CP, CN, TP and TN leave at the top. From the bottom up:

| block | what is placed | routing |
|---|---|---|
| termination | the 210 fF MIM on the axis, a 50 ohm rppd on each side of it under the RF pins | VCM_RF joins both resistors and the MIM top plate on Metal2; the MIM bottom plate drops to the VSS ring |
| tail | 16 units in two rows of eight, sources abutted, symmetric about the axis | VTAIL bus under each row, joined on Metal3 at the left; VSS and X on Metal2 over the active |
| RF pair | 10 units of two fingers a side in two rows, a dummy at each row end | gates outward to RFP/RFN buses, drains inward to the shared DP/DN buses |
| quad | 8 npn13G2 units in two rows of four on shared substrate rings | emitters down to DP/DN on Metal3, collectors up to CP/CN on Metal4, bases to two Metal2 tracks a row |
| bleed | 10 PMOS units of two fingers in two rows, in one n-well with its own n-tap ring | gates outward to VBP, drains inward to the shared CP/CN buses, VDD on Metal2 over the active |
| load | R_L as two parallel rppd segments a side in two rows, a dummy segment at each row end | CP/CN between the rows, TP/TN outside them |

A p-tap ring on Metal1 (VSS) surrounds the cell, and the npn rings are contacted and tied to it.
Every port is labelled on a pin shape in the top cell: RFP and RFN on Metal3 at the bottom edge,
QBP and QBN on Metal3 at the sides, CP and CN on Metal4 and TP and TN on Metal3 at the top edge,
VCM_RF on Metal2, VTAIL and VBP on Metal3, and VDD and VSS on their Metal1 rings.

## Matching

The pair, the bleed and the load use the same two-row checkerboard. Row 0 alternates the two sides
(P N P N ...) and row 1 is its complement, so each side's centroid is the centre of the array. With
an even count a side, the mirror about the axis also exchanges P and N. For example, the pair has
ten units a side, so row 0 is P N P N P N P N P N and every P unit has an N unit as its mirror
image. The bleed has five units a side, and with an odd count the middle column cannot mirror into
the other side, so the bleed is common centroid but its middle column is not mirrored.

Facing rows share their drain buses. Each row's drain stubs are shifted 0.25 um (0.3 um in the
bleed) to its own side of the stripe, so the stub to the far bus passes the other row's stub.

The quad's lower row is q1 q2 q3 q4 and its upper row is q4 q3 q2 q1, so each switch's two units lie
on a diagonal and the mirror maps q1 to q4 and q2 to q3. Under this mirror CP, CN, DP and DN swap
while QBP and QBN keep their place, which is the only mirror a Gilbert quad admits, because each
switch ties one RF side, one LO side and one IF side together. Each base net therefore runs as a
full-width track in both rows. An emitter strap of the upper row and a collector strap of the lower
row pass the other device 2 um inboard of its centre, so DP and DN get straps of equal total length
and so do CP and CN.

## Changing sizes

Every group's size and count is a named value at the top of the script (PAIR_W, TAIL_COUNT,
QUAD_UNITS, LOAD_W, LOAD_SEGMENTS, BLEED_W, BLEED_COUNT and so on), and the placement is computed
from the PCells the script gets back. The Metal3 lanes for X and RF are picked between the quad's
emitter straps, and the CP/CN exits and the VBP riser between the collector straps, so a new quad
count moves them with it. QUAD_UNITS must stay even, every MOS unit needs an even finger count
(the units abut on shared sources), and LOAD_SEGMENTS must divide LOAD_W into widths the PCell
accepts. The script stops with an assertion where a change breaks one of these.

## Results

Figures are from the extracted layout (Magic, C only) at commit 2be63a1, except the one marked as schematic.

| figure | value | limit | run |
|---|---|---|---|
| area (core.area_um2) | 3594 um2 (36.5 um x 97.1 um) | reported only | `signoff run signoff/core.toml` |
| wiring capacitance on CP | 20.3 fF | 15 fF | `signoff run signoff/core.toml`, row wiring_cp |
| wiring capacitance on CN | 20.2 fF | 15 fF | same run, row wiring_cn |
| wiring capacitance on DP | 18.9 fF | 10 fF | same run, row wiring_dp |
| wiring capacitance on DN | 18.5 fF | 10 fF | same run, row wiring_dn |
| steered gain, RF pins to CP/CN at 2 GHz | 3.11 V/V at tt, 3.36 at ss_cold, 2.75 at ff_hot | at least 2.0 V/V | same run, row steered_gain |

The schematic gives 3.16 V/V at tt for the same bench (`signoff sim signoff/core.toml core_gain
--corner tt --schematic`).

The wiring figure is every capacitor of the extracted core with one plate on the net, to ground and
to other nets alike (benches/post/wiring.tcl). None of the four budgets is met. The largest parts,
read from `signoff extract signoff/core.toml core` at the same commit, are listed below.

| net | largest couplings (fF) |
|---|---|
| DP | X 5.5, DN 4.5, VSS 3.5, RFP 1.3, QBP and QBN 0.9 each |
| CP | VDD 6.0, VSS 5.3, CN 4.9, VBP 1.3 |

Most of the coupling to X and to VDD sits inside the devices. The PCells draw a Metal1 stripe the
full height of every finger, so each drain stripe of the pair runs 0.35 um from two source stripes
on X, and each bleed drain stripe does the same against VDD. The coupling between the two sides
comes mostly from the shared bus gaps, where the stubs of facing rows run side by side. To meet the
budgets, the drains would need a lower stripe density (wider units with fewer stubs, or drain
contacts on part of the finger only) and separate bus pairs for the two rows. That is left for the
next layout pass, together with the new sizes from the gain work.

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
- A dummy MOS has its gate, drain and source on X, and a dummy resistor has both ends joined, so
  LVS drops them as shorted dummies.
