Design review
=============

The plan was reviewed twice before and during the first circuit, a third time after the
first circuit had run at its corners and at crossings of them, and a fourth time before the
quadrature and image-reject modes were built. Each finding below is a case that the reviewers
worked through, with what we changed and the testbench or row that now covers it. In the first
two tables, figures are from the schematic in ``signoff run signoff/mixer.toml`` at commit
bd57214, unless a row says otherwise. The third and fourth tables give their own runs.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The followers were budgeted at 0.88, the gain into 100 ohm a side. Into 50 ohm a side,
       with the kit's emitter resistance, they give about 0.77, and with the plan's largest
       bleed the gain at ff_hot fell under 1 dB.
     - high
     - The follower gain is budgeted at 0.78 and the bleed is part of the load. The device
       benches gave gm/ID = 5.2 /V (tt) and 4.75 /V (85 C) at the pair's density, more than
       planned, so k = 0.35 is enough. The follower is Nx = 8 at 3.5 mA (0.795).
     - dev_nmos_ft and dev_follower (the device figures page); conv_gain was 3.29 dB at ff_hot.
   * - R2
     - Bias branches from VDD to VSS span over 2.4 V across two lv devices, so mos_stress and
       hbt_stress fail at every corner.
     - high
     - Every such branch in the bias cell carries an sg13_hv cascode or an rppd drop. The
       stress bench checks every lv MOS (VGS, VGD, VDS, VGB) and every HBT VCE of the whole
       mixer, bias included, from the flattened netlist.
     - stress bench: mos_stress 1.13 V and hbt_stress 1.42 V at worst (ss_cold, 2.625 V,
       -20 C).
   * - R3
     - With the bleed the load resistance roughly doubles. With the plan's IF node capacitance
       the bandwidth fell to 4.6 to 5.8 GHz.
     - high
     - No MIM capacitor at the IF. The IF node measures 87 fF at tt with the follower
       and bleed (blk_ifnode), and the load is 160 ohm.
     - ifbw: if_bw at -20, 27 and 85 C at every corner, 13.3 GHz at worst (ss_cold, 85 C).
   * - R4
     - L_P is fixed while R_L and C_L fall about 10% at ff and -20 C. A coil sized at typical
       peaks by about 1.4 dB there.
     - medium
     - L_P = R^2 C / 2 is taken with the fast cold values from blk_ifnode (144 ohm, 81 fF),
       which gives 0.84 nH.
     - ifbw: if_peaking at -20, 27 and 85 C at every corner, 0.02 dB at worst.
   * - R5
     - The D_LO window was worked out with V_L and the swings at tt but VDD and VBE at
       ss_cold. It is 50 mV wide, not 130 mV.
     - medium
     - D_LO was set after VBE and VDSAT were measured (dc_point). The window moved up to about
       0.81 to 0.93 V because the LO swing is 0.17 V a side and the pair saturates at 0.29 V.
       D_LO is centred at 0.867 V.
     - quad_headroom (114 mV at ss_cold); the stress bench prints vds_pair_min_v (0.42 V at
       ss_cold, 2.375 V, -20 C).

Second review
-------------

Both cases held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - Gain, IF bandwidth and peaking are required on the extracted core, but their rows run
       the schematic core. Suppose 20 fF of drawn wiring on the IF node at slow hot. The
       bandwidth could then fall below 6 GHz while the row still passes.
     - high
     - gm_stage, quad and if_load are wrapped in one cell (cells/core.sp), which the top cell
       instantiates. An extracted netlist can then replace it in the whole mixer. The core
       is now drawn (layout/core.py), and every whole-mixer bench runs its extraction.
     - conversion and ifbw on the extracted core (third table, C1 and C7).
   * - S2
     - Ordinary mirror errors use up the quad's headroom margin. V_L is the difference of the
       tail and bleed currents, so a tail 2% high and a bleed 2% low raise it by about 30 mV,
       and an LO current 2% low costs another 15 mV.
     - high
     - The bleed was raised by one unit a side (0.28 mA), which lowers V_L by 47 mV at the same
       R_L and gain. D_LO is centred in its measured window. Mismatch is now part of the check.
     - project row quad_headroom_mismatch: the mean less three sigma of 30 samples is 62 mV
       at ss_cold, 2.375 V, -20 C.

Third review
------------

This round started from the first circuit run at its three corners and at eight crossings of
process, passives, supply and temperature. It added the fourth locked corner, ss_hot (slow MOS
and HBT with low-resistance poly, 85 C, 2.375 V). Figures marked "extracted" are from ``signoff
run signoff/mixer.toml`` at commit 4091eaf, with the core as its extracted layout and the other
blocks from their schematics. The attempts named below are in the failure notes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - At ss_hot the first circuit gave 0.10 dB of conversion gain against 1.5 dB. The three
       old corners paired slow transistors with slow poly, so no row saw that the poly, the
       LO swing at the quad, g_m and the followers all lose together when slow transistors
       meet low-resistance poly.
     - high
     - The load was reworked (C8): bleed at k = 0.5 in saturation, R_L 243 ohm, coil 2.63 nH.
       The LO buffer pair went to Nx = 4 and half of R_LO to silicided poly, so the swing grows
       with temperature. Six attempts are recorded in the note "Conversion gain at ss_hot".
     - conv_gain at ss_hot: 3.04 dB extracted (3.5 dB on the schematic).
   * - C2
     - Making I_LO track the poly to hold the LO swing would move the quad bases too, because
       D_LO is I_LO times R_CM plus half of R_LO, about five times the swing. At ss_cold that
       empties the quad's headroom, and a temperature-tracking I_LO breaks even the nominal row.
     - high
     - I_LO stays a plain mirror. Only R_LO carries a temperature coefficient, and only half of
       it is silicided poly: all of it lifted D_LO by 150 mV at fast transistors with
       high-resistance poly and 85 C, where the quad VCE reached 1.48 V. The pair replica and
       the LO tail reference were made four and sixteen times larger, which took the mismatch
       spread of the quad VCB from 25 to about 15 mV.
     - quad_headroom 89 mV and quad_headroom_mismatch 56 mV (ss_cold) extracted; the stress
       bench prints the pair's least VDS (0.39 V at ss_cold, 0.54 V at ss_hot); hbt_stress
       1.43 V; make crossings.
   * - C3
     - A model whose switching term is fitted to the whole mixer's gain and then compared with
       that same gain cannot fail the gain-agreement row.
     - high
     - The model bench fits every parameter from block runs on the extracted core that are not
       the compared figure. The pair is run through the quad held steered with its collectors
       held, the LO buffer drives the quad while the pair gives it a DC emitter current and a
       small 24 GHz current, and the load and the followers are run alone. V_sw comes from the
       switching ratio, IF current over steered RF current, with the LO amplitude measured at
       the quad bases, and is written as 2 V_T plus the emitter degeneration r_e I_EE. It comes
       out at 116 mV at tt and 156 mV at ss_hot, two and three times 2 V_T, so the physical
       2 V_T alone would have overstated the gain where the LO is weakest. The model's
       conversion gain is then compared with the same conversion testbench run on the whole
       mixer.
     - model_gain: gain_err_db +0.04, +0.03, +0.05 and +0.05 dB at tt, ss_cold, ff_hot and ss_hot (``signoff run
       signoff/mixer.toml`` at commit d5828c8). The fault followers_on_coil_taps, which the block
       runs cannot see, fails the row by 16.8 to 18.2 dB in the same run.
   * - C4
     - The extracted core is flat and renumbered, so a stress scan that picks the quad and the
       pair by subcircuit finds nothing there, and dropping the filter takes in the LO buffer,
       whose own collectors fall below their bases at the LO peaks.
     - medium
     - The quad is every npn with its collector on CP or CN and its base on QBP or QBN, the pair
       every lv NMOS with its drain on DP or DN and its gate on RFP or RFN. dc_point takes the
       pair's VDSAT from a replica, and the tail node is a net of core, so its name survives.
     - tests on a flat renumbered netlist with a known answer and on one where nothing matches;
       the stress rows on the extracted core.
   * - C5
     - Offset scales with R_L over the LO swing. The larger R_L alone took the 30-sample offset
       toward 40 mV, and a 30-sample figure scatters by about 5 mV.
     - medium
     - A larger LO swing at every corner (0.19 V a side at tt), and each follower split into
       two units. Four quad units a switch would halve the quad's share, but the quad would
       then run at 0.38 of its peak-fT current instead of the specification's 0.7, so we did
       not.
     - dc_offset 31.9 mV extracted (30 samples); make offset-long gives 31.3 mV and sigma
       10.5 mV over 200 samples.
   * - C6
     - The noise estimate scaled the steered noise by pi^2/8, which assumes the conversion gain
       is 2/pi of the steered gain. The measured ratio is 4.7 to 5.7 dB, not 3.9 dB.
     - medium
     - The noise bench now measures the conversion gain in the same run and refers the steered
       output noise to it. The estimate still takes the mixer's noise while switching to be
       its steered noise, and leaves out the quad's noise during the LO edges.
     - nf_dsb (stretch): 11.0 to 14.3 dB extracted, listed as missed at ff_hot and ss_hot.
   * - C7
     - The layout key points at a GDS that is never committed, so in a clean clone no
       whole-mixer bench could run.
     - medium
     - ``make check`` builds the layout before ``signoff run``.
     - .ci/run on a clean clone.
   * - C8
     - The bleed ran at VDSAT 0.44 V with V_L 0.47 V across it (0.48 against 0.42 V at ss_hot),
       so it sat in triode and turned 177 ohm of poly into 159 ohm at tt and 139 ohm at ss_hot.
     - high
     - Four 28/0.3 um units a side at VDSAT 0.32 V. dc_point prints the bleed's VDS less VDSAT,
       67 mV at ss_hot on the schematic.
     - blk_ifnode (189 ohm across the IF node at ss_hot, schematic); conv_gain at ss_hot.
   * - C9
     - At fast transistors with high-resistance poly and 85 C, D_LO rose to 1.01 V while the
       quad VBE fell to 0.81 V, so the quad VCE reached 1.48 V at 2.625 V and the pair kept only
       43 mV over its VDSAT at 2.375 V. No locked corner has that crossing.
     - medium
     - Half of R_LO back to rppd, and the LO tail at L = 1 um, so its current moves less. The
       crossing now gives 1.42 V and 66 mV on the schematic.
     - make crossings (the generated page "Corner crossings", commit e5f3094, extracted core):
       every row met at 27 crossings but power, which is held at typical only; largest quad VCE
       1.456 V, least pair margin over VDSAT 65 mV.

Fourth review
-------------

This round read the plan for the quadrature and image-reject modes after the single mixer was
signed off (commit 490a753), and ran the extracted single mixer at every corner. M2, M3 and M6
concern the image-reject mixer and the model; each row names the run that answers it. Figures marked "extracted" below are
from the runs named in each row, with the cores as their extracted layout and the other blocks
from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - The LO buffer's outputs are currents into 126 ohm. A two-stage RC polyphase filter
       looks like about 50 ohm a side at 22 GHz, so driven straight from the buffer it would
       leave the quad drivers 20 to 40 mV, too little to switch the quads. The offset grows as
       the LO swing falls, so at ss_cold it would reach about 70 mV.
     - high
     - lo_ef, a follower pair after the preamp, drives the filter at 216 ohm, and each quad has
       its own limiting driver, lo_drv: a resistive gain stage degenerated at DC, then the output
       stage of lo_buffer. A coil across the preamp's outputs (lo_coil) tunes them before the
       split into I and Q and nearly doubles their swing at ss_hot. A coil on the drivers' own
       gain stage was tried and dropped, because it turned the output pair's capacitance
       mismatch into 4.6 deg sigma of I/Q phase (failure note "LO drivers short of the single
       mixer's swing at the slow corners").
     - lo_quadrature in ``signoff run signoff/mixer_iq.toml`` at commit 6652f95 (schematic LO
       path, extracted cores): each quad gets 0.99 (ss_hot) to 1.19 times the single mixer's
       swing, which moves at most 0.72 dB from -9 to -3 dBm of LO, and the phase error is within
       0.70 deg, -2.27 to +2.36 deg over 30 samples. dc_offset_i and dc_offset_q of the same run
       are -32.1 to 25.2 mV at worst (ss_hot), and power_iq is 117.4 mW.
   * - M2
     - The IF polyphase filter of the image-reject mixer passes DC, so a third follower after it
       would sit two VBE below the collectors and saturate its sinks; at ss_cold the outputs
       fall near 0 V.
     - high
     - if_amp, a degenerated CML pair, takes the filter's outputs through coupling MIMs, biases
       its bases from its own collectors' common mode and sets its collectors 0.3 V under VDD,
       the middle of ef_out's window at 2.375 V and -20 C. The MIMs also keep the cores' offsets
       from the output. The I and Q followers got NMOS sinks on VB_LO, because an npn sink on
       VB_EF sits 77 mV into saturation at ss_cold (failure note "I and Q follower sinks
       saturated at ss_cold").
     - if_chain_saturation in ``signoff run signoff/mixer_ir.toml`` at commit ffd3d9f (every
       npn13G2 of ef_ppf, if_amp and ef_out at rated input, both supply and temperature ends):
       the largest V_BC is -8 mV (ss_cold), -30 mV or lower elsewhere. conv_gain_ir is 9.36 dB
       at ss_cold.
   * - M3
     - The three-stage IF filter loses 3 to 4 dB for the passed sequence, which with a third
       follower takes mixer_ir's gain at ss_hot to about -0.6 dB against 1.5 dB.
     - high
     - if_amp restores the gain, and the I and Q followers drive the filter unloaded at about
       1 mA a side. The filter's impedance doubles from stage to stage (200, 400 and 800 ohm),
       so it loses 2 dB rather than 3 to 4; if_amp's gain is 1.5 to 1.7 from the filter outputs,
       held there by ef_out's window at ss_cold (listed as ir_path_architecture).
     - conv_gain_ir and power_ir in ``signoff run signoff/mixer_ir.toml`` at commit ffd3d9f:
       8.80, 9.36, 7.53 and 3.30 dB at tt, ss_cold, ff_hot and ss_hot; 119.1 mW at tt.
   * - M4
     - Image rejection as four transients a mismatch sample costs about 99 core-minutes for 30
       samples, near 12 minutes of CI on 8 cores before anything else runs.
     - medium
     - The image bench runs two transients a sample, each with a wanted tone and an image on the
       250 MHz grid that land on different IFs (24.0 with 19.75 GHz, 24.25 with 20.0 GHz), and
       reads 4 ns after 1.1 ns. mixer_iq and mixer_ir run at ngspice's default reltol with 2 ps
       steps where no edge needs 1 ps, the LO phase's mismatch row reads a short deck of the
       -6 dBm level alone, and ``make check`` runs the configurations side by side and prints
       each one's run time.
     - The times printed by .ci/run on a clean clone at commit ffd3d9f, the configurations side by
       side: core.toml 34 s, mixer.toml 843 s, mixer_iq.toml 1054 s, mixer_ir.toml 1352 s, make
       check 1367 s in all. The image testbench took 30% of the summed run time of every job.
   * - M5
     - The offset row was held at tt alone. At ss_hot, where the LO swing at the quad is
       smallest, its mean plus three sigma was 43.7 mV, and 43.3 mV at ss_cold, against 40 mV;
       both modes reuse this core.
     - high
     - The lock now holds dc_offset at every corner. The quad carried 95 to 97% of the variance
       (failure note "IF offset at the slow corners"). Each switch is now four Nx=1 units
       instead of two, which halves each unit's current and averages four area draws. The
       units now run at 0.38 of their peak-fT current, listed as quad_density. A larger LO
       swing was tried first and spent the quad and pair headroom.
     - dc_offset in ``signoff run signoff/mixer.toml`` at commit 6652f95 (extracted core, 30
       samples a corner): -22.1 to 18.0 mV at tt, -25.4 to 20.2 mV at ss_cold, -21.4 to 17.8 mV
       at ff_hot and -29.1 to 23.5 mV at ss_hot. ``make offset-long CORNER=ss_hot`` at commit
       f1a0f86 (200 samples): mean 0.29 mV, sigma 9.62 mV, -28.6 to 29.1 mV (page "IF offset
       over 200 mismatch samples").
   * - M6
     - The model's third-order term comes from the pair's static transfer, so its IIP3 stands 2
       to 4 dB above a transistor two-tone of the extracted mixer. The row passes with margin,
       but a system designer would read the wrong linearity from the model.
     - medium
     - g3 is now fitted from a single-tone sweep of the core with its load in place, read at
       the collectors ahead of the followers (page "Verilog-A model", section "Third-order
       term"). Most of the third order comes in with the collector swing.
     - ``make twotone-record`` at commit a46380d (tones 50 MHz apart, -35 and -25 dBm a tone):
       transistors with the extracted core 3.09, 3.00, 3.83 and 4.86 dBm at tt, ss_cold, ff_hot
       and ss_hot, the model 2.86, 3.08, 3.53 and 4.72 dBm, within 0.3 dB (page "IIP3
       record"). The iip3 row reads 3.19 to 4.77 dBm.
