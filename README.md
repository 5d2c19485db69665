# asapeak-mixer

A 24 GHz downconversion mixer IP for the receiver of a 24 GHz ISM-band radio, on IHP SG13G2.
RF is 24 GHz, LO 22 GHz at -6 dBm available and IF 2 GHz, and every port is 100 ohm
differential. The mixer is a BiCMOS Gilbert cell: an sg13_lv NMOS pair converts the RF voltage
to current, an npn13G2 quad switches it, a poly load with shunt peaking and a PMOS bleed turns
it back into voltage, and emitter followers drive the IF load. A CML buffer drives the quad,
and a mirror network biases everything from a 100 uA reference.

```
 VDD ──┬──────────────────┬─────────────────────────┬────────────────────┐
       │   lpeak x2 (double-pi model, off the core)  R_EC               bias ◄── IREF 100 uA
       │   if_load: R_L x2 and PMOS bleed ◄── VBP    │                    │ VTAIL VCM_RF VCM_LO
   lo_buffer           │ CP/CN ──────────────────► ef_out ──► IFP/IFN     │ VB_LO VB_EF VBP
 LOP/LON ──► QBP/QBN ─► quad: 16 x npn13G2 Nx=1, common centroid          │
 (100 ohm term)        │ DP/DN                                             │
 RFP/RFN ─► rf_term ─► gm_stage: NMOS pair and tail ◄─────────────────────┘
                       │
 VSS ──────────────────┴─────────────────────────────────────────────────────
 Gilbert core (cells/core.sp): gm_stage, quad and if_load; rf_term (100 ohm) is off the core
```

| port | kind | level |
|---|---|---|
| VDD, VSS | supply | 2.375 to 2.625 V, -20 to 85 C |
| RFP, RFN | RF input, 100 ohm differential, terminated on chip | 24 GHz, DC set inside |
| LOP, LON | LO input, 100 ohm differential, terminated on chip | 22 GHz, -6 dBm available, DC set inside |
| IFP, IFN | IF output, emitter followers | 2 GHz into 100 ohm differential, DC coupled |
| IREF | bias input | 100 uA sunk by the IP from a reference fed from VDD |

## Results

The whole mixer runs its Gilbert core as the extracted layout of `layout/core.py` (Magic, C only),
and the LO buffer, followers, bias and peaking coils from their schematics, which are never
drawn. Every figure below is from `signoff run signoff/mixer.toml` at commit d0ab984, so "extracted"
here means that extracted core in the whole mixer. The signoff table labels these figures
"schematic", which is listed as a tool row in signoff/pending. A row with conditions gives its worst
value over them at each corner.

| row | limit | tt | ss_cold | ff_hot | ss_hot | source |
|---|---|---|---|---|---|---|
| conversion gain (conv_gain, function_tt at tt) | >= 1.5 dB | 6.89 dB | 7.10 dB | 6.09 dB | 3.13 dB | extracted |
| input P1dB (ip1db) | >= -18 dBm | -7.7 dBm | -8.0 dBm | -6.5 dBm | -5.2 dBm | extracted |
| IIP3, two tones 10 MHz apart (iip3) | >= -9 dBm | 4.84 dBm | 4.64 dBm | 5.95 dBm | 7.08 dBm | model, fitted at the corner |
| IF 3 dB bandwidth, quad steered, -20/27/85 C (if_bw) | >= 6 GHz | 9.30 GHz | 7.55 GHz | 11.05 GHz | 10.07 GHz | extracted |
| IF peaking, quad steered, -20/27/85 C (if_peaking) | <= 1.5 dB | 0.013 dB | 0.011 dB | 0.065 dB | 0.015 dB | extracted |
| IF DC offset, mean plus and less 3 sigma, 30 samples (dc_offset) | within 40 mV | -30.7 to 33.5 mV | | | | extracted, mismatch |
| power (power) | <= 52 mW | 49.7 mW (19.9 mA) | | | | extracted |
| model gain less transistor gain (model_gain) | within 1 dB | +0.04 dB | +0.03 dB | +0.05 dB | +0.05 dB | model against extracted |
| quad collector above base, 2.375 V, -20 C (quad_headroom) | >= 0 V | 89 mV | 90 mV | 87 mV | 80 mV | extracted |
| largest lv MOS voltage, 2.625 V, -20/85 C (mos_stress) | <= 1.2 V | 1.06 V | 1.12 V | 1.08 V | 1.08 V | extracted |
| largest HBT VCE, 2.625 V, -20/85 C (hbt_stress) | <= 1.5 V | 1.39 V | 1.42 V | 1.35 V | 1.33 V | extracted |
| DSB noise figure, stretch (nf_dsb) | <= 12 dB | 11.5 dB | 11.0 dB | 12.5 dB | 14.3 dB | extracted, .noise estimate |
| quad headroom, mean less 3 sigma of 30 samples (quad_headroom_mismatch, project row) | >= 0 V | | 38 mV | | | extracted, mismatch |

The quad has since gone from eight to sixteen units, and the peaking coil has grown by 1.2 times
to take up the added capacitance (commit fbe48dd). That brings the offset within its limit at
every corner, 25.4 mV at worst (ss_hot), where the eight-unit quad gave 43.7 mV. Until the next
full run, the figures of that design at every corner are in the failure note "IF offset at the
slow corners", from `signoff sim` of each bench at that commit.

The pair's least VDS at rated input and 2.375 V, printed beside the stress rows, is 0.46 V at tt,
0.39 V at ss_cold (VDSAT 0.29 V), 0.54 V at ff_hot and 0.54 V at ss_hot. The noise figure is an
estimate: the steered output noise of `.noise` is referred to the conversion gain that the same
bench measures at that corner, so the mixer's noise while switching is taken as its steered
noise, and the quad's noise during the LO edges is left out. It misses the 12 dB stretch row at
ff_hot and ss_hot, which gates nothing.

The RF input match (row s11, at most -10 dB for the worse of 24.0 and 24.25 GHz, quad steered)
came after that run, together with the move of the termination out of the core into its own cell,
rf_term. It was run alone with `signoff sim signoff/mixer.toml s11 --corner C` at commit 368e438,
on the extracted core, and gives -10.65 dB at tt, -10.19 dB at ss_cold, -11.03 dB at ff_hot and
-10.89 dB at ss_hot. The margin is thin where the poly is high-resistance, and the page "RF input
match" gives the figures at the corner crossings and the shunt coil lrf that the quadrature mixer
will need for two cores on one input. The conversion gain at tt of the same commit is 6.89 dB, as
in the table.

The drawn core alone is judged by `signoff run signoff/core.toml` at commit 368e438, all from the
extracted layout. Moving the termination out left every figure but the area as it was at d0ab984.

| row | limit | result |
|---|---|---|
| DRC (kit deck) and LVS | zero errors, match | pass |
| steered gain, RF pins to CP/CN at 2 GHz, tt, ss_cold and ff_hot (steered_gain) | >= 2.0 V/V | 3.74 V/V at worst |
| wiring capacitance on CP and CN (wiring_cp, wiring_cn) | <= 15 fF | 14.69 fF and 14.85 fF |
| wiring capacitance on DP and DN (wiring_dp, wiring_dn) | <= 10 fF | 11.50 fF and 11.79 fF |
| area (core.area_um2) | reported only | 2315 um2 (36.9 um x 62.8 um) |

With the sixteen-unit quad (commit fbe48dd) the core carries 22.26 fF on CP, 22.21 fF on CN,
17.23 fF on DP and 17.52 fF on DN, so the CP and CN rows are missed as well, and the steered gain
is 3.71 V/V at worst. The page "Drawn Gilbert core" has the figures. The wiring is sized for the
kit's current-density limits, which our sign-off does not check, so the layout script asserts
them itself. The wiring rows of DP and DN are missed after five recorded
attempts and stay open (failure note "Wiring capacitance of the drawn core over budget"). The page "Drawn Gilbert core" describes
the floorplan and matching, with its picture. The corner crossings, the 200-sample offset run, the
design review and the notes on each design failure are in doc/, each under its own title.

The model rows come from model/mixer.va, fitted at each corner by the `model` bench from block
runs on the extracted core and compared with the whole mixer's conversion bench (the page
"Verilog-A model"). The datasheet ("asapeak-mixer datasheet") gathers every row at every corner with the
plots of `make datasheet`.

What is still open, with its reason, is listed in signoff/pending: the DP and DN wiring rows, the
noise stretch row, the RF pair's density, and signoff's netlist label. The pair runs at 0.10 mA/um rather than at its peak-fT density, because
the kit's NMOS reaches that peak only above the 1.2 V stress limit (the device figures page,
section "RF pair").

The mixer has no logic, so the logic bench, reset test and OpenROAD flow of the specification do
not apply. It has no feedback loop and no self-biased block (every bias is a mirror of IREF), so
no stability or start-up row applies.

## Quadrature LO path

The quadrature mixer (mixer_iq) runs two cores on one RF input, each quad from its own LO phase.
Its LO path is held to its rows by `signoff/mixer_iq.toml`.

```
 LOP/LON ─► lo_buffer (preamp, as in the single mixer) ─► lo_ef ─► lo_ppf ─┬─► lo_drv I ─► quad of core I
                 lo_coil across the preamp's outputs                       └─► lo_drv Q ─► quad of core Q
```

| block | design |
|---|---|
| lo_coil | 0.95 nH in series (1.05 nH differential at 22 GHz), Q 9.8, across the preamp's outputs; a lumped double-pi model like lpeak and lrf, off every drawn block |
| lo_ef | Nx=4 followers on three VB_LO units a side (1.4 mA) behind 316 ohm, a shared 206 ohm collector drop; 55 fF MIMs from the preamp's outputs to VDD, part of the tank |
| lo_ppf | two RC stages of 216 ohm rppd with 39 and 27 fF MIMs (poles at 19.0 and 27.4 GHz); only two inputs of the first stage are driven and the other two meet at the common mode, so that stage is an RC-CR pair and the quadrature holds at any RC |
| lo_drv | 300 fF input MIMs; a gain stage (four Nx=1 units at 0.84 mA a side on 1.75 VB_LO units behind 407 ohm, 967 ohm loads, split tails with 1.6 kohm and 1 pF between them) whose bases take its own collectors' common mode; then the output stage of lo_buffer (R_LO, R_CM, six tail units) with two Nx=1 units a side |

The coil resonates the 115 fF on each of the preamp's outputs, so the preamp, which already
switches, delivers nearly twice the swing it gives into its RC load (0.41 against 0.23 V at
ss_hot). The tank sits before the split into I and Q, so its phase, which follows every
capacitor on those nodes, moves both paths alike. The drivers keep resistive loads for the same
reason: a coil on their gain stage would give its gain at a third of the current, but the kit
draws a 10% area mismatch on every output-pair unit, and a tank turns that capacitance error
into I/Q phase (4.6 deg sigma at ss_hot in a small-signal mismatch run, against about 0.5 deg
with resistors). With two output units a side the gain stage drives 36 fF a side.

Harmonics need care at this swing. The preamp's outputs carry a third harmonic and a common-mode
second harmonic, which the filter passes unequally to I and Q and the limiting drivers turn into
phase. The 55 fF MIMs in lo_ef are part of the tank and keep the third harmonic near 3%. The
followers' sinks put enough drain capacitance on their outputs to cut them off and add common
mode, and the gain stage's sinks turn that common mode into phase, so resistors sit between the
followers and their sinks and between the gain stage's emitters and its sinks. The gain stage is
also degenerated at DC, because its offset otherwise unbalanced the DC-coupled output pair under
mismatch. All three are described in the failure notes of doc/failures. The gain stage's bias loop
(bases from the collectors' midpoint) has a loop gain far below one, since the pair's common mode
is fed by a current-source tail, so it has one operating point. The path needs no new bias net:
the followers and both driver stages use VB_LO units, and VCM_LO still feeds the preamp alone. It
draws 31 tail units, and mixer_iq takes 117.2 mW at tt.

The bench `lo_quadrature` runs the preamp with its coil, lo_ef, lo_ppf and two lo_drv into two
whole cores, beside the single mixer's lo_buffer into a third, on one bias cell, with the LO
stepped from -6 to -9 and -3 dBm. Its post reads Fourier phasors over five whole LO periods at
the end of each level. The phase error is the phase of the Q quad bases less that of the I
bases, less 90 deg (Q leads I). A run takes about 25 s. Figures from `signoff sim
signoff/mixer_iq.toml lo_quadrature --corner C`, nominal with `--samples 0` and under mismatch
with `--samples 30 -j 2`, at commit 7ca5d5d (schematic LO path, extracted cores):

| row | limit | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|---|
| LO phase error, Q less I less 90 deg (lo_phase) | within +-2 deg | +0.08 | +0.78 | -0.65 | +0.73 |
| smaller I/Q swing over the single mixer's (lo_swing_ratio) | >= 0.95 | 1.130 | 1.076 | 1.185 | 0.991 |
| I swing change, LO -9 to -3 dBm (lo_limiting) | within +-1 dB | 0.27 | 0.24 | 0.33 | 0.72 |
| phase error, mean -+ 3 sigma of 30 samples (lo_phase_mismatch) | within +-3 deg | -1.34 to +1.75 | -0.47 to +2.25 | -2.25 to +1.26 | -0.72 to +2.44 |

The quads get more swing than the single mixer's at every corner but ss_hot (0.288 against 0.255 V
at tt, 0.209 against 0.211 V at ss_hot), and the Q swing exceeds the I swing by 0.14 to 0.26 dB.
Their D_LO is 0.896 V at tt against 0.892 V for the single mixer's LO buffer, and within 20 mV of
it at every corner (0.903 against 0.883 V at ss_cold, where the gain stage's sinks have 0.26 V).

The mixer_iq rows that the LO path sets, from `signoff sim signoff/mixer_iq.toml BENCH --corner C`
at the same commit, `-j 2` over the corners:

| row | limit | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|---|
| conversion gain, I and Q (conv_gain_i, conv_gain_q) | >= 1.5 dB | 7.05, 7.04 | 7.34, 7.35 | 6.25, 6.23 | 3.12, 3.19 |
| IF phase error (iq_phase) | within +-2 deg | +0.24 | -0.27 | +0.59 | -0.59 |
| I/Q gain imbalance (iq_gain_imbalance) | <= 0.3 dB | 0.01 | 0.01 | 0.02 | 0.08 |
| power (power_iq) | <= 120 mW at tt | 117.2 | | | |
| IF offset, mean -+ 3 sigma of 30 samples (dc_offset_i, dc_offset_q) | within +-40 mV | | | | -32.0 to +24.0, -25.8 to +25.1 |
| quad headroom, at 2.375 V and -20 C (quad_headroom_iq) | >= 0 V | | 0.116 | 0.085 | |
| lv MOS stress, at 2.625 V, -20 and 85 C (mos_stress_iq) | <= 1.2 V | | 1.116 | 1.081 | |
| HBT VCE, at 2.625 V, -20 and 85 C (hbt_stress_iq) | <= 1.5 V | | 1.400 | 1.319 | |

The offset ran at ss_hot alone, where the weak LO of the earlier drivers put it at -41.6 mV, and
the stress rows at ss_cold and ff_hot. The planted fault lo_ppf_swap (one branch of the filter
with its resistor and capacitor exchanged) moves the phase error to +9.3 to +12.0 deg over the
corners and fails lo_phase (the same command with the fault's patch applied).

## Commands

    make              # the whole mixer at the typical corner; CORNER=ss_cold, ff_hot or ss_hot
    make check        # tests of our own measurements, the layout, then signoff run on each configuration
    make layout       # build/gds/core.gds from layout/core.py (GDS is never committed)
    signoff sim signoff/mixer_iq.toml lo_quadrature --corner tt   # the quadrature LO path at one corner
    make layout-png   # redraw doc/core_layout.png from the GDS
    make crossings    # every block bench at the corner crossings, 40 min with JOBS=7, writes doc/crossings.md
    make offset-long  # the offset bench on 200 mismatch samples at CORNER (tt), about 13 min with JOBS=2
    make model-records  # the fitted model swept from -40 to 0 dBm at each corner, writes doc/model-records.md
    make datasheet    # the datasheet's tables from the last signoff runs, and its plots

`make devices` and `make blocks` run the design testbenches. CI runs `.ci/run`, which installs
what it needs and calls `make check`; `make crossings`, `make offset-long` and `make model-records` are too
long for CI and were run once, as their pages say.

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off. `signoff run signoff/mixer.toml` runs every testbench at every corner and holds each figure to its row; `signoff run signoff/core.toml` runs DRC, LVS and the extraction of the drawn core. Its last line is the verdict, and only SIGNOFF PASS is signed off. |
| ngspice 45 | all simulation, with the PDK's OSDI models |
| OpenVAF | compiles model/mixer.va to OSDI in the model bench's run folder |
| gnuplot (Debian's gnuplot-nox) | the datasheet's plots, installed by `make datasheet` |
| KLayout | draws the core with the PDK's PCells (layout/core.py) and its picture |
| IHP SG13G2 PDK | under $PDK_ROOT/ihp-sg13g2 |
| tclsh 8.6 with tcltest and tcllib | the post scripts in benches/post, the model bench, the records and datasheet generators, and their tests |
| make, patch | the entry points, and the planted faults |

## Layout of the project

| folder | holds |
|---|---|
| cells/ | one block a file; core.sp and mixer.sp wire them |
| benches/ | ngspice testbenches; post/ holds the Tcl measurements, model/ the model bench with its block decks |
| model/ | the Verilog-A model |
| layout/ | the core's layout script and its picture script |
| signoff/ | mixer.toml, the locked mixer.limits.toml, core.toml, mixer_iq.toml (the quadrature LO path), pending |
| crossings/ | the configuration and scripts of make crossings |
| tests/ | tests of the measurements, their inputs (cases/) and the planted faults (faults/) |
| doc/ | the datasheet, device figures, the layout, the model and its records, crossings, offset, the design review, notes on design failures; plots/ holds the gnuplot scripts |
