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

The first whole-row circuit was then reviewed from its schematics, benches and stored results, and the fixes offered
for its faults were reviewed once more before they went in. Entries 11 to 17 below carry the fixes as built. Where the
second reading found a first fix wrong (a Miller capacitor whose low side follows VL, a clamp across it, a loop break
between the amplifier's output node and the sink gate, block rows of 2 % and 1 %, reference returns left on VSS, VPP
ramps of any rate), the entry gives the corrected fix.

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 30 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 11
     - high
     - Power-down at VPP 9 V. The sink gate is held at VSS while VL floats up to VPP, so the rail_reg Miller
       capacitor (cap_mim_m3_1 from VL to the sink-gate RC) climbs toward 9 V, against the 0 to 5.0 V over which the
       kit's MiM model holds. With VDD missing it still holds 4 V or more.
     - The Miller capacitor is a series pair, CMA and CMB, each half twice the value, with its top plates on the
       midpoint. Two matched stacks of three diode-connected pfet_g5v0d10v5, each in its own n-well at its source,
       hold the midpoint half-way between VL and the zero resistor, so each half takes half of VL - zm (4.5 V at
       VPP 9 V asleep). The stacks draw 0.16 uA at ff_hot and 9 V (a probe deck of the stacks alone, schematic, kept in
       the design notes).
     - project rows mim_stress from the benches that change mode (startup, ramp, wake, row, nosupply)
   * - 12
     - medium
     - The program current returned through the VSS that also carries R1 and VREF's return. The drive is
       3.75 x (VREF - dVSS), so 14 to 25 mA through 1 Ohm of shared ground moves it by 52 to 94 mV, and the drive
       bench only saw the idle state.
     - The footer's source is a ground pin of its own (PGND). The read path's reference resistor and its sense and
       reference capacitors return to FB, so a bounce of either ground is common to both sides of the latch. The rig
       puts 1 Ohm on both ground pins, with VREF's source on the board ground, and the drive bench reports the worst
       of the idle state and column 7 on into an intact 300 Ohm fuse at steady state.
     - drive bench (vdrv_min and vdrv_max over both states; drive rows), read and row benches
   * - 13
     - low
     - The rail loop was broken at the divider tap. With a column on, a second loop closes through the pad and the
       opened loop has a right-half-plane pole, which the post script accepted as a special case. A break between the
       amplifier's output node and the sink gate would leave the positive path through the Miller RC closed. With the
       loop broken in the right place, the stability bench on the extracted rail read 45 to 47 deg at ss_cold, VPP 9 V,
       with a column on and a zero resistor of four units.
     - The amplifier's output drains (ao) and the node that carries the sink gate, the Miller RC, the clamp and the
       pull-down (sg) are separate ports of rail_reg, joined by a met1 link in the row, and the Tian probe breaks that
       link. The post script refuses any loop gain that does not start near 0 deg. The Miller zero resistor is two
       units, which gave the most margin at ss_cold of the two, three, four and six units tried. A 20 uA load step on VL, idle and programming, with both loops closed, prints the ring-back.
     - stability bench (rail_stability, rail_step_overshoot_pct)
   * - 14
     - low
     - wake_settle read the drive at one instant, 5 us after release, while the row asks that it stay within 2 %
       from then on.
     - The wake bench takes the worst error from 5 us after release to the end of its run and prints the settling
       times to 2 % and 1 %.
     - wake bench (wake_settle)
   * - 15
     - low
     - Awake, VPP lost at 9 V/us. Below about 5 V the bias stops and the sink turns off, CO carries VL below VSS,
       and the sink's drain junction clamps it.
     - A clamp block, vl_clamp, places an nfet_g5v0d10v5 from VL to VSS with its gate held about one threshold above
       VSS by a diode-connected replica fed from en. Below VSS it conducts with VL as its source and carries CO's
       discharge current. It draws nothing in power-down or without VDD, and 1 to 3 uA from VL while awake.
     - ramp bench (vl_low, project row ramp_rail_floor): -0.254 V at worst (ss_hot, revision db97fe4, extracted
       core), against -0.689 V (tt) before the clamp
   * - 16
     - low
     - A blown fuse of 25 kOhm or more read with VPP at 0 V. The read current lifts FZ until the switch drain's
       junction to its n-well conducts.
     - An nfet_01v8_lvt clamp from the sense node to VSS, with a matching device on the reference side, limits the
       sense node and so FZ. The read bench reads 1 MOhm blown fuses at VPP 0 V and prints the highest FZ, the
       current into the switch wells and whether those bits read right.
     - read bench (fz_open_max, i_well_open_ua, open_errors)
   * - 17
     - medium
     - A fast VPP ramp while awake lifted VPP - VL above 5.0 V. VA lagged VPP because its wire capacitance to VSS
       charged through RA, and the Miller capacitor's kick on the sink gate held VL back.
     - The VPP-referenced lines of the row (VA, VB, vbp and VL) run between VPP shields, the soft-start capacitor on
       VA has three units in place of two with VA on its top plate (four held VA better but slowed the wake past 2 %
       at ss_hot), and the Miller pair is three quarters of its first value (three units a half), which the
       amplifier's 20 uA tail slews faster. Ramps of 1 us or longer are covered, since a step into the pad's 3 nH
       rings past the device ratings whatever the circuit does.
     - ramp bench: 1 us ramps up and down, awake and asleep, and 5.5 to 9.0 V steps awake (project row
       ramp_drive_peak); mim_stress

Review of the corners-and-core release
--------------------------------------

A later review ran the release with bias_gen and rail_reg drawn in cases that the project's benches did not hold, and
a reviewer then read the plan's second-release section against the netlists.
Their figures come from the reviewers' runs and estimates.

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 30 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 23
     - high
     - A read at ss_hot (VDD 1.62 V, 125 C) with the strobe 20 ns after rden. The sense and reference nodes had not
       settled, and the latch saw 0.44 mV on the blown side (5 kOhm) and 2.6 mV on the intact side (300 Ohm), against
       39 and 48 mV at tt. With 30 mismatch samples reads returned up to 4 of 8 bits wrong, while read_mismatch was
       judged at tt alone.
     - The clears of sense and reference are released through 33 kOhm of res_high_po into 0.1 pF, about 5 to 8 ns
       after rden at every corner, in place of a weak device whose overdrive collapsed at 1.62 V and 125 C. The read
       current is about 1.45 times its first value, and the read mirror is degenerated so that its mismatch halves.
       Both latch inputs reach 20 mV within t_RS = 9.10 ns of rden (worst of 30 samples at ss_hot and ss_cold), and
       the strobe follows rden by rden_to_strobe, 20 ns, at least 1.5 t_RS in whole 50 MHz clocks.
     - read_margin with 30 samples at tt, ss_hot and ss_cold (read_mismatch, read_margin_intact, read_margin_blown,
       read_settle) and without samples at every corner and both VDD limits (read_modes and the margin rows)
   * - 24
     - medium
     - pd low, column 7 pulsing at VPP 9 V (ff_cold) or 5.5 V (ss_hot). VDD falls to 0 V in 1 us, stays off 4 us and
       returns in 1 us. en rose with VDD before the sink-gate hold engaged, the sink pulled VL down at 5 to 13 V/us,
       and VPP - VL peaked at 5.13 V (ff_cold) and 5.08 V (ss_hot).
     - A power-on detector, power_on, makes en. A thick-oxide PMOS like the hold's pull-up lifts a node against
       600 kOhm, so en stays low until VDD is 1.3 to 1.5 V, and then for about 1 us more while the hold discharges
       the sink gate. With en low the bias is cut, and VA returns to VPP through RA with no VDD, so a VDD return
       wakes the macro as a pd release does. The footer's enable falls about 0.2 us after en, so that a brownout
       mid-pulse turns the switches off before the footer opens.
     - brownout bench, VDD lost and restored with 1 us and 10 us edges, idle and with column 7 on
       (brownout_drive_peak, mim_stress_brownout, brownout_rail_floor)
   * - 25
     - medium
     - The same brownout with col_en7 held high, or col_en high before a pd release. The switch turned on during the
       wake with VPP - VL at 3.40 V (ff_cold) and 3.43 V (ss_hot).
     - ready_det drives ready, which gates every column's col_en in the VDD domain and is the macro's ready pin.
     - wake bench with col_en7 high from before the release, brownout bench with col_en7 held through the
       brownouts, ramp and pulse benches (project rows wake_conducting_drive, brownout_conducting_drive,
       ramp_conducting_drive, pulse_conducting_drive, each at least 4.0 V of drive while any switch carries more
       than 100 uA)
   * - 26
     - low
     - The drive is 3.75 x (VREF - dVSS) while R1 returns to VSS, so a ground that VSS shares with the program return
       moves it. With 0.5 Ohm of grid shared ahead of VSS and PGND (each still with its own 1 Ohm) and column 7 on
       into its 300 Ohm fuse, the drive bench measured a shift of -47.9 mV at ff_cold (-40 C, VPP 9 V, 24.7 mA) and
       -26.7 mV at ss_hot (125 C, VPP 5.5 V, 13.9 mA), and -45.1 mV at worst over VPP at ss_hot. These runs hold the
       rig's shared grid on the circuit before the fix (revision dd00c25, bias_gen and rail_reg extracted, the rest
       schematic, no mismatch).
     - R1 and its replica return to a VREFN pin, which the SoC ties to the ground of the VREF source, so
       I0 = (VREF - VREFN) / R1. VREFN runs on a met3 track of its own in the layout. The rig has a shared grid ahead
       of the VSS and PGND returns, 0 Ohm unless a bench alters it, with VREFN returned to the board ground ahead of
       it. On revision c2d7f22 the shift is +0.16 to +0.20 mV at every corner.
     - drive bench, shared-ground case (shared_ground_shift_mv; vdrv_min and vdrv_max hold it, so the drive rows
       judge it)
   * - 27
     - high
     - A ready threshold from a tap of RA follows the soft start. After 3 us of power-down at VPP 9 V, VA is back at
       VPP in 0.5 us while VL still sits 3.2 V below it, and such a comparator calls the sagging rail ready at once.
     - The threshold is a string of 113 units of R1's kind hung from VPP, with no capacitor, carrying vr / 32
       units, a copy of I0 that ready_det makes from vr over units of R1's kind. A comparator with a PMOS pair
       compares VL with its foot. A pull-down of about I0 / 80 on its output makes an even or unbiased comparator
       read not ready, and the set path also needs a copy of I0 to beat a weak pull-up from VDD.
     - wake bench (t_ready_us, vdrv_at_ready, wake_conducting_drive); ready_margin bench with 30 samples at tt and
       ff_hot (ready_mismatch, ready_mismatch_drive, ready_set_margin)
   * - 28
     - high
     - Margin tap switches of 1.8 V between the isolation device and the reference string sit at FB whenever the
       isolation is off, and FB floats to about 2.6 V in power-down and without VDD, against 1.98 V.
     - Each tap of the reference string has its own nfet_g5v0d10v5 isolation device, the size of the sense side's,
       from the tap to the reference node. A nor2 and three and2 in the VDD domain select one of them from rden,
       mblown and mintact and drive only their gates, so no 1.8 V device touches the string, and the selected path
       has no resistance that the sense side lacks other than the tap itself.
     - read_trip (trip of each mode, ratio rows) and read_margin (reads in all three modes)
   * - 29
     - medium
     - ready at 95 % of the drive sits inside the band that a switch turn-on uses (switch_vgs_min 4.32 V), so a
       ready that fell during the kick would chop the pulse.
     - ready is a latch. It sets after the drive has held above the set level for about 1.5 us and clears on en
       (pd or the power-on detector), or once the drive has stayed below a second tap, seven units higher on the
       same string, for about 1 us, longer than the 150 to 500 ns turn-on recovery.
     - pulse bench (pulse_conducting_drive; ready holds through the pulse), wake bench
   * - 30
     - medium
     - Margin trips at 1.5 and 0.4 times normal misread fuses that meet the specification. The blown margin trip
       would be 5.0 kOhm at ss_hot, and an intact 300 Ohm fuse read at 0.4 times normal leaves the latch about 15 mV.
     - The reference is ten equal res_high_po units (W 4 um, L 3 um) from FB, with the intact margin tap at 5 units,
       the normal tap at 8 and the blown margin tap at 10, so the ratios are 0.625 and 1.25 at every corner. The
       blown margin trip is at most 4109 Ohm over the corners (ss_hot).
     - read_trip rows read_trip_blown_high and read_ratio_*; read_margin reads of 300 Ohm and 5 kOhm fuses in all
       three modes with 30 samples at tt, ss_hot and ss_cold (read_mismatch)
   * - 31
     - high
     - Simulated at ss, -40 C, VDD 1.62 V, low passives: power_on's 1 um detector left det at 0.66 V; en never rose.
     - Detector 3 um wide: en releases at 1.08 to 1.43 V.
     - power_on bench; wake at ss_cold_rc_low
   * - 32
     - high
     - Simulated, mismatch at VPP 9 V: the stacked copy of I0 off vbn_ls moved the set level 2.6 % per sigma;
       the drive stood 18 mV above it.
     - ready_det copies I0 from vr over R1's units; sigma 0.4 %.
     - ready_margin bench
   * - 33
     - high
     - Simulated, power-down at VPP 9 V: ready's comparator pairs, bodies on floating tails, carried 6.6 to 7.3 V
       from gate to source.
     - Pair bodies at VPP; the tails float up with the gates.
     - powerdown_gate_stress, and the wake, pulse and row gate stress rows
