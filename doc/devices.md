# Device figures and the sizes they fix

The mixer's sizes come from three device testbenches and one operating-point testbench. All
figures below are from the schematic (kit models, no layout), run with the commands shown at
commit bd57214. `make devices` runs the three device benches at the typical corner.

## RF pair: sg13_lv_nmos, L = 0.13 um

`signoff sim signoff/mixer.toml dev_nmos_ft --corner tt --at temp=27,85` sweeps VGS on two 1 um
fingers with the source at 0.18 V (the tail node) and VDS at 0.62 V (the pair's VDS at typical),
and reads fT from |h21| at 2 GHz. `--corner ss_cold` gives the slow cold column.

| | tt, 27 C | tt, 85 C | ss, -20 C |
|---|---|---|---|
| peak-fT density J_PfT (mA/um) | 0.342 | 0.311 | 0.336 |
| peak fT (GHz) | 71.4 | 63.4 | 69.7 |
| gm/ID at J_PfT (1/V) | 2.21 | 2.14 | 2.17 |
| VGS at J_PfT (V) | 1.21 | 1.19 | 1.28 |
| fT at 0.10 mA/um (GHz) | 53.1 | 49.7 | 53.5 |
| gm/ID at 0.10 mA/um (1/V) | 5.19 | 4.75 | 5.27 |
| VGS at 0.10 mA/um (V) | 0.85 | 0.84 | 0.92 |

The kit's NMOS reaches its peak fT only at a VGS of 1.2 to 1.3 V. The pair's bulk is the
substrate and its source sits on the tail, so its gate-to-bulk voltage is VGS plus the tail
voltage, 1.45 V at J_PfT. Both are over the 1.2 V that the specification allows on any lv MOS.
We therefore run the pair at 0.10 mA/um, the highest density that keeps its gate-to-bulk
voltage with the RF swing near 1.13 V at ss, 2.625 V and -20 C (the mos_stress figure of the
whole mixer), 70 mV under the limit. That costs a quarter of the peak fT (53 against
71 GHz, still twice the RF) and gains more than twice the gm/ID. The pair is
W = I_TAIL / (2 J) = 8 mA / (2 x 0.10 mA/um) = 40 um a side. The departure from J_PfT is kept
on the pending list.

## Quad: npn13G2

`signoff sim signoff/mixer.toml dev_hbt_ft --corner tt --at temp=27,85 --at nx=1,2,3` drives the
base with a current and reads fT from |h21| at 20 GHz, at VCE = 1.0 V. The Kirk knee is given
here as the current where fT has fallen to half its peak.

| Nx | peak-fT current, 27 C / 85 C (mA) | peak fT, 27 C / 85 C (GHz) | Kirk knee (mA) |
|---|---|---|---|
| 1 | 2.69 / 2.49 | 347 / 312 | 6.3 |
| 2 | 5.29 / 5.27 | 347 / 312 | 12.4 |
| 3 | 7.59 / 7.56 | 347 / 312 | 18.8 |

The on-device current of a quad switch is I_TAIL / 2 = 4 mA. Two Nx = 1 units per switch
(Nx = 2 of emitter) put it at 4 / 5.3 = 0.76 of the peak-fT current, well below the knee. The
quad now has four units per switch, at 1 mA each or 0.38 of the peak-fT current, because the
kit's area mismatch per instance set the IF offset (failure note "IF offset at the slow
corners"). The conversion gain did not drop.

## Follower

`signoff sim signoff/mixer.toml dev_follower --corner tt --at temp=27,85` drives an npn13G2
follower from 190 ohm into 50 ohm at 2 GHz. At 3 mA and Nx = 10 the gain is 0.792 at 27 C and
0.768 at 85 C, against the 0.78 budget. Nx = 10 adds 27 to 28 fF to the IF node, so the
follower is Nx = 8 at 3.5 mA, which gives 0.795 with 22 fF (blk_ef_out, tt).

## Bleed ratio k and load

The first circuit ran the bleed at k = 0.35 (five 8/0.3 um units a side, 1.42 mA) and R_L at
177 ohm. Its VDSAT of 0.44 V was too close to the 0.47 V across it, so it loaded R_L from the
edge of triode (failure note "Conversion gain at ss_hot"). The bleed is now four units of
`sg13_lv_pmos w=28u l=0.3u` a side at 2.1 mA, so k = 2.1 / 4 = 0.5, at half the current
density of the old units and a VDSAT of 0.32 V. R_L is 243 ohm of rppd, in series with the
7.4 ohm of the peaking coil, and V_L stays near 0.48 V. The VBP master and the PMOS mirrors
that copy it were widened with the bleed, so they keep its density.

## D_LO

`signoff sim signoff/mixer.toml dc_point --corner CORNER` prints the operating point of the
whole mixer. The pair's saturation voltage is PSP's VDSS of a replica device that the bench
biases at the operating point of one pair device, because the extracted core renumbers its
devices and the pair itself can then no longer be probed by name. The bleed's VDSAT comes from a
replica of one bleed unit in the same way. The table is from the extracted core, at commit
4091eaf.

| | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|
| D_LO (V) | 0.883 | 0.875 | 0.875 | 0.785 |
| V_L (V) | 0.475 | 0.516 | 0.450 | 0.421 |
| quad VBE (V) | 0.873 | 0.924 | 0.814 | 0.842 |
| VCM_RF (V) | 1.003 | 1.074 | 0.931 | 1.029 |
| tail node V_X (V) | 0.172 | 0.165 | 0.180 | 0.158 |
| pair VDS (V) | 0.572 | 0.412 | 0.756 | 0.590 |
| pair VDSAT (V) | 0.305 | 0.292 | 0.323 | 0.308 |
| bleed VDSAT (V) | 0.324 | 0.296 | 0.354 | 0.355 |
| supply current (mA) | 19.8 | 19.2 | 20.6 | 18.7 |

The window for D_LO, in typical terms, has two ends. The quad collectors must stay above their
bases at 2.375 V and -20 C with three sigma of mismatch, and the pair must keep VDSAT + 50 mV at
ss_cold with the RF swing. The first circuit centred D_LO at 0.867 V with an LO swing of 0.17 V a
side. The reworked LO buffer swings 0.19 V a side at tt, and D_LO went up to 0.883 V with it. The
quad VCB at ss_cold, -20 C and rated input is 101 mV (56 mV for the mean less three sigma), and
the pair keeps 0.39 V of VDS against 0.29 V of VDSAT there (stress bench, extracted core, commit
4091eaf).
