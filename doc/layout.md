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
| tail | 16 units in two rows of eight, sources abutted, symmetric about the axis | VTAIL bus under each row, joined on Metal3 at the left; VSS and X on Metal2 over the active; X rises on Metal3 to the pair |
| RF pair | one row of 20 units of two fingers, a dummy at each end, gates down | RFP/RFN buses on Metal2 under the row, fed on Metal3 from the pins; drains up to the DP track (Metal3) and the DN track (Metal2) |
| quad | 8 npn13G2 units in two rows of four on shared substrate rings | emitters down to the DP/DN tracks, collectors up on Metal4 to channel 1, bases to two Metal2 tracks a row |
| channel 1 | CP track on Metal2, CN track on Metal4 | quad collectors from below, lower bleed row from above |
| bleed | 8 PMOS units of eight fingers in two rows of four, one n-well with a tap strip at each side | gates face each other on one VBP bus; drains face out, the lower row to channel 1 and the upper row to channel 2; VDD on Metal2 bands to the tap strips |
| channel 2 | CP track on Metal4, CN track on Metal2 | upper bleed row from below, load from above |
| load | R_L as eight 2 um rppd segments in one row, a dummy segment at each end | CP/CN ends down to channel 2, TP/TN ends up to their Metal2 buses |

One Metal5 riser a side (CP at x = -9.6 um, CN at +9.6 um) runs from channel 1 through channel 2
to the top edge, in a gap of the load row. A p-tap ring on Metal1 (VSS) surrounds the cell, the
npn rings are contacted and tied to it, and the load dummies are tied to it on Metal1.

| port | metal | where |
|---|---|---|
| RFP, RFN | Metal3 | bottom edge |
| QBP, QBN | Metal3 | left and right of the quad |
| CP, CN | Metal5 | top edge |
| TP, TN | Metal3 | top edge |
| VCM_RF | Metal2 | above the MIM |
| VTAIL | Metal3 | left of the tail |
| VBP | Metal2 | on the VBP bus at the axis |
| VDD | Metal1 | right tap strip of the n-well |
| VSS | Metal1 | ring, bottom edge |

## Matching

The pair and the load each sit in one row. A row pattern must do two things: the mirror about the
axis must exchange the two sides, and both sides must have the same centroid. The pair's pattern
(PAIR_PATTERN) is `PNPNPNNPNN PPNPPNPNPN`. Position k and position 19 - k always hold opposite
sides, so the mirror exchanges P and N, and the P positions add up to 95, which puts their centroid
at 9.5, the centre of the row, like that of the N positions. Runs are at most two long. The load
uses `NPPNPNNP` (LOAD_PATTERN) in the same way. Not every count has such a pattern: an odd count
a side has none, and neither has a count of two, which is why R_L is drawn as four 2 um segments a
side and the pair keeps units of two fingers (ten a side).

The bleed is a checkerboard of two rows of four, row 0 being CP CN CP CN and row 1 its
complement, so each side takes both diagonals of the array and the mirror exchanges the sides.
The tail's two rows are symmetric about the axis.

The quad's lower row is q1 q2 q3 q4 and its upper row is q4 q3 q2 q1, so each switch's two units
lie on a diagonal and the mirror maps q1 to q4 and q2 to q3. Under this mirror CP, CN, DP and DN
swap while QBP and QBN keep their place, which is the only mirror a Gilbert quad admits, because
each switch ties one RF side, one LO side and one IF side together. Each base net therefore runs
as a full-width track in both rows. The upper row's emitter straps pass the lower device 2 um
outboard of its centre, and the lower row's collector straps pass the upper device 2 um inboard,
so no emitter strap runs under a collector strap. Each of DP, DN, CP and CN gets two short and two
long straps of the same lengths, apart from the 1.3 um between the two tracks they land on.

## IF and emitter wiring

The drawn wiring on CP, CN, DP and DN is what the budget limits, and in Magic's model a narrow wire
costs 60 to 90 aF/um whatever its width, most of it fringe, so the floorplan keeps these nets
short. The quad's collectors meet the lower bleed row in channel 1, right above the quad, and its
emitters meet the pair drains on two tracks right under it. Where a stub to the far track crosses
the near one, the two tracks lie on different metals, and channels 1 and 2 swap the metals so that
CP and CN see the same mix. A load segment's CP/CN stub lands away from the bleed's Metal2 stubs
that pass through channel 2 (the script picks the spot).

The pair and the bleed use copies of the kit's PCell with part of their contacts taken out. The
PCell contacts every source and drain over the whole finger, which puts each drain stripe 0.35 to
0.52 um from two source stripes along its full length. In our copies the drain stripes keep their
contacts at the far end of the finger only (three in the pair, two in the bleed), and the source
stripes keep those at the gate end (all the others in the pair, three in the bleed). The source
bands run over the source part only. The active, poly and implants are the PCell's own, so LVS
sees the same devices. A pair drain contact carries about 0.13 mA and a bleed drain contact about
0.07 mA. Current density is not checked by our sign-off.

## Changing sizes

Every group's size and count is a named value at the top of the script (PAIR_W, PAIR_PATTERN,
TAIL_COUNT, QUAD_UNITS, LOAD_W, LOAD_SEGMENTS, LOAD_PATTERN, BLEED_W, BLEED_COUNT, the contact
counts and TRACK_SPACE), and the placement is computed from the PCells the script gets back.
QUAD_UNITS must stay even, every MOS unit needs an even finger count (the units abut on shared
sources), each pattern needs one letter a unit and the two properties above, and LOAD_SEGMENTS
must divide LOAD_W into widths the PCell accepts. The script stops with an assertion where a
change breaks one of these.

## Results

Every figure in this table is from the extracted layout (Magic, C only), from `signoff run
signoff/core.toml` at commit 32ad976 (the wiring and the area are unchanged since commit e2e7ae0).

| figure | value | limit |
|---|---|---|
| area (core.area_um2) | 2959 um2 (36.5 um x 79.9 um) | reported only |
| wiring capacitance on CP (row wiring_cp) | 15.87 fF | at most 15 fF, missed |
| wiring capacitance on CN (row wiring_cn) | 14.87 fF | at most 15 fF |
| wiring capacitance on DP (row wiring_dp) | 10.64 fF | at most 10 fF, missed |
| wiring capacitance on DN (row wiring_dn) | 11.24 fF | at most 10 fF, missed |
| steered gain, RF pins to CP/CN at 2 GHz (row steered_gain) | 4.12 V/V at tt, 4.40 at ss_cold, 3.70 at ff_hot | at least 2.0 V/V |

The schematic gives 4.21 V/V of steered gain at tt (`signoff sim signoff/core.toml core_gain
--corner tt --schematic` at the same commit). The wiring figure is every capacitor of the extracted core with one
plate on the net, to ground and to other nets alike (benches/post/wiring.tcl). Three attempts to
bring all four within budget are recorded in the failure note "Wiring capacitance of the drawn core
over budget", which lists what is left.

The whole mixer runs the extracted core in place of gm_stage, quad and if_load. The next table
compares it with the schematic core, which has no wire loads of its own since the core is drawn.
The extracted figures are from `signoff run signoff/mixer.toml` at commit 4091eaf, the schematic
ones from `signoff sim signoff/mixer.toml conversion ifbw --corner C --schematic` at the same
commit. The bandwidth is the worst over -20, 27 and 85 C, which is 85 C at every corner.

| corner | conversion gain, extracted | schematic | IF bandwidth, extracted | schematic | IF peaking, extracted |
|---|---|---|---|---|---|
| tt | 6.83 dB | 7.15 dB | 9.18 GHz | 10.28 GHz | 0.013 dB |
| ss_cold | 7.06 dB | 7.51 dB | 7.46 GHz | 8.48 GHz | 0.011 dB |
| ff_hot | 6.01 dB | 6.27 dB | 10.96 GHz | 12.09 GHz | 0.046 dB |
| ss_hot | 3.04 dB | 3.69 dB | 9.98 GHz | 11.00 GHz | 0.014 dB |

The rows conv_gain (at least 1.5 dB), if_bw (at least 6 GHz) and if_peaking (at most 1.5 dB) hold
at every corner on the extracted core. The drawn wiring costs 0.3 to 0.65 dB of gain, the most at
ss_hot, and 1 to 1.1 GHz of bandwidth.

The same run gives, on the extracted core, a least quad VCB of 89 mV (ss_hot) to 101 mV
(ss_cold) at 2.375 V and -20 C, 56 mV for the mean less three sigma of 30 samples at ss_cold, a
largest lv MOS voltage of 1.12 V and a largest HBT VCE of 1.43 V (both at ss_cold, 2.625 V). The
operating point (dc_point) reads the tail node as the core-level net X, whose name the extraction
keeps.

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
