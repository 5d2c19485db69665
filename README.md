# asapeak-mixer

A 24 GHz downconversion mixer IP for the receiver of a 24 GHz ISM-band radio, on IHP SG13G2.
RF is 24 GHz, LO 22 GHz at -6 dBm available and IF 2 GHz, and every port is 100 ohm
differential. The mixer is a BiCMOS Gilbert cell: an sg13_lv NMOS pair converts the RF voltage
to current, an npn13G2 quad switches it, a poly load with shunt peaking and a PMOS bleed turns
it back into voltage, and emitter followers drive the IF load. A CML buffer drives the quad,
and a mirror network biases everything from a 100 uA reference.

The IP has three top cells built from the same blocks: the single mixer (cells/mixer.sp), the
quadrature mixer mixer_iq (cells/mixer_iq.sp), which runs two cores on one RF input from a
quadrature LO path, and the image-reject mixer mixer_ir (cells/mixer_ir.sp), which sums the two
paths of mixer_iq in an IF polyphase filter.

## Single mixer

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
| RFP, RFN | RF input, 100 ohm differential, terminated on chip | 24 GHz, rated input -18 dBm available, DC set inside |
| LOP, LON | LO input, 100 ohm differential, terminated on chip | 22 GHz, -6 dBm available, DC set inside |
| IFP, IFN | IF output, emitter followers | 2 GHz into 100 ohm differential, DC coupled |
| IREF | bias input | 100 uA sunk by the IP from a reference fed from VDD |

### Results

The whole mixer runs its Gilbert core as the extracted layout of `layout/core.py` (Magic, C only),
and rf_term, the LO buffer, followers, bias and peaking coils from their schematics. Every figure
below is from `signoff run signoff/mixer.toml` in `make check` at commit ffd3d9f, run by `.ci/run` on a
clean clone, which ends SIGNOFF PASS, so "extracted" here means that extracted core in the whole mixer. The signoff table
labels these figures "schematic", which is listed as a tool row in signoff/pending. A row with
conditions gives its worst value over them at each corner.

| row | limit | tt | ss_cold | ff_hot | ss_hot | source |
|---|---|---|---|---|---|---|
| conversion gain (conv_gain, function_tt at tt) | >= 1.5 dB | 7.02 dB | 7.40 dB | 6.14 dB | 3.33 dB | extracted |
| input P1dB (ip1db) | >= -18 dBm | -7.7 dBm | -8.3 dBm | -6.6 dBm | -5.2 dBm | extracted |
| IIP3, two tones 10 MHz apart (iip3) | >= -9 dBm | 3.18 dBm | 3.32 dBm | 3.92 dBm | 4.78 dBm | model, fitted at the corner |
| IF 3 dB bandwidth, quad steered, -20/27/85 C (if_bw) | >= 6 GHz | 8.29 GHz | 6.76 GHz | 9.77 GHz | 8.91 GHz | extracted |
| IF peaking, quad steered, -20/27/85 C (if_peaking) | <= 1.5 dB | 0.013 dB | 0.011 dB | 0.177 dB | 0.023 dB | extracted |
| IF DC offset, mean less and plus 3 sigma of 30 samples (dc_offset) | within 40 mV | -22.1 to 18.0 mV | -25.4 to 20.2 mV | -21.4 to 17.8 mV | -29.1 to 23.5 mV | extracted, mismatch |
| power (power) | <= 52 mW | 49.7 mW | | | | extracted |
| model gain less transistor gain (model_gain) | within 1 dB | +0.08 dB | +0.06 dB | +0.09 dB | +0.09 dB | model against extracted |
| quad collector above base, 2.375 V, -20 C (quad_headroom) | >= 0 V | 97 mV | 103 mV | 89 mV | 83 mV | extracted |
| largest lv MOS voltage, 2.625 V, -20/85 C (mos_stress) | <= 1.2 V | 1.06 V | 1.13 V | 1.08 V | 1.09 V | extracted |
| largest HBT VCE, 2.625 V, -20/85 C (hbt_stress) | <= 1.5 V | 1.38 V | 1.40 V | 1.35 V | 1.32 V | extracted |
| DSB noise figure, stretch (nf_dsb) | <= 12 dB | 11.4 dB | 10.7 dB | 12.5 dB | 14.2 dB | extracted, .noise estimate |
| RF input S11, worse of 24.0 and 24.25 GHz, quad steered (s11, project row) | <= -10 dB | -10.95 dB | -10.51 dB | -11.28 dB | -11.20 dB | extracted |
| quad headroom, mean less 3 sigma of 30 samples (quad_headroom_mismatch, project row) | >= 0 V | | 58 mV | | | extracted, mismatch |

The offset is held at every corner now, and it is worst at ss_hot, where the LO swing at the quad
is smallest. The 200 samples of `make offset-long CORNER=ss_hot` give -28.6 to 29.1 mV there
(page "IF offset over 200 mismatch samples"). The pair's least VDS at rated input and 2.375 V,
printed beside the stress rows, is 0.47 V at tt, 0.41 V at ss_cold (VDSAT 0.29 V), 0.54 V at
ff_hot and 0.57 V at ss_hot. The noise figure is an estimate: the steered output noise of `.noise`
is referred to the conversion gain that the same bench measures at that corner, so the mixer's
noise while switching is taken as its steered noise, and the quad's noise during the LO edges is
left out. It misses the 12 dB stretch row at ff_hot and ss_hot, which gates nothing.

The RF termination is the cell rf_term, off the core, so that mixer_iq can feed two cores from
one termination. The single mixer meets the s11 row without a coil, with a thin margin where the
poly is high-resistance and the die is cold (page "RF input match").

### Drawn core

The drawn core alone is judged by `signoff run signoff/core.toml` in the same `make check`, all
from the extracted layout. It ends SIGNOFF OPEN on its four wiring rows, which are listed.

| row | limit | result |
|---|---|---|
| DRC (kit deck) and LVS | zero errors, match | pass |
| steered gain, RF pins to CP/CN at 2 GHz, tt, ss_cold and ff_hot (steered_gain) | >= 2.0 V/V | 3.72 V/V at worst (ff_hot) |
| wiring capacitance on CP and CN (wiring_cp, wiring_cn) | <= 15 fF | 19.67 fF and 19.74 fF, missed |
| wiring capacitance on DP and DN (wiring_dp, wiring_dn) | <= 10 fF | 16.30 fF and 16.58 fF, missed |
| area (core.area_um2) | reported only | 2737 um2 |

The sixteen-unit quad that holds the offset brought twice the devices to the IF and emitter nets,
and the wiring is sized for the kit's current-density limits, which our sign-off does not check,
so the layout script asserts them itself. The four wiring rows stay open after eight recorded
attempts (failure note "Wiring capacitance of the drawn core over budget"). Every whole-mixer row
above is met on this extraction, so the extra capacitance costs margin but no row. The page
"Drawn Gilbert core" describes the floorplan and matching, with its picture. The corner
crossings, the 200-sample offset run, the design review and the notes on each design failure are
in doc/, each under its own title.

The model rows come from model/mixer.va, fitted at each corner by the `model` bench from block
runs on the extracted core and compared with the whole mixer's conversion bench (the page
"Verilog-A model"). Its third-order term comes from a single-tone sweep of the core with its load
in place. `make twotone-record` at commit a46380d puts the model's IIP3 within 0.3 dB of a
transistor two-tone of the extracted mixer at every corner, tones 50 MHz apart (page "IIP3
record"). The datasheet ("asapeak-mixer datasheet") gathers every row at every corner
with the plots of `make datasheet`.

## Quadrature mixer (mixer_iq)

```
 RFP/RFN ─► rf_term + lrf ─┬─► core I ─► lpeak x2, ef_out I ─► IFIP/IFIN
                           └─► core Q ─► lpeak x2, ef_out Q ─► IFQP/IFQN
 LOP/LON ─► lo_buffer + lo_coil ─► lo_ef ─► lo_ppf ─┬─► lo_drv I ─► quad of core I
                                                      └─► lo_drv Q ─► quad of core Q
 bias ◄── IREF 100 uA
```

The two cores are the drawn core of the single mixer. One rf_term terminates the shared RF pins,
and lrf, a centre-tapped shunt coil (0.555 nH differential, Q 10.1 at 24 GHz, a lumped model
like lpeak), tunes out the gate capacitance of both pairs (page "RF input match"). Each core
drives its own two peaking coils and follower pair. The ports are those of the single mixer with
two IF outputs, IFIP/IFIN and IFQP/IFQN.

The Q quad's LO leads the I quad's by 90 degrees, so for RF above the LO (the wanted band, 24.0 to
24.25 GHz) the Q output lags the I output by 90 degrees at the IF, and for RF below the LO it
leads. The conversion bench prints the lead (q_lead_deg, -89.75 deg at tt) and its phase row is
written against that sign, so a swapped path reads as 180 degrees of error.

### Results

Every figure below is from `signoff run signoff/mixer_iq.toml` in the same `make check` at commit
ffd3d9f, which ends SIGNOFF PASS. Both cores are the extracted layout; rf_term, lrf, the coils,
followers, bias and the whole LO path run from their schematics. A row with conditions gives its
worst value over them at each corner.

| row | limit | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|---|
| conversion gain, I and Q (conv_gain_i, conv_gain_q) | >= 1.5 dB | 7.04, 7.03 dB | 7.30, 7.31 dB | 6.29, 6.24 dB | 2.98, 3.06 dB |
| I/Q gain imbalance (iq_gain_imbalance) | <= 0.3 dB | 0.016 dB | 0.013 dB | 0.048 dB | 0.080 dB |
| I/Q phase error at the IF, Q less I plus 90 deg (iq_phase) | within 2 deg | +0.32 deg | -0.43 deg | +0.82 deg | -0.64 deg |
| I/Q phase error, mean less and plus 3 sigma of 30 samples (iq_phase_mismatch) | within 3 deg | -1.10 to +1.71 deg | | | |
| input P1dB, I and Q (ip1db_i, ip1db_q) | >= -18 dBm | -7.7, -7.7 dBm | -8.2, -8.3 dBm | -6.6, -6.5 dBm | -5.2, -5.3 dBm |
| RF input S11, worse of 24.0 and 24.25 GHz, quads at rest (s11_iq) | <= -10 dB | -22.6 dB | -25.9 dB | -19.4 dB | -19.3 dB |
| IF DC offset of I, mean less and plus 3 sigma of 30 samples (dc_offset_i) | within 40 mV | -22.2 to 17.1 mV | -27.1 to 20.4 mV | -20.5 to 16.0 mV | -33.3 to 25.0 mV |
| IF DC offset of Q, the same (dc_offset_q) | within 40 mV | -19.2 to 19.0 mV | -23.2 to 22.7 mV | -17.6 to 17.7 mV | -26.9 to 26.1 mV |
| power (power_iq) | <= 120 mW | 117.4 mW (47.0 mA) | | | |
| quad collector above base, 2.375 V, -20 C (quad_headroom_iq) | >= 0 V | 97 mV | 116 mV | 86 mV | 84 mV |
| largest lv MOS voltage, 2.625 V, -20/85 C (mos_stress_iq) | <= 1.2 V | 1.05 V | 1.12 V | 1.08 V | 1.08 V |
| largest HBT VCE, 2.625 V, -20/85 C (hbt_stress_iq) | <= 1.5 V | 1.37 V | 1.40 V | 1.32 V | 1.31 V |
| LO phase error at the quad bases, Q less I less 90 deg (lo_phase) | within 2 deg | +0.05 deg | +0.72 deg | -0.66 deg | +0.67 deg |
| LO phase error, mean less and plus 3 sigma of 30 samples, -6 dBm deck (lo_phase_mismatch) | within 3 deg | -1.33 to +1.77 deg | -0.68 to +2.09 deg | -2.11 to +1.40 deg | -0.86 to +2.31 deg |
| smaller I/Q quad swing over the single mixer's (lo_swing_ratio) | >= 0.95 | 1.131 | 1.077 | 1.186 | 0.991 |
| I quad swing change, LO -9 to -3 dBm (lo_limiting) | within 1 dB | 0.27 dB | 0.24 dB | 0.32 dB | 0.72 dB |

Every source is extracted cores with schematic blocks around them, and the mismatch rows use the
kit's mismatch models on both. The IF offset is worst at ss_hot, as in the single mixer, and the
planted fault lo_ppf_swap (one branch of the filter with its resistor and capacitor exchanged)
moves the LO phase error to +7.8 to +11.4 deg over the corners and fails lo_phase in the same run.

### Quadrature LO path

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
mismatch. All three are described in the failure notes of doc/failures. The path needs no new
bias net: the followers and both driver stages use VB_LO units, and VCM_LO still feeds the preamp
alone. It draws 31 tail units.

The bench `lo_quadrature` runs the preamp with its coil, lo_ef, lo_ppf and two lo_drv into two
whole cores, beside the single mixer's lo_buffer into a third, on one bias cell, with the LO
stepped from -6 to -9 and -3 dBm. Its post reads Fourier phasors over three whole LO periods at
the end of each level, five periods after each step. The phase error is the phase of the Q quad
bases less that of the I bases, less 90 deg (Q leads I). Its rows are in the table above. The
quads get more swing than the single mixer's at every corner but ss_hot (0.288 against 0.255 V
at tt, 0.209 against 0.211 V at ss_hot), and the Q swing exceeds the I swing by 0.14 to 0.26 dB.
Their D_LO is 0.896 V at tt against 0.892 V for the single mixer's LO buffer, and within 20 mV of
it at every corner (0.903 against 0.883 V at ss_cold, where the gain stage's sinks have 0.26 V).
These levels are from `signoff sim signoff/mixer_iq.toml lo_quadrature --corner C` at commit
7ca5d5d, whose LO cells are those of the table's run. The earlier drivers without the coil gave
only 0.73 of the single mixer's swing at ss_hot and missed the power row at 127 mW (failure note
"LO drivers short of the single mixer's swing at the slow corners").

## Image-reject mixer (mixer_ir)

```
 RFP/RFN ─► rf_term + lrf ─┬─► core I ─► lpeak x2, ef_ppf I ─┐
                           └─► core Q ─► lpeak x2, ef_ppf Q ─┴─► if_ppf ─► if_amp ─► ef_out ─► IFP/IFN
 LOP/LON ─► lo_buffer + lo_coil ─► lo_ef ─► lo_ppf ─┬─► lo_drv I ─► quad of core I
                                                      └─► lo_drv Q ─► quad of core Q
 bias ◄── IREF 100 uA
```

mixer_ir is a Hartley image-reject mixer built on mixer_iq. Everything up to the cores' IF nodes
is the quadrature mixer unchanged. The I and Q followers (ef_ppf, about 1 mA a side) drive an IF
RC polyphase filter (if_ppf), which passes the sequence of the wanted sideband to one output pair
and cancels the image. if_amp, a degenerated CML pair, takes that pair through coupling MIMs,
restores gain and DC level, and drives the single mixer's output follower (ef_out) into the 100
ohm load. The ports are those of the single mixer.

For RF above the LO the Q output of the cores lags the I output by 90 degrees at the IF, and the
filter passes exactly that sequence, so the wanted band is 24.0 to 24.25 GHz (IF 2.0 to 2.25 GHz)
and its image 19.75 to 20.0 GHz is rejected. With the Q path reversed the filter passes the image
instead; the planted fault if_q_reversed does that and fails the image row.

| block | design |
|---|---|
| ef_ppf | two Nx=2 followers a side, a shared 54 ohm collector drop; sinks of two VB_LO units a side behind 450 ohm. An npn sink on VB_EF would sit 77 mV into saturation at ss_cold, because the follower's output is below VB_EF there |
| if_ppf | three RC stages of rppd and cap_cmim, 200 ohm with 468 fF, 400 ohm with 188 fF and 800 ohm with 77 fF (poles 1.7, 2.12 and 2.6 GHz); the impedance doubles from stage to stage so that each stage loads the one before it little |
| if_amp | 150 fF coupling MIMs and 1.5 kohm to a base level that follows the collectors (0.84 of their common mode); four Nx=1 units a side, 120 ohm between split tails of three VB_LO units a side; 185 ohm loads, 0.3 V under VDD. A dummy of the same coupling and input load sits on the filter's unused outputs |
| ef_out | the single mixer's output follower, unchanged |

The filter passes DC, and its outputs sit two VBE under the core collectors, too low for a
DC-coupled pair at ss_cold. The coupling MIMs also stop the cores' offsets, which would otherwise
reach the output multiplied by if_amp's gain, so the output offset is that of if_amp and ef_out
alone. if_amp's load drop is 0.3 V rather than the core's 0.5 V, which centres ef_out's collector
window at 2.375 V and -20 C: its followers' collectors sit 0.15 V under VDD and its sinks' bases on
VB_EF. That caps if_amp's gain at 1.5 to 1.7 from the filter outputs, below the 2 to 3 of the
plan (listed as ir_path_architecture). The filter loses 2 dB for the passed sequence rather than
3 to 4, and the unloaded I and Q followers gain back what ef_out loses into 100 ohm, so the
conversion gain is 1.4 to 2.0 dB above the single mixer's at tt, ss_cold and ff_hot and equal to
it at ss_hot (3.30 against 3.33 dB).

### Results

Every figure below is from `signoff run signoff/mixer_ir.toml` in the same `make check` at commit
ffd3d9f, which ends SIGNOFF OPEN on one listed row of the model (below). Both cores are the
extracted layout; rf_term, lrf, the coils, the LO path, the IF chain and the bias run from their
schematics. A row with conditions gives its worst value over them at each corner.

| row | limit | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|---|
| conversion gain, lower of RF 24.0 and 24.25 GHz (conv_gain_ir) | >= 1.5 dB | 8.80 dB | 9.36 dB | 7.53 dB | 3.30 dB |
| image rejection, lower of 24.0 and 24.25 GHz (image_rejection) | >= 30 dB | 56.4 dB | 45.6 dB | 50.2 dB | 42.7 dB |
| image rejection, mean less 3 sigma of 30 samples (image_rejection_mismatch) | >= 25 dB | 29.9 dB | | | |
| input P1dB (ip1db_ir) | >= -18 dBm | -11.8 dBm | -12.4 dBm | -10.6 dBm | -8.9 dBm |
| RF input S11, worse of 24.0 and 24.25 GHz, quads at rest (s11_ir) | <= -10 dB | -22.6 dB | -25.9 dB | -19.4 dB | -19.3 dB |
| IF DC offset, mean less and plus 3 sigma of 30 samples (dc_offset_ir) | within 40 mV | -14.0 to 15.6 mV | -13.7 to 15.3 mV | -14.6 to 16.2 mV | -14.4 to 15.9 mV |
| power (power_ir) | <= 125 mW | 119.1 mW | | | |
| quad collector above base, 2.375 V, -20 C (quad_headroom_ir) | >= 0 V | 95 mV | 114 mV | 84 mV | 83 mV |
| largest V_BC of the IF chain's HBTs, both supply and temperature ends (if_chain_saturation) | <= 0 V | -32 mV | -8 mV | -30 mV | -44 mV |
| largest lv MOS voltage, 2.625 V, -20/85 C (mos_stress_ir) | <= 1.2 V | 1.05 V | 1.12 V | 1.08 V | 1.08 V |
| largest HBT VCE, 2.625 V, -20/85 C (hbt_stress_ir) | <= 1.5 V | 1.40 V | 1.42 V | 1.43 V | 1.42 V |
| model less transistors, conversion gain of both modes (model_gain_modes) | within 1 dB | +0.14 dB | +0.17 dB | +0.11 dB | +0.20 dB |
| model less transistors, image rejection (model_image_rejection) | within 3 dB | +0.8 dB | -2.3 dB | -4.2 dB, missed | +2.7 dB |

The image testbench drives a wanted tone and an image at -25 dBm each in two transients: 24.0
with 19.75 GHz, then 24.25 with 20.0 GHz, so that the two tones of a run land on different IFs
(2.0 and 2.25 GHz), and reads 4 ns of whole periods after 1.1 ns. Each gain is referred to that
tone's voltage at the RF pins, as the conversion gain is, and the rejection at 24.0 GHz is the
gain there over the gain at 20.0 GHz (24.25 against 19.75 GHz likewise). The rejection at typical
rests on about 0.1 deg of I/Q phase, so it is decided by numerical detail there (the failure note
"Model image rejection against the transistors"); at the other corners it follows the LO phase
error of about 0.5 deg. The 30 samples at typical have a mean of 43.1 dB and a worst of 35.8 dB. The
planted fault if_q_reversed passes the image instead: its rerun in the same make check reads
-58.3, -45.7, -49.8 and -43.5 dB at tt, ss_cold, ff_hot and ss_hot, and fails the image row.

The offset row is an operating point: the coupling MIMs of if_amp keep the cores' offsets from
the output, so only if_amp and the output followers contribute, and a transient would still carry
the coupling's settling. The configuration runs ngspice at its default reltol of 1e-3. At 1e-4 an
image transient takes three times as long, and at typical the image gain moves from -48.5 to
-45.2 dB (1e-5 gives -45.5 dB), 55 dB under the wanted tone. These three figures come from plain
ngspice runs of the first image transient at tt, outside signoff, on the netlist of the first
mixer_ir run (IF cells of commit 4074c34, extracted cores, transistors).

## Open items

Everything not yet met or not yet built is listed with its reason and best figure in
signoff/pending, which CI prints.

| item | best figure | reason |
|---|---|---|
| wiring capacitance of the drawn core (core.toml rows wiring_cp, wiring_cn, wiring_dp, wiring_dn) | 19.67, 19.74, 16.30 and 16.58 fF against 15, 15, 10 and 10 fF | eight recorded attempts; the sixteen-unit quad doubles the devices on these nets |
| DSB noise figure, stretch row | 14.2 dB at ss_hot against 12 dB (estimate) | gates nothing |
| RF pair at its peak-fT density (pair_density) | 0.10 mA/um against 0.34 mA/um | over the 1.2 V stress limit there; three recorded attempts |
| quad at its peak-fT current (quad_density) | 0.38 of it | fewer, denser units miss the offset at ss_hot |
| signoff's netlist label (extracted_label) | | tool: the whole-mixer figures are labelled "schematic" though the cores are extracted |
| the model's image rejection against the transistors (mixer_ir row model_image_rejection) | -4.2 dB at ff_hot against 3 dB; +0.8, -2.3 and +2.7 dB at tt, ss_cold and ss_hot | at ff_hot the model misses about 0.1 to 0.2 deg of the LO phase error that the transistors show; six recorded attempts (failure note "Model image rejection against the transistors") |
| the other blocks drawn (drawn_blocks) | | later work, not built |
| the architecture's IF path and its budget (ir_path_architecture) | | if_amp's gain is 1.5 to 1.7 against 2 to 3, and the I and Q followers run at about 1 mA on NMOS sinks |
| the architecture's LO path and mode budget (lo_path_architecture) | | they describe the LO path before the tank coil |

The mixer has no logic, so the logic bench, reset test and OpenROAD flow of the specification do
not apply. Every bias is a mirror of IREF except the input bias of two stages whose bases take
the common mode of their own collectors: the LO drivers' gain stage in mixer_iq and mixer_ir, and
if_amp in mixer_ir. Each loop closes through a pair's common mode, which a current-source tail
holds, so its gain is far below one and it has a single operating point. No stability or
start-up row applies.

## Commands

    make              # the whole mixer at the typical corner; CORNER=ss_cold, ff_hot or ss_hot
    make check        # tests of our own measurements, the layout, then signoff run on each configuration
    make layout       # build/gds/core.gds from layout/core.py (GDS is never committed)
    signoff sim signoff/mixer_iq.toml lo_quadrature --corner tt   # the quadrature LO path at one corner
    make layout-png   # redraw doc/core_layout.png from the GDS
    make crossings    # every block bench at the corner crossings, 40 min with JOBS=7, writes doc/crossings.md
    make offset-long  # the offset bench on 200 mismatch samples at CORNER (tt), a few minutes with JOBS=4
    make model-records  # the fitted model swept from -40 to 0 dBm at each corner, writes doc/model-records.md
    make twotone-record # transistor and model two-tone at each corner, writes doc/iip3.md
    make image-records  # the modes' model swept over the band at each corner, writes doc/image-records.md
    make datasheet    # the datasheet's tables from the last signoff runs, and its plots

`make devices` and `make blocks` run the design testbenches. CI runs `.ci/run`, which installs
what it needs, calls `make check` and prints the time of each configuration's run and of the
whole; `make crossings`, `make offset-long`, `make model-records`, `make twotone-record` and
`make image-records` are too long for CI and were run once, as their pages say.

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off. `signoff run signoff/mixer.toml`, `signoff run signoff/mixer_iq.toml` and `signoff run signoff/mixer_ir.toml` run every testbench at every corner and hold each figure to its row; `signoff run signoff/core.toml` runs DRC, LVS and the extraction of the drawn core. Its last line is the verdict, and only SIGNOFF PASS is signed off. |
| ngspice 45 | all simulation, with the PDK's OSDI models |
| OpenVAF | compiles model/mixer.va and model/ifpath.va to OSDI in the model benches' run folders |
| gnuplot (Debian's gnuplot-nox) | the datasheet's plots, installed by `make datasheet` |
| KLayout | draws the core with the PDK's PCells (layout/core.py) and its picture |
| IHP SG13G2 PDK | under $PDK_ROOT/ihp-sg13g2 |
| tclsh 8.6 with tcltest and tcllib | the post scripts in benches/post, the model bench, the records and datasheet generators, and their tests |
| make, patch | the entry points, and the planted faults |

## Layout of the project

| folder | holds |
|---|---|
| cells/ | one block a file; core.sp, mixer.sp, mixer_iq.sp and mixer_ir.sp wire them |
| benches/ | ngspice testbenches; post/ holds the Tcl measurements, model/ the model bench with its block decks |
| model/ | the Verilog-A model |
| layout/ | the core's layout script and its picture script |
| signoff/ | mixer.toml, the locked mixer.limits.toml, core.toml, mixer_iq.toml, mixer_ir.toml, pending |
| crossings/ | the configuration and scripts of make crossings |
| tests/ | tests of the measurements, their inputs (cases/) and the planted faults (faults/) |
| doc/ | the datasheet, device figures, the layout, the RF match, the model and its records, crossings, offset, the design review, notes on design failures; plots/ holds the gnuplot scripts |
