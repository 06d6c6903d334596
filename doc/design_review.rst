Design review
=============

The plan was reviewed before any circuit was drawn, by reading the specification, the locked limits and the
architecture with hand calculations against the kit's model cards. A second review of the plan added the cases at the
end of the table. Each finding below is kept with the failing case it was shown by, its severity, the fix that is now
in the circuit, and the bench or run that covers it. The figures in the failing cases are the reviewers' hand
estimates, not simulation results.

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 30 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - high
     - Power-down at ff_hot, VPP 9 V, with the fuse return at VSS. Every switch sees VDG = 9 V, and the kit's GIDL
       (about 1.7 nA/um at L 0.5 um, with no temperature term) takes the row over the 1 uA power-down limit.
     - A shared footer (nfet_g5v0d10v5 from FB to VSS, gate from the VDD domain) that is off in power-down, so FB
       floats up until the switches' GIDL equals the footer's off current.
     - powerdown bench at ff_hot, VPP 9 V, from the settled operating point, printing the switches' share, the rest and FB
   * - 2
     - high
     - A switch sized for 18 mA at ss_hot and VPP 5.5 V is about 1.5 mm wide. Its 12 to 13 pC of gate charge lifts
       VL by 0.55 to 0.73 V on CO and drops the switch VGS below 4.0 V.
     - The switch is sized for 14 mA at the low drive limit of 4.365 V (about 110 um at L 0.5 um, about 1 pC).
     - pulse bench at ss_hot VPP 5.5 V and at ff_cold VPP 9 V with low capacitors; program bench at ss_hot
   * - 3
     - high
     - At VPP 9 V a single bias cascode sees VDS 4.35 V. Impact ionisation sends 2.4 to 4.8 % of I0 into the
       substrate, RA carries more current than R1, and the drive rises by up to 120 mV.
     - A second nfet_g5v0d10v5 is stacked above the cascode with its gate at about 0.55 VPP, so that no device in the
       I0 path sees more than 2.5 V. The power-down switches stay outside the loop that senses R1.
     - drive bench at VPP 9.0 V at every corner, printing the current at the top and at the bottom of the string
   * - 4
     - medium
     - The bias generator had no start-up path, and the all-zero state holds by itself at ss_cold.
     - A start-up branch injects current into the bias loop and turns off once I0 passes half its final value.
     - startup bench from the zero state, at power-down release and during a slow VPP ramp, at every corner
   * - 5
     - medium
     - After a long power-down the sink gate is left high. At release the error amplifier has no bias yet, the sink
       pulls VL down unchecked, and the drive passes 5.0 V.
     - A pull-down on the sink gate is held on in power-down and released once the bias is up.
     - wake bench started from a long-sleep state (VPP ramped while asleep), at every corner
   * - 6
     - medium
     - A fuse whose resistance rises before 0.3 uJ loses power as VPP^2 / R, and at 12 mA it can still be at 2.3 to
       3 kOhm when the 10 us pulse ends.
     - The fuse model holds r_intact up to 0.3 uJ and rises over the next 0.05 uJ. The switch gives 14 mA, which
       reaches 0.3 uJ in 5.2 us.
     - row bench, printing the lowest programmed resistance at the end of each pulse; the fuse model's own test
   * - 7
     - low
     - The sequencer captured q two cycles after strobe, exactly the 40 ns read time limit, so a read path at 38 to
       40 ns fails through flop setup.
     - q is captured three cycles (60 ns) after strobe.
     - sequencer testbench in Icarus and the row bench
   * - 8
     - low
     - A bias OTA with an NMOS input pair at VREF = 1.2 V leaves 0.14 V for its tail at ss_cold, and a PMOS pair with
       its well at its source cannot reach the 2.4 to 2.7 V cascode gate.
     - The OTA has a PMOS input pair with its n-well at VPP.
     - startup and stability benches at ss_cold, VPP 5.5 V
   * - 9
     - low
     - With the stacked device's gate at VPP / 2, at VPP 5.5 V and ss_cold the lower cascode keeps 0.12 V against a
       VDSAT of 0.13 V, and I0 collapses.
     - The stacked device's gate comes from a divider at about 0.55 VPP.
     - drive and startup benches at ss_cold, VPP 5.5 V
   * - 10
     - high
     - With VDD at 0 V and every node at 0 V, VPP is ramped to 9 V. The sink gate pull-down needs VDD and stays off,
       the Miller capacitor lifts the floating sink gate to its threshold, and the sink holds VL near 1 to 2 V. The
       dead-time buffers then see 7 to 8 V across their 5 V gate oxides.
     - An nfet_g5v0d10v5 in series under the sink, gated by the active-high enable, so that with VDD absent nothing
       can pull VL down.
     - nosupply bench, VPP ramped to 9 V with VDD at 0 V, printing the highest VPP - VL (project row unpowered_drive)
