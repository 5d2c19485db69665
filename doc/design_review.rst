Design review
=============

The plan was reviewed twice before and during the first circuit. Each finding below is a case
that the reviewers worked through by hand, with what we changed and the testbench or row that
now covers it. Figures are from the schematic, in ``signoff run signoff/mixer.toml`` at commit
bd57214, unless a row says otherwise.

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
     - dev_nmos_ft and dev_follower (doc/devices.md); conv_gain is 3.29 dB at ff_hot.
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
       instantiates. An extracted netlist can then replace it in the whole mixer. The drawn
       core and its configuration of kind analog are not built yet. Until they are, the
       extracted-core condition of these rows stays on the pending list (core_drawn).
     - conversion and ifbw on the extracted core, once drawn.
   * - S2
     - Ordinary mirror errors use up the quad's headroom margin. V_L is the difference of the
       tail and bleed currents, so a tail 2% high and a bleed 2% low raise it by about 30 mV,
       and an LO current 2% low costs another 15 mV.
     - high
     - The bleed was raised by one unit a side (0.28 mA), which lowers V_L by 47 mV at the same
       R_L and gain. D_LO is centred in its measured window. Mismatch is now part of the check.
     - project row quad_headroom_mismatch: the mean less three sigma of 30 samples is 62 mV
       at ss_cold, 2.375 V, -20 C.
