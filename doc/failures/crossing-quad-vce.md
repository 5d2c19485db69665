# Quad VCE and pair VDS at fast transistors with high-resistance poly, hot

**Seen:** the first run of `make crossings` (commit aca88df, schematic) met every row at every
crossing, but two margins were thin at ff MOS and bcs HBT with wcs poly at 85 C. At 2.625 V the
largest quad VCE was 1.483 V against the 1.5 V of hbt_stress, and some of the 30 mismatch samples
of the stress bench reached 1.54 V. At 2.375 V the pair kept only 43 mV of VDS over its VDSAT of
0.333 V (dc_point), against the 50 mV that the headroom budget holds.

**Cause:** both come from a large D_LO (1.006 V, against 0.883 V at tt) meeting a low quad VBE
(0.81 V). At that time all of R_LO was silicided poly, whose +3100 ppm/K and 14% spread at wcs
lifted D_LO by 70 mV at 85 C, and the LO tail current was 6% higher at ff because its L = 0.5 um
devices followed their drain voltage. A high D_LO lowers the quad emitters, which are the pair
drains, and raises the VCE of the switch that is off.

**Fix:** half of R_LO went back to rppd (63 ohm of each), which keeps part of the swing's
temperature tracking, and the LO tail and its reference went to L = 1 um at twice the width. On
the schematic (`signoff sim` of dc_point and stress at that crossing, on the cells of commit
5b4291f) the largest quad VCE is now 1.424 V at 2.625 V, and the pair keeps 66 mV over VDSAT at
2.375 V. The gain at ss_hot moved by less than 0.1 dB, and the offset stayed at 32 mV.

The last run of `make crossings` (commit e5f3094, extracted core, page "Corner crossings") met
every row at all 27 crossings but power, which the specification holds at typical only. Its
largest quad VCE is 1.456 V (ff with wcs poly and cap, -20 C, 2.625 V), 1.49 V for the largest of
30 mismatch samples, and the pair keeps at least 65 mV over its VDSAT at the operating point (ff
with wcs poly, 85 C, 2.375 V).
