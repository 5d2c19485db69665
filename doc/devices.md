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
(Nx = 2 of emitter) put it at 4 / 5.3 = 0.76 of the peak-fT current, well below the knee.

## Follower

`signoff sim signoff/mixer.toml dev_follower --corner tt --at temp=27,85` drives an npn13G2
follower from 190 ohm into 50 ohm at 2 GHz. At 3 mA and Nx = 10 the gain is 0.792 at 27 C and
0.768 at 85 C, against the 0.78 budget. Nx = 10 adds 27 to 28 fF to the IF node, so the
follower is Nx = 8 at 3.5 mA, which gives 0.795 with 22 fF (blk_ef_out, tt).

## Bleed ratio k and load

With gm/ID = 4.75 at 85 C instead of the 3 to 4 of the plan, the gain needs far less bleed
than k = 0.45. The bleed is five units of `sg13_lv_pmos w=8u l=0.3u ng=2` a side at 1.42 mA,
so k = 1.42 / 4 = 0.35. The fifth unit was added for quad headroom (see the failure notes),
and it lowers V_L at the same R_L. R_L is 177 ohm of rppd, in series with the 2.8 ohm of the
peaking coil.

## D_LO

`signoff sim signoff/mixer.toml dc_point --corner CORNER` prints the operating point of the
whole mixer. The pair's saturation voltage is PSP's VDSS of a replica device that the bench
biases at the operating point of one pair device, because the extracted core renumbers its
devices and the pair itself can then no longer be probed by name.

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| D_LO (V) | 0.867 | 0.854 | 0.861 |
| V_L (V) | 0.468 | 0.501 | 0.447 |
| quad VBE (V) | 0.874 | 0.924 | 0.815 |
| VCM_RF (V) | 1.007 | 1.075 | 0.936 |
| tail node V_X (V) | 0.175 | 0.166 | 0.183 |
| pair VDS (V) | 0.585 | 0.431 | 0.766 |
| pair VDSAT (V) | 0.305 | 0.291 | 0.323 |

The window for D_LO, in typical terms, has two ends. The quad collectors must stay above their
bases at 2.375 V and -20 C with three sigma of mismatch, which needs about 0.81 V. The pair
must keep VDSAT + 50 mV at ss_cold with the RF swing, which allows up to about 0.93 V. We
centred D_LO at 0.867 V. The plan's window of 0.75 to 0.80 V assumed a 0.15 V LO swing and a
pair at J_PfT. The LO buffer gives 0.17 V a side, and the pair at 0.10 mA/um saturates at a
lower VDS, so the window moved up.
