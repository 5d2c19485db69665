# asapeak-mixer datasheet

asapeak-mixer is a 24 GHz downconversion mixer for the receiver of a 24 GHz ISM-band radio, on
IHP SG13G2. It converts an RF input at 24 GHz with an LO at 22 GHz to an IF of 2 GHz, with about
7 dB of voltage conversion gain and an input 1-dB compression point near -8 dBm at typical
conditions. It is a BiCMOS Gilbert cell. An sg13_lv NMOS differential pair converts the RF
voltage to current, an npn13G2 quad switches that current at the LO rate, and a poly load with
shunt peaking and a PMOS bleed turns it back into voltage. Emitter followers drive the 100 ohm
differential IF load. A CML buffer drives the quad bases, and plain current mirrors bias every
block from a 100 uA reference. The pair, quad and load form the Gilbert core, which is drawn and
extracted. The RF termination (rf_term) and the peaking coils stay off the core, the coils as
lumped models. The same blocks make two more top cells, described at the end: a quadrature mixer
(mixer_iq) and an image-reject mixer (mixer_ir).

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
 Gilbert core (drawn): gm_stage, quad and if_load; rf_term (100 ohm) is off the core
```

## Ports

| port | kind | level |
|---|---|---|
| VDD, VSS | supply | 2.375 to 2.625 V |
| RFP, RFN | RF input, 100 ohm differential, terminated on chip | 24 GHz; DC set inside, AC couple the source |
| LOP, LON | LO input, 100 ohm differential, terminated on chip | 22 GHz at -6 dBm available; DC set inside |
| IFP, IFN | IF output, emitter followers, DC coupled | 2 GHz into 100 ohm differential; about 1.18 V common mode at tt |
| IREF | bias input | 100 uA sunk from a reference fed from VDD |

## Operating conditions

| quantity | value |
|---|---|
| supply | 2.375 to 2.625 V, 2.5 V typical |
| temperature | -20 to 85 C |
| RF source | 100 ohm differential, 24 GHz |
| LO source | 100 ohm differential, 22 GHz, -6 dBm available |
| IF load | 100 ohm differential, IF at 2 GHz |
| rated RF input | -18 dBm available from the 100 ohm source, the specification's compression point |
| corners | tt (2.5 V, 27 C); ss_cold (ss transistors, wcs poly and caps, 2.375 V, -20 C); ff_hot (ff, bcs, 2.625 V, 85 C); ss_hot (ss transistors with bcs poly, wcs caps and HBT, 2.375 V, 85 C) |

The quad headroom and device voltage rows hold up to the rated input. Near the input compression
point they are missed, since the quad collectors fall under their bases at 2.375 V and -20 C and
the largest HBT collector-emitter voltage exceeds 1.5 V at 2.625 V and -20 C.

Conversion gain is the voltage gain from the terminated RF pins to the 100 ohm IF load. Input
powers are the available power of the 100 ohm source.

## Performance

Every row of the specification at every corner. The whole mixer runs its Gilbert core as the
extracted layout (Magic, C only) and the LO buffer, followers, bias and coils from their
schematics. Signoff's own table labels these runs "schematic", a known fault of the tool that is
listed as open. Rows judged on the model use the model fitted at that corner from block runs on
the extracted core.

<!-- rows mixer: begin (made by doc/datasheet_rows.tcl; do not edit) -->
From `signoff run signoff/mixer.toml` at commit ffd3d9f (verdict: PASS). At a corner
with several conditions the worst is shown with its condition; a dash is a corner at which
the row or its configuration is not run.

| row | limit | unit | tt | ss_cold | ff_hot | ss_hot | status | source |
|---|---|---|---|---|---|---|---|---|
| function_tt: Whole mixer downconverts at the typical corner: conversion gain (transistors, transient) | at least 1.5 | dB | 7.018 | - | - | - | met | transistors (extracted core) |
| conv_gain: Conversion gain, terminated RF input to the 100 ohm IF load, extracted core, every corner (transistors) | at least 1.5 | dB | 7.018 | 7.395 | 6.144 | 3.334 | met | transistors (extracted core) |
| ip1db: Input 1-dB compression point, every corner (transistors) | at least -18 | dBm | -7.748 | -8.331 | -6.569 | -5.208 | met | transistors (extracted core) |
| iip3: IIP3 by two-tone, tones 10 MHz apart, every corner (model) | at least -9 | dBm | 3.18 | 3.317 | 3.921 | 4.784 | met | model (fitted from block runs on the extracted core) |
| if_bw: IF 3-dB bandwidth, quad held steered, extracted core, both temperature ends at every corner (transistors, .ac) | at least 6 | GHz | 8.29 (temp=85) | 6.757 (temp=85) | 9.768 (temp=85) | 8.909 (temp=85) | met | transistors (extracted core) |
| if_peaking: IF response peaking, quad held steered, extracted core, both temperature ends at every corner (transistors, .ac) | at most 1.5 | dB | 0.01322 (temp=-20) | 0.01051 (temp=-20) | 0.1774 (temp=-20) | 0.0226 (temp=-20) | met | transistors (extracted core) |
| dc_offset: Differential IF DC offset, mean plus three sigma, untrimmed, every corner (transistors, mismatch) | at least -40, at most 40 | mV | -22.11 to 18.04 (3sigma of 30 samples) | -25.36 to 20.2 (3sigma of 30 samples) | -21.36 to 17.75 (3sigma of 30 samples) | -29.09 to 23.48 (3sigma of 30 samples) | met | transistors (extracted core) |
| power: Power from the supply, reference current included, at typical (transistors) | at most 52 | mW | 49.67 | - | - | - | met | transistors (extracted core) |
| model_gain: Model conversion gain minus the transistors', at each corner (model against transistors) | at least -1, at most 1 | dB | 0.07797 | 0.06304 | 0.09147 | 0.08847 | met | model against transistors (extracted core) |
| quad_headroom: Quad collectors stay above their bases at 2.375 V and -20 C, rated input (transistors) | at least 0 | V | 0.09695 (temp=-20 vdd=2.375) | 0.1026 (temp=-20 vdd=2.375) | 0.08931 (temp=-20 vdd=2.375) | 0.08256 (temp=-20 vdd=2.375) | met | transistors (extracted core) |
| mos_stress: Largest of \|VGS\|, \|VGD\|, \|VDS\|, \|VGB\| of any sg13_lv MOS, bias included, at 2.625 V and rated input (transistors) | at most 1.2 | V | 1.059 (temp=-20 vdd=2.625) | 1.125 (temp=-20 vdd=2.625) | 1.077 (temp=85 vdd=2.625) | 1.086 (temp=-20 vdd=2.625) | met | transistors (extracted core) |
| hbt_stress: Largest collector-emitter voltage of any npn13G2, bias included, at 2.625 V and rated input (transistors) | at most 1.5 | V | 1.382 (temp=-20 vdd=2.625) | 1.4 (temp=-20 vdd=2.625) | 1.353 (temp=-20 vdd=2.625) | 1.319 (temp=-20 vdd=2.625) | met | transistors (extracted core) |
| nf_dsb: DSB noise figure, an estimate from .noise with the quad held steered and a stated switching factor | at most 12 | dB | 11.39 | 10.73 | 12.52 | 14.19 | missed (stretch, gates nothing) | estimate: transistors (extracted core), steered .noise referred to the measured conversion gain |
| s11: Differential RF input S11 against 100 ohm, the worse of 24.0 and 24.25 GHz, quad held steered, every corner (transistors, .ac) | at most -10 | dB | -10.95 | -10.51 | -11.28 | -11.2 | met | transistors (extracted core) |
| quad_headroom_mismatch: Quad collectors above their bases at 2.375 V and -20 C, mean less three sigma of 30 mismatch samples (transistors, mismatch) | at least 0 | V | - | 0.05839 (temp=-20 vdd=2.375, 3sigma of 30 samples) | - | - | met | transistors (extracted core) |

Checks of the same run: lock pass, logic n/a, liberty n/a, arcs n/a, reference n/a, spec pass, rebuilt n/a, goals n/a, faults pass.

<!-- rows mixer: end -->

The noise figure is an estimate. `.noise` runs with the quad held steered, and its output noise is
referred to the conversion gain that the same bench measures at that corner. This takes the
mixer's noise while it switches to be its steered noise, folded as white noise, and leaves out
the quad's own noise during the LO edges, so the true figure is likely higher. It misses the
12 dB stretch row at ff_hot and ss_hot, which gates nothing.

## Drawn core

The core is drawn by one script from the kit's device cells, and judged alone with DRC, LVS,
its extraction and a steered-gain row at three corners.

<!-- rows core: begin (made by doc/datasheet_rows.tcl; do not edit) -->
From `signoff run signoff/core.toml` at commit ffd3d9f (verdict: OPEN). At a corner
with several conditions the worst is shown with its condition; a dash is a corner at which
the row or its configuration is not run.

| row | limit | unit | tt | ss_cold | ff_hot | ss_hot | status | source |
|---|---|---|---|---|---|---|---|---|
| steered_gain: In-phase gain from the RF pins to CP/CN at 2 GHz with the quad steered, core alone (extracted) | at least 2.0 | V/V | 4.123 | 4.401 | 3.721 | - | met | transistors (extracted core) |
| wiring_cp: Drawn wiring capacitance on CP, every capacitor of the extracted core with a plate on it | at most 15 | fF | 19.67 | 19.67 | 19.67 | - | missed | extracted layout |
| wiring_cn: Drawn wiring capacitance on CN, every capacitor of the extracted core with a plate on it | at most 15 | fF | 19.74 | 19.74 | 19.74 | - | missed | extracted layout |
| wiring_dp: Drawn wiring capacitance on DP, every capacitor of the extracted core with a plate on it | at most 10 | fF | 16.3 | 16.3 | 16.3 | - | missed | extracted layout |
| wiring_dn: Drawn wiring capacitance on DN, every capacitor of the extracted core with a plate on it | at most 10 | fF | 16.58 | 16.58 | 16.58 | - | missed | extracted layout |

Checks of the same run: lock pass, drc pass, lvs pass, pex pass, lef n/a, spec open, rebuilt n/a, goals n/a, faults pass.

Area of the drawn cell core: 2737 um2 (extracted layout, reported only).

<!-- rows core: end -->

![layout of the Gilbert core](core_layout.png)

## Curves

Both plots are made by `make datasheet` from the records of `make model-records`, whose commit is
in each title. The model is the one fitted at each corner; the transistor curves are the whole
mixer with its extracted core.

![output power, IM3 and gain against input power](gain.png)

![IF response with the quad steered](ifresp.png)

The model clips where one follower turns off, at about 0.35 V differential into the 100 ohm load.
Its P1dB lies 0.1 to 0.9 dB above the transistors', most at ss_hot, and its steered IF bandwidth
within 4% of theirs (the summary of "Model records"). The transistors' compression testbench
starts at -24 dBm. The model's pair gain is its 24 GHz value, so at low frequency its steered
response reads the pair at 24 GHz, while the transistors' reads the pair at that frequency. This
puts the model's curve up to 0.6 dB (at ss_hot) under the transistors' at low frequency, and has
no effect on the conversion gain, which the model_gain row compares at 24 GHz.

## Quadrature mixer (mixer_iq)

mixer_iq runs two Gilbert cores on one RF input, each quad switched by its own phase of the LO.
The RF pins carry one termination (rf_term) and a centre-tapped shunt coil (lrf, 0.55 nH
differential, Q 10 at 24 GHz) that tunes out the input capacitance of both pairs. The LO enters
through the single mixer's LO buffer, now a preamp tuned by a coil across its outputs (lo_coil),
which drives a pair of emitter followers (lo_ef), a two-stage RC polyphase filter (lo_ppf) and
one limiting driver (lo_drv) for each quad.
Each core drives its own two peaking coils and follower pair into its own 100 ohm load, and one
bias cell serves the whole top.

```
 RFP/RFN ─► rf_term + lrf ─┬─► core I ─► lpeak x2, ef_out I ─► IFIP/IFIN
                           └─► core Q ─► lpeak x2, ef_out Q ─► IFQP/IFQN
 LOP/LON ─► lo_buffer + lo_coil ─► lo_ef ─► lo_ppf ─┬─► lo_drv I ─► quad of core I
                                                      └─► lo_drv Q ─► quad of core Q
 bias ◄── IREF 100 uA
```

| port | kind | level |
|---|---|---|
| VDD, VSS | supply | 2.375 to 2.625 V |
| RFP, RFN | RF input, 100 ohm differential, terminated and tuned on chip | 24.0 to 24.25 GHz; DC set inside, AC couple the source |
| LOP, LON | LO input, 100 ohm differential, terminated on chip | 22 GHz at -6 dBm available; DC set inside |
| IFIP, IFIN | I output, emitter followers, DC coupled | 2 GHz into 100 ohm differential |
| IFQP, IFQN | Q output, emitter followers, DC coupled | 2 GHz into 100 ohm differential |
| IREF | bias input | 100 uA sunk from a reference fed from VDD |

The Q quad's LO leads the I quad's by 90 degrees. For RF above the LO (the wanted band, 24.0 to
24.25 GHz against 22 GHz), the Q output therefore lags the I output by 90 degrees at the IF; for
an RF below the LO it leads. The phase rows of the table below are written against that sign, so
a path or an LO phase swapped would read as 180 degrees of error.

<!-- rows mixer_iq: begin (made by doc/datasheet_rows.tcl; do not edit) -->
From `signoff run signoff/mixer_iq.toml` at commit ffd3d9f (verdict: PASS). At a corner
with several conditions the worst is shown with its condition; a dash is a corner at which
the row or its configuration is not run.

| row | limit | unit | tt | ss_cold | ff_hot | ss_hot | status | source |
|---|---|---|---|---|---|---|---|---|
| conv_gain_i: Conversion gain of the I path, RF -30 dBm at 24 GHz, LO -6 dBm at 22 GHz, IF into 100 ohm (transistors, extracted cores) | at least 1.5 | dB | 7.044 | 7.299 | 6.29 | 2.982 | met | transistors (extracted cores) |
| conv_gain_q: Conversion gain of the Q path, as for the I path (transistors, extracted cores) | at least 1.5 | dB | 7.028 | 7.312 | 6.242 | 3.062 | met | transistors (extracted cores) |
| iq_gain_imbalance: Magnitude of the I/Q gain difference at the IF outputs (transistors, extracted cores) | at most 0.3 | dB | 0.01583 | 0.01258 | 0.04772 | 0.07971 | met | transistors (extracted cores) |
| iq_phase: Phase of the Q output less that of the I output, less the -90 deg of RF above LO (transistors, extracted cores) | at least -2, at most 2 | deg | 0.3246 | -0.4291 | 0.821 | -0.6447 | met | transistors (extracted cores) |
| iq_phase_mismatch: I/Q phase error at the IF outputs, mean plus and less three sigma of 30 mismatch samples (transistors, mismatch) | at least -3, at most 3 | deg | -1.1 to 1.711 (3sigma of 30 samples) | - | - | - | met | transistors (extracted cores) |
| power_iq: Power from the supply, reference current included, at typical (transistors) | at most 120 | mW | 117.4 | - | - | - | met | transistors (extracted cores) |
| ip1db_i: Input 1-dB compression point of the I path, available power of the 100 ohm source (transistors, extracted cores) | at least -18 | dBm | -7.74 | -8.247 | -6.608 | -5.244 | met | transistors (extracted cores) |
| ip1db_q: Input 1-dB compression point of the Q path (transistors, extracted cores) | at least -18 | dBm | -7.734 | -8.253 | -6.545 | -5.299 | met | transistors (extracted cores) |
| s11_iq: Differential RF input S11 against 100 ohm, the worse of 24.0 and 24.25 GHz, quads at rest (transistors, .ac) | at most -10 | dB | -22.58 | -25.85 | -19.4 | -19.26 | met | transistors (extracted cores) |
| dc_offset_i: Differential DC offset of the I output, mean plus and less three sigma, untrimmed (transistors, mismatch) | at least -40, at most 40 | mV | -22.24 to 17.07 (3sigma of 30 samples) | -27.1 to 20.4 (3sigma of 30 samples) | -20.51 to 15.99 (3sigma of 30 samples) | -33.25 to 24.99 (3sigma of 30 samples) | met | transistors (extracted cores) |
| dc_offset_q: Differential DC offset of the Q output, mean plus and less three sigma, untrimmed (transistors, mismatch) | at least -40, at most 40 | mV | -19.16 to 19.01 (3sigma of 30 samples) | -23.24 to 22.71 (3sigma of 30 samples) | -17.63 to 17.71 (3sigma of 30 samples) | -26.9 to 26.12 (3sigma of 30 samples) | met | transistors (extracted cores) |
| quad_headroom_iq: Collectors of both quads above their bases at 2.375 V and -20 C, rated input (transistors, extracted cores) | at least 0 | V | 0.09698 (temp=-20 vdd=2.375) | 0.1161 (temp=-20 vdd=2.375) | 0.08617 (temp=-20 vdd=2.375) | 0.08449 (temp=-20 vdd=2.375) | met | transistors (extracted cores) |
| mos_stress_iq: Largest VGS, VGD, VDS or VGB of any lv MOS at 2.625 V, both temperature ends (transistors) | at most 1.2 | V | 1.052 (temp=-20 vdd=2.625) | 1.116 (temp=-20 vdd=2.625) | 1.081 (temp=85 vdd=2.625) | 1.079 (temp=-20 vdd=2.625) | met | transistors (extracted cores) |
| hbt_stress_iq: Largest VCE of any npn13G2 at 2.625 V, both temperature ends (transistors) | at most 1.5 | V | 1.369 (temp=-20 vdd=2.625) | 1.4 (temp=-20 vdd=2.625) | 1.319 (temp=-20 vdd=2.625) | 1.307 (temp=-20 vdd=2.625) | met | transistors (extracted cores) |
| lo_phase: Phase of the Q quad bases less that of the I quad bases, less 90 deg, LO -6 dBm at 22 GHz (transistors, extracted core) | at least -2, at most 2 | deg | 0.04987 | 0.7178 | -0.6583 | 0.6693 | met | transistors (LO path alone into extracted cores) |
| lo_swing_ratio: Smaller of the I and Q quad base swings over the single mixer's at the same corner, LO -6 dBm (transistors, extracted core) | at least 0.95 | ratio | 1.131 | 1.077 | 1.186 | 0.9914 | met | transistors (LO path alone into extracted cores) |
| lo_limiting: Change of the I quad base swing from LO -9 to -3 dBm (transistors, extracted core) | at least -1, at most 1 | dB | 0.2726 | 0.2421 | 0.3246 | 0.7193 | met | transistors (LO path alone into extracted cores) |
| lo_phase_mismatch: LO phase error, mean plus and less three sigma of 30 mismatch samples (transistors, mismatch) | at least -3, at most 3 | deg | -1.334 to 1.774 (3sigma of 30 samples) | -0.675 to 2.092 (3sigma of 30 samples) | -2.111 to 1.395 (3sigma of 30 samples) | -0.8581 to 2.312 (3sigma of 30 samples) | met | transistors (extracted core) |

Checks of the same run: lock pass, logic n/a, liberty n/a, arcs n/a, reference n/a, spec pass, rebuilt n/a, goals n/a, faults pass.

<!-- rows mixer_iq: end -->

## Image-reject mixer (mixer_ir)

mixer_ir is a Hartley image-reject mixer. It keeps mixer_iq up to the cores' IF nodes, then
follows each core with a follower pair (ef_ppf) that drives a three-stage RC polyphase filter
(if_ppf). The filter passes the sequence of the wanted sideband to one output pair and cancels
the image. An AC-coupled, degenerated CML pair (if_amp) restores gain and DC level, and the single
mixer's output follower (ef_out) drives the 100 ohm IF load.

```
 RFP/RFN ─► rf_term + lrf ─┬─► core I ─► lpeak x2, ef_ppf I ─┐
                           └─► core Q ─► lpeak x2, ef_ppf Q ─┴─► if_ppf ─► if_amp ─► ef_out ─► IFP/IFN
 LOP/LON ─► lo_buffer + lo_coil ─► lo_ef ─► lo_ppf ─┬─► lo_drv I ─► quad of core I
                                                      └─► lo_drv Q ─► quad of core Q
 bias ◄── IREF 100 uA
```

| port | kind | level |
|---|---|---|
| VDD, VSS | supply | 2.375 to 2.625 V |
| RFP, RFN | RF input, 100 ohm differential, terminated and tuned on chip | 24.0 to 24.25 GHz; DC set inside, AC couple the source |
| LOP, LON | LO input, 100 ohm differential, terminated on chip | 22 GHz at -6 dBm available; DC set inside |
| IFP, IFN | IF output, emitter followers | 2.0 to 2.25 GHz into 100 ohm differential; the output's DC is set by if_amp, whose inputs are AC coupled |
| IREF | bias input | 100 uA sunk from a reference fed from VDD |

The wanted sideband is RF above the LO, 24.0 to 24.25 GHz against 22 GHz. There the Q core's
output lags the I core's by 90 degrees at the IF, and the filter passes exactly that sequence;
the image band, 19.75 to 20.0 GHz, comes out with Q leading and is cancelled. Exchanging the two
sides of either path swaps the bands. Image rejection is the gain at the wanted tone over the
gain at its image on the same IF (24.0 against 20.0 GHz, 24.25 against 19.75 GHz), each gain
referred to that tone's voltage at the RF pins.

<!-- rows mixer_ir: begin (made by doc/datasheet_rows.tcl; do not edit) -->
From `signoff run signoff/mixer_ir.toml` at commit ffd3d9f (verdict: OPEN). At a corner
with several conditions the worst is shown with its condition; a dash is a corner at which
the row or its configuration is not run.

| row | limit | unit | tt | ss_cold | ff_hot | ss_hot | status | source |
|---|---|---|---|---|---|---|---|---|
| conv_gain_ir: Conversion gain, the lower of RF 24.0 and 24.25 GHz, -25 dBm a tone, LO -6 dBm at 22 GHz, IF into 100 ohm (transistors, extracted cores) | at least 1.5 | dB | 8.803 | 9.364 | 7.525 | 3.303 | met | transistors (extracted cores) |
| image_rejection: Gain at RF 24.0 and 24.25 GHz over the gain at their images 20.0 and 19.75 GHz, the lower, each referred to its voltage at the RF pins (transistors, extracted cores) | at least 30 | dB | 56.41 | 45.58 | 50.24 | 42.73 | met | transistors (extracted cores) |
| image_rejection_mismatch: Image rejection, mean less three sigma of 30 mismatch samples (transistors, mismatch) | at least 25 | dB | 29.94 (3sigma of 30 samples) | - | - | - | met | transistors (extracted cores) |
| power_ir: Power from the supply, reference current included, at typical (transistors) | at most 125 | mW | 119.1 | - | - | - | met | transistors (extracted cores) |
| ip1db_ir: Input 1-dB compression point, available power of the 100 ohm source (transistors, extracted cores) | at least -18 | dBm | -11.75 | -12.37 | -10.63 | -8.875 | met | transistors (extracted cores) |
| s11_ir: Differential RF input S11 against 100 ohm, the worse of 24.0 and 24.25 GHz, quads at rest (transistors, .ac) | at most -10 | dB | -22.58 | -25.85 | -19.4 | -19.26 | met | transistors (extracted cores) |
| dc_offset_ir: Differential DC offset of the IF output, mean plus and less three sigma, untrimmed (transistors, mismatch) | at least -40, at most 40 | mV | -13.98 to 15.55 (3sigma of 30 samples) | -13.73 to 15.28 (3sigma of 30 samples) | -14.55 to 16.18 (3sigma of 30 samples) | -14.4 to 15.9 (3sigma of 30 samples) | met | transistors (extracted cores) |
| quad_headroom_ir: Collectors of both quads above their bases at 2.375 V and -20 C, rated input (transistors, extracted cores) | at least 0 | V | 0.09482 (temp=-20 vdd=2.375) | 0.1139 (temp=-20 vdd=2.375) | 0.08385 (temp=-20 vdd=2.375) | 0.08334 (temp=-20 vdd=2.375) | met | transistors (extracted cores) |
| if_chain_saturation: Largest base-collector voltage of any npn13G2 of the IF chain (ef_ppf, if_amp, ef_out) at both supply and temperature ends, rated input (transistors) | at most 0 | V | -0.03217 (temp=-20 vdd=2.375) | -0.008486 (temp=-20 vdd=2.375) | -0.0297 (temp=-20 vdd=2.375) | -0.04418 (temp=-20 vdd=2.375) | met | transistors (extracted cores) |
| mos_stress_ir: Largest VGS, VGD, VDS or VGB of any lv MOS at 2.625 V, both temperature ends (transistors) | at most 1.2 | V | 1.052 (temp=-20 vdd=2.625) | 1.116 (temp=-20 vdd=2.625) | 1.081 (temp=85 vdd=2.625) | 1.079 (temp=-20 vdd=2.625) | met | transistors (extracted cores) |
| hbt_stress_ir: Largest VCE of any npn13G2 at 2.625 V, both temperature ends (transistors) | at most 1.5 | V | 1.401 (temp=-20 vdd=2.625) | 1.419 (temp=-20 vdd=2.625) | 1.425 (temp=85 vdd=2.625) | 1.421 (temp=85 vdd=2.625) | met | transistors (extracted cores) |
| model_gain_modes: Model less transistors, conversion gain of the I and Q paths of mixer_iq and of mixer_ir at 24.0 and 24.25 GHz, the largest difference (model, extracted cores) | at least -1, at most 1 | dB | 0.1368 | 0.1666 | 0.1118 | 0.2036 | met | model against transistors (extracted cores) |
| model_image_rejection: Model less transistors, image rejection of mixer_ir at 24.0 and 24.25 GHz, the larger difference (model, extracted cores) | at least -3, at most 3 | dB | 0.7876 | -2.309 | -4.178 | 2.666 | missed | model against transistors (extracted cores) |

Checks of the same run: lock pass, logic n/a, liberty n/a, arcs n/a, reference n/a, spec open, rebuilt n/a, goals n/a, faults pass.

<!-- rows mixer_ir: end -->

The image testbench runs two transients with a wanted tone and an image of -25 dBm each on the
250 MHz grid (24.0 with 19.75 GHz, then 24.25 with 20.0 GHz), so the two tones of a run land on
different IFs; it reads 4 ns after 1.1 ns. The output offset is an operating point, since the
coupling MIMs of if_amp keep the cores' offsets from the output. The configuration runs ngspice
at its default reltol of 1e-3 (three times faster than 1e-4 on the image testbench; at typical
the image gain reads -48.5 dB against -45.5 dB at 1e-5, 55 dB under the wanted tone, in plain
ngspice runs of the first image transient at tt outside signoff, on the netlist of the first
mixer_ir run with the IF cells of commit 4074c34, extracted cores).

![Conversion gain and image rejection of mixer_ir against RF, the model's sweep at each corner with the transistors' points](image.png)

The curves are the model of both modes (model_modes, page "Image rejection records", run at
commit fdb4995), fitted at each corner from block runs, with the transistors' points of the same
bench in that run; the table above is from the later run named there. At typical the
rejection passes 55 dB and rests on about 0.1 deg of I/Q phase, so there the curve and the points
move with numerical detail; at the other corners both follow the LO's phase error of about 0.5
deg. The model stands within 3 dB of the transistors at every corner but ff_hot (-4.2 dB).

## Model

model/mixer.va is a continuous-time Verilog-A model, pin for pin the mixer. Its gain,
compression and third-order terms are fitted at each corner from block runs that CI makes, and its
conversion gain is compared with the transistors' at each corner (the model_gain row). The
third-order term comes from a single-tone sweep of the core with its load in place, so the model's
IIP3 stands within 0.3 dB of a transistor two-tone of the extracted mixer at every corner (page
"IIP3 record", `make twotone-record`). For the two modes the model gains the LO's phase and swing
at each quad, fitted from the LO path alone, and the IF path (model/ifpath.va and the filter's
fitted R and C); the model_modes bench builds mixer_iq and mixer_ir from it and compares them with
the transistors at each corner. The page "Verilog-A model" gives its equations and fit.

## Open items

These stay open, each with its best figure from the runs above, and are listed with their
reasons in signoff/pending:

| item | best figure | reason |
|---|---|---|
| DSB noise figure, stretch row (12 dB) | 14.2 dB at ss_hot, 12.5 dB at ff_hot (estimate) | gates nothing |
| wiring capacitance of the drawn core | CP 19.67 fF and CN 19.74 fF (15 fF), DP 16.30 fF and DN 16.58 fF (10 fF) | the sixteen-unit quad that holds the offset doubles the devices on these nets, and the wiring is sized for the kit's current-density limits; eight recorded attempts, failure note "Wiring capacitance of the drawn core over budget". Every whole-mixer row is met on this extraction |
| RF pair at its peak-fT density | 0.10 mA/um against 0.34 mA/um | at 0.34 mA/um VGS is 1.21 V, over the 1.2 V stress limit; three recorded attempts |
| quad at its peak-fT current | 0.38 of it (four Nx=1 units a switch) | fewer, denser units left the offset over 40 mV at ss_hot |
| signoff's netlist label | | the tool labels the whole-mixer figures "schematic" though the cores are extracted |
| the model's image rejection against the transistors | -4.2 dB at ff_hot against 3 dB; +0.8, -2.3 and +2.7 dB at tt, ss_cold and ss_hot | at ff_hot the model misses part of the LO phase error; six recorded attempts, failure note "Model image rejection against the transistors" |
| the IF path against the plan | if_amp gain 1.5 to 1.7 | ef_out's collector window at 2.375 V and -20 C holds if_amp's load drop at 0.3 V; the gain rows are met |
| drawn blocks other than the core | | every block but the core and the coils is still a schematic with estimated wire loads |

The mixer has no logic, so the specification's logic testbench, reset test and OpenROAD flow do
not apply. Every bias is a mirror of IREF except the input bias of two stages whose bases take
the common mode of their own collectors: the LO drivers' gain stage (mixer_iq, mixer_ir) and
if_amp (mixer_ir). Each loop closes through a pair whose common mode a current-source tail holds,
so its gain is far below one and it has a single operating point. No stability or start-up row
applies.
