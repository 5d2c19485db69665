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
 LOP/LON ──► QBP/QBN ─► quad: 8 x npn13G2 Nx=1, common centroid           │
 (100 ohm term)        │ DP/DN                                             │
 RFP/RFN ────────────► gm_stage: NMOS pair, tail, 100 ohm term ◄──────────┘
                       │
 VSS ──────────────────┴─────────────────────────────────────────────────────
 Gilbert core (cells/core.sp): gm_stage, quad and if_load
```

| port | kind | level |
|---|---|---|
| VDD, VSS | supply | 2.375 to 2.625 V, -20 to 85 C |
| RFP, RFN | RF input, 100 ohm differential, terminated on chip | 24 GHz, DC set inside |
| LOP, LON | LO input, 100 ohm differential, terminated on chip | 22 GHz, -6 dBm available, DC set inside |
| IFP, IFN | IF output, emitter followers | 2 GHz into 100 ohm differential, DC coupled |
| IREF | bias input | 100 uA sunk by the IP from a reference fed from VDD |

## Results

Every figure is from the schematic with estimated wire loads, made by
`signoff run signoff/mixer.toml` at commit bd57214. Nothing is extracted yet, and the model
is not built. The worst value over the corners (tt, ss_cold, ff_hot) and the conditions of
each row is given.

| row | limit | result | where | source |
|---|---|---|---|---|
| conversion gain, typical (function_tt) | >= 1.5 dB | 4.29 dB | tt | schematic |
| conversion gain | >= 1.5 dB | 3.29 dB | ff_hot | schematic, not yet extracted |
| input P1dB | >= -18 dBm | -6.5 dBm | ss_cold | schematic |
| IIP3, two tones 10 MHz apart | >= -9 dBm | not built | | model (pending) |
| IF 3 dB bandwidth, quad steered | >= 6 GHz | 13.3 GHz | ss_cold, 85 C | schematic, not yet extracted |
| IF peaking, quad steered | <= 1.5 dB | 0.02 dB | ff_hot, -20 C | schematic, not yet extracted |
| IF DC offset, mean plus and less 3 sigma | within 40 mV | -29.3 to 26.9 mV | tt, 30 samples | schematic, mismatch |
| power | <= 52 mW | 47.6 mW (19.0 mA) | tt | schematic |
| model gain against transistors | within 1 dB | not built | | model (pending) |
| quad collector above base (quad_headroom) | >= 0 V | 0.114 V | ss_cold, 2.375 V, -20 C | schematic |
| largest lv MOS voltage (mos_stress) | <= 1.2 V | 1.13 V | ss_cold, 2.625 V, -20 C | schematic |
| largest HBT VCE (hbt_stress) | <= 1.5 V | 1.42 V | ss_cold, 2.625 V, -20 C | schematic |
| DSB noise figure, stretch | <= 12 dB | 11.4 dB | ff_hot | schematic, .noise estimate with switching factor pi^2/8 |
| quad headroom, mean less 3 sigma (project row) | >= 0 V | 0.062 V | ss_cold, 2.375 V, -20 C, 30 samples | schematic, mismatch |

What is still open, with its reason, is listed in signoff/pending. The RF pair runs at
0.10 mA/um rather than at its peak-fT density, because the kit's NMOS reaches that peak only
above the 1.2 V stress limit (doc/devices.md).

## Commands

    make            # the whole mixer at the typical corner; CORNER=ss_cold or ff_hot for the others
    make check      # the tests of our own measurements, then signoff run on each configuration

`make devices` and `make blocks` run the design testbenches. CI runs `.ci/run`, which installs
what it needs and calls `make check`.

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off. `signoff run signoff/mixer.toml` runs every testbench at every corner and holds each figure to its row. Its last line is the verdict, and only SIGNOFF PASS is signed off. |
| ngspice 45 | all simulation, with the PDK's OSDI models |
| IHP SG13G2 PDK | under $PDK_ROOT/ihp-sg13g2 |
| tclsh 8.6 with tcltest | the post scripts in benches/post and their tests |
| make, patch | the entry points, and the planted faults |

## Layout of the project

| folder | holds |
|---|---|
| cells/ | one block a file; core.sp and mixer.sp wire them |
| benches/ | ngspice testbenches; post/ holds the Tcl measurements |
| signoff/ | mixer.toml, the locked mixer.limits.toml, pending |
| tests/ | tests of the measurements, their inputs (cases/) and the planted faults (faults/) |
| doc/ | device figures, the design review, notes on design failures |
