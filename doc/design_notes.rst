Design notes
============

Each entry is a failure met while the design was built, with its cause and the fix now in the design. Unless an entry
names another run, its figures come from ``signoff sim`` runs of the block's own bench on the schematic netlists,
made while designing. The failing figures belong to the circuit before its fix, which this revision no longer holds.

Bias generator and rail regulator
---------------------------------

Drive 22 mV low at every corner
   The bias OTA's NMOS mirror had about 1.3 V of VDS difference between its two sides, which put the forced node at
   1.1937 V instead of VREF. The mirror is now cascoded.

Drive 4.657 V at ff_hot, 125 C, VPP 9 V
   The kit's impact ionisation current depends strongly on the model bin. For the OTA tail PMOS (W 2 um, L 2 um) the
   substrate current was six times the drain current at VSD 5 V, and the extra tail current pushed the OTA input pair
   into triode. At VSD 6 V most PMOS bins give 4 to 5 %, while L 2 um with W 3 um or more gives 0.02 %. Every PMOS
   that sees a large VSD now sits in an L 2 um, W 3 um or wider bin. The NMOS gives about 1 % at VDS 4 V and 6 % at
   5 V, so the replica branch that makes vbp has a third stacked device and stays under 2.8 V.

I0 running with VDD absent and VREF present
   With VDD at 0 V the OTA output held itself up on nA of leakage, and the inverter that pulls the cascode gate low in
   power-down had no supply, so 10 uA kept flowing from VPP. That inverter is now supplied from VREF.

Level shifter swing 6.5 V at ss_cold, VPP 9 V
   The copy of I0 that sets vbn_ls came from a single PMOS whose VSD grew with VPP to 7.7 V, so the level shifters'
   current rose by about half from VPP 5.5 to 9.0 V on the slow corners, and the dead-time buffer's input PMOS saw
   6.2 to 6.6 V gate-source. A PMOS cascode with its gate at VB now holds the copy's VSD near that of the reference.
   In an L 2 um bin the cascode's own impact ionisation still added 60 mV to vbn_ls at -40 C, so it is L 4 um. The
   figures come from a probe deck, not kept, that swept VPP from 5.5 to 9.0 V through the test rig with one column
   enabled, at each of the five corners on the schematic. After the fix it gave a swing of 3.78 to 4.15 V over every
   corner and VPP, and the pulse bench at ss_cold and ff_hot then printed at most 4.71 V of thick-oxide gate stress.

Miller capacitor at 9 V in power-down
   Asleep, VL floats up to VPP while the sink gate is held at VSS, so the single Miller capacitor from VL to the
   zero resistor took the whole of VPP. It is now a series pair with its midpoint held by two matched stacks of three
   diode-connected pfet_g5v0d10v5, each in its own well. A probe deck, not kept, of one stack pair across 0 to 9.5 V
   put the midpoint at 4.500 V at tt, ss_cold and ff_hot, with 0.16 uA at ff_hot and 9 V and under 1 nA at 3.5 V.

Drive 5.41 V through a 1 us VPP step from 5.5 to 9.0 V
   The ramp bench at tt, on the schematics, showed VA lagging VPP by 0.38 V at the end of the step. The estimated
   wire capacitance of VA and VB to VSS had to charge through RA, and the Miller capacitor pushed the sink gate up as
   VL followed VPP, which the error amplifier's 20 uA tail could not pull back in time. The VPP-referenced lines of
   the row now run between VPP shields (their wire loads go to VPP), the soft-start capacitor has three units in
   place of two with VA on its top plate, and the Miller pair is three quarters of its first value. The ramp bench
   then gave 4.87 V at ss_hot on the extracted core.

Wake settling 2.4 % at ss_hot with four soft-start units
   Four soft-start units held VA best through VPP ramps, but RA times the larger capacitor left the drive 2.39 % from
   its final value 5 us after release at ss_hot, VPP 5.5 V (wake bench, extracted core). Three units gave 0.87 %.

Rail phase margin 45 deg at ss_cold, VPP 9 V, with a column on
   With the loop broken at the amplifier's output and the rail extracted, the stability bench read 45.1 deg at
   ss_cold, VPP 9 V, in the programming state. A larger Miller zero resistor lowered the margin, since the pole it
   makes with the sink gate's capacitance moved toward the unity-gain frequency (six units gave 21 deg, four 47 deg,
   three 62 deg with the pair at four units a half), and doubling the sink's bleed current lowered it too. Two
   units with the pair at three units a half gave 65.4 deg. These figures come from stability bench runs at
   ss_cold on the extracted rail.

VL 0.69 V below VSS when VPP is lost awake
   In the ramp bench's awake case VPP falls from its corner value to 0 V in 1 us. Below about 5 V the bias stops and
   the sink turns off, while CO still holds about 4.5 V, so VL is carried below VSS until the junctions on VL
   conduct. The fix is a block of its own, vl_clamp. An nfet_g5v0d10v5 (W 200 um, L 1 um) runs from VL to VSS, and
   its gate sits at the VGS of two copies of itself, fed from en through a 400 kOhm res_high_po. Once VL falls below
   VSS, VL becomes the clamp's source and the clamp's gate drive grows by as much as VL falls, so it carries CO's
   discharge current (140 uA at ss_hot, 200 uA at ff_hot) before VL reaches -0.3 V. When pd is asserted or VDD is
   missing, en is low and the gate rests at VSS.

   .. list-table::
      :header-rows: 1

      * - Corner
        - vl_low before the clamp, a32d8bb
        - vl_low with the clamp, db97fe4
      * - tt
        - -0.689 V
        - -0.198 V
      * - ss_hot
        - -0.508 V
        - -0.254 V
      * - ss_cold
        - -0.487 V
        - -0.166 V
      * - ff_hot
        - -0.536 V
        - -0.244 V
      * - ff_cold
        - -0.600 V
        - -0.160 V

   Every figure comes from ``signoff sim signoff/snapfuse.toml ramp --corner CORNER --samples 0`` with bias_gen and
   rail_reg extracted and the other blocks, the clamp included, as schematics. The other two cases of the bench stay
   at or above 0 V.

   The clamp is not off in normal operation. With VL above VSS it mirrors the replica in saturation and draws half
   the feed, 1.0 to 2.7 uA over the corners at VL 1 to 4.5 V, which the sink gives up out of its 20 uA. At L 0.5 um
   DIBL raised that to 17 uA at VL 4.5 V and the leakage at VL 9 V in power-down to 1 uA at ff_hot, so L is 1 um.
   These figures come from a DC probe deck of the clamp alone, not kept. The hot corners keep the least margin,
   because there the clamp is in weak inversion at the peak and its current doubles only for every 33 mV further
   below VSS. A probe run of the awake case alone at ss_hot, with the clamp twice as wide on the same replica and
   feed, gained 23 mV for twice the idle current.

Drive 48 mV low on a shared ground
   R1 returned to VSS, so the drive was 3.75 x (VREF - dVSS), and a ground that VSS shares with the program return
   moved it. The drive bench's shared-ground case (0.5 Ohm ahead of VSS and PGND, column 7 on into 300 Ohm) shifted
   the drive by -47.9 mV at ff_cold (-40 C, VPP 9 V) and by -26.7 mV at ss_hot (125 C, VPP 5.5 V) on revision
   dd00c25. R1 and the replica string R1R, through its cut switch, now return to the VREFN pin, and the shift is
   +0.16 to +0.20 mV at every corner on revision c2d7f22. Both sets of runs are ``signoff sim signoff/snapfuse.toml
   drive --corner CORNER --samples 0`` with bias_gen and rail_reg extracted.

   The rest of bias_gen still refers to VSS, and none of it sets I0, since the loop forces vr to VREF whatever VSS
   does. A ground difference of tens of mV moves the amplifier's input common mode against its VSS-referred load by
   that much, a small part of its headroom. The start-up detector compares vr with VSS and trips near half of I0, a
   level that the running loop never comes near. The cascode gate divider, the loop's capacitor and the level
   shifters' mirror return to VSS, where their currents belong.

   The shared case costs one more DC sweep of the programming state, and every point of that sweep falls back on
   gmin stepping as the others do. At tt the bench's runs at -40 and 125 C took 95 and 62 s before it (revision
   3d372d8) and 141 and 77 s with it (revision c2d7f22, beside one other drive run).

Column blocks
-------------

Every bit read 0
   When the StrongARM latch fires, its input pair kicks charge into both inputs. The fuse input sits behind the large
   FZ capacitance while the reference input had almost none, so the reference was pushed up further and won every
   time. Both inputs now carry matched MIM capacitors and the reference top 0.25 pF, and the read current is about
   twice the first value.

Read current half its design value and swinging with VDD
   A plain 1.8 V PMOS diode needs 1.1 to 1.3 V gate-source, which leaves little across the 60 kOhm setting resistor
   at VDD 1.62 V. The read bias is now a low-Vt PMOS diode and mirrors.

Dead time 4.6 ns at ff_cold
   The delay capacitors grew from 0.3 to 0.4 pF.

Read latch inner nodes 0.55 V below VSS at strobe
   The read bench at ff_cold, VDD 1.98 V, on revision a32d8bb printed 2.529 V of 1.8 V device stress, from VDD to the
   inner node of a StrongARM latch (input device drain to its well). The inner nodes were released by their resets on
   the same fast edge that turned the tail on, so nothing held them while the tail turned on and the reset gates
   fell. The tail gate and the resets now have edges of their own, slowed by res_high_po and MIM pairs (about 1 ns on
   the tail and 1.5 ns on the resets), so the tail turns on before the resets let go and the resets take hold before
   the tail turns off. Two equalising devices join left to right and clear to set while they reset, the output latch
   nodes carry 0.1 pF each, and q is driven through 20 kOhm into 50 fF, which keeps the rig's load on q from
   overshooting. With resets of W 2 um, L 0.15 um a scratch copy of the column (eight read columns, footer and rig
   drivers, not kept) put the inner nodes no lower than -16 mV at ff_cold, VDD 1.98 V, but those resets set the
   latch offset (next entry but one). With the matched resets of W 8 um, L 1 um now in the circuit, the read bench
   on revision c025322 printed 2.037 V at ff_cold and 2.035 V at ss_cold for VDD 1.98 V, set by other nodes (table
   at the end of this page), and 1.868 V and 1.855 V for VDD 1.62 V, where the inner node still dips about 0.25 V
   below VSS at the strobe. The strobe-to-q time rose from 0.98 ns to 8.57 ns (ss_cold, VDD 1.62 V).

Sense and reference dragged below VSS at wake
   At power-down release the footer pulls FB from about 2.6 V to ground in a few ns, and the latch input capacitors
   returned to FB pull sense and reference below VSS while the 0.5 um clear devices hold them. The wake bench at
   ff_hot, VPP 9 V, on revision a32d8bb printed 2.380 V (VDD to the reference, pull-up drain to source). The clear
   devices are now 8 um wide, which the scratch copy of the column put at a 43 mV dip, against 0.4 V before. The
   wake bench at ff_hot on revision fa32bd1 then printed 2.099 V at both VPP values, from the rig's pd buffer
   (table at the end of this page). Wake settling and peak did not move (0.033 % and 4.502 V).

An intact bit read as blown in 2 of 30 samples
   The reference (res_high_po W 2 um, L 8 um, about 1.3 kOhm with its isolation device) left about 24 mV on the
   intact side and 80 mV on the blown side, and the latch's own offset beat the intact margin twice. The reference
   is now L 16 um (about 2.6 kOhm), half way between 300 Ohm and 5 kOhm, the input pair is W 8 um, L 1 um, the
   cross-coupled PMOS W 4 um, L 0.5 um and the NMOS W 2 um, L 0.5 um. The open-fuse clamps are unchanged and still
   matched. With the slowed strobe edges of the entry above, the latch decides while its resets let go with the tail
   already on, so the resets' own mismatch near threshold sets the offset. With resets of W 2 um, L 0.15 um
   (revision 5680cd8) six of 30 samples read one bit wrong, on both sides, from about 45 mV of margin. The resets
   are now W 8 um, L 1 um, and revision c025322 read every bit right in all 30 samples (table below).

Read inputs still cleared at a 20 ns strobe at ss_hot
   At ss_hot (VDD 1.62 V, 125 C) read_margin on revision 3d372d8 printed 0.44 mV on the blown side and 2.6 mV on
   the intact side with the strobe 20 ns after rden. A probe copy of the bench on that revision with the strobe moved
   out (not kept) showed the cause. The clears' gate, pulled down by W 0.42 um, L 4 um into 0.1 pF, was still at 1.31 V 10 ns after
   rden and at 0.83 V after 20 ns, so both inputs sat near 5 mV at the strobe. The read bias was up 5 ns after rden,
   FB was down from its sleeping level (1.79 V at ss_cold) within 7 ns, and once free the inputs settled in about
   10 ns, the blown side as 5 kOhm into some 0.4 pF. The clears' gate is now pulled down by a W 1 um, L 0.15 um device
   through 33 kOhm of res_high_po into the same 0.1 pF, so the clears let go 5 to 8 ns after rden at every corner.
   That delay follows the poly and the MIM, where the weak device's overdrive collapsed at 1.62 V and 125 C. The
   pull-up still sets the clears at once when rden falls.

Blown side at 24 mV at the slow corners with the inputs settled
   The same probe copy with the strobe late settled at 24 mV on the blown side at ss_hot and at ss_cold (43 mV at
   tt), too little for the 20 mV goal against the blown side's mismatch sigma of 2.3 to 2.8 mV. The read current was
   13 to 16 uA there, since VDD 1.62 V less the low-Vt diode's VSG leaves under 1 V across R1 at its high corner, and
   the normal trip sits at 3.1 to 3.35 kOhm. The read current is now about 1.45 times its first value.

Trip spread of 4 % under mismatch
   With the larger read current, 30 samples of read_trip at ss_hot (revision 900e74f) spread the normal trip with a
   sigma of 129 Ohm, and the blown margin trip reached 4478 Ohm against the 4.5 kOhm limit. The spread moved all
   three trips of a sample together, which points at the current ratio of the two pull-ups (low-Vt PMOS, W 8 um,
   L 1 um) rather than at the string. Each pull-up and the diode now have 8 kOhm of res_high_po in the source, about
   0.2 V, and R1 is 28 kOhm to keep the current. The same run on revision 6566829 gave a sigma of 57 Ohm and
   4256 Ohm at most.

First reference string 50 % high
   The reference became ten equal units, and units of W 2 um, L 2 um put the normal trip at 4944 Ohm at ss_hot
   against 3349 Ohm for the single W 2 um, L 16 um resistor. The kit's res_high_po model gives each device a head
   resistance of about 346 Ohm um over its width, some 160 Ohm at W 2 um, which eight units count eight times. The
   units are now W 4 um, L 3 um, and eight of them give the normal trip of 3287 Ohm at ss_hot. The trip ratios are
   set by the unit counts alone.

Fuse model and sequencer
------------------------

Fuse energy node singular at the operating point
   In ngspice's OSDI interface the static analysis flag is true for the DC operating point and the first transient
   step but not for the transient's own operating point, so a pure integrator node had no DC path there. The node is
   held by a conductance while the simulation time is zero and stores energy above e0, so a run with uic starts at e0
   too.

Macro awake for the first clock under cosimulation
   Icarus drives the cosimulated module's inputs to 0 before its processes start, and ngspice drops input events at
   time 0, so the asynchronous reset never fired before the first clock edge. The macro-side outputs are now gated by
   rst_n in the RTL, and pd rises 0.3 ns into the run.

Time reversal in the cosimulated sequencer
   In the first whole-row sign-off run ngspice rejected a time step that had already carried the sequencer through a
   clock edge during the read (53.21 to 53.29 us), and the Icarus interface reported a time reversal at four of five
   corners. Icarus cannot step back, so the row bench places breakpoints every 50 ps from 53.2 us on. In ``signoff
   sim`` runs at tt and ss_hot the run time rose from about 3 to 6.5 minutes, and in the CI run no corner reported a
   reversal.

Time reversal at the read after reset
   Once the sequencer read the fuses after every reset, ``signoff sim signoff/snapfuse.toml row --corner tt`` on
   revision 0c9f1b4 reported time reversals at 130, 150 and 190 ns, the strobe edges and the capture of that read.
   A second breakpoint source now covers 100 to 210 ns. It is a pulse source with a pulse count, because a
   repeating PWL never stops, and each pulse is 2 ps wide, because ngspice set breakpoints for the first pulse only
   when the width was zero. The first comb starts at 53.0 us to cover the verify read, the bench's own read follows
   the verify read at once, and the run ends at 53.22 us. The same command on the committed bench then reported no
   reversal, and its run time at tt was 13 minutes.

Row bench run time
   On revision dcf2144 the row bench took 40 minutes at tt against 13 before the read modes and the interlocks.
   Of its 139912 time points, 111000 fall in the two breakpoint combs (100 to 260 ns and 53.0 to 53.34 us), where
   each 50 ps pulse of 24 ps edges and a 2 ps top makes ngspice take about 16 steps, since it cuts the step after
   a breakpoint to a tenth of the distance to the next one. The combs are wider than before because the margin setup
   adds a cycle to every read and the verify read now ends later. The comb after reset now has evenly spaced
   breakpoints every 25 ps, like the later comb, whose steps of at most about 10 ps had held through every read
   at every corner, and the run ends at 53.32 us. On revision 26d6655 the bench then took 28 minutes at tt and 34
   minutes at ss_cold and ff_hot with seven runs at once, with no time reversal. A sparser comb was not tried,
   because a time reversal would stop the run. The bench's limit is 90 minutes.

Slow corner of the sequencer flow
   The first flow run used the 125 C ss Liberty view at 1.60 V. Timed again on the same routed layout, the -40 C
   view at 1.60 V gave 7.50 ns of worst setup slack against 8.14 ns, because the cells slow down in the cold at this
   supply. The flow's slow corner is now the -40 C view.

Supply interlocks
-----------------

The figures in this section come from probe decks, not kept, of bias_gen and ready_det on their schematics with VL
swept slowly at each corner and at VPP 5.5 and 9.0 V, and from ``signoff sim`` runs of the wake and ramp benches
with the drawn core extracted, unless an entry says otherwise.

ready never rose: comparator output held low
   The first default pull-down on each comparator's output was an nfet_01v8 of L 20 um with its gate at VDD. It
   drew about 5 uA against the 0.6 uA that the comparator's second stage can source, so the output stayed low with
   the drive at 4.5 V. It is now two nfet_g5v0d10v5 of W 0.5 um and L 20 um in series with their gates on vbn_ls,
   about I0 / 80, which moves the trip by about 30 mV toward not ready. A single device of L 40 um has no model bin,
   and an pfet_01v8 of W 0.42 um and L 20 um, first used as the weak pull-up of the bias check, stops ngspice at
   ss_cold with a negative Pclm, so that pull-up is a pfet_g5v0d10v5 of W 0.5 um and L 10 um like the hold's.

Set level from a copy of I0 that mismatch moved by 2.6 %
   *Failure.* The set and clear levels were a quarter of I0 from four nfet_g5v0d10v5 of W 2 um and L 2 um in series
   off vbn_ls, through a 120-unit string. Built that way, the level first ran 8 % low with one sink device of W 1 um,
   L 4 um, spread over 15 % across the corners with W 2 um, L 8 um, and rose 8 % from VPP 5.5 to 9.0 V. The
   ready_margin bench on revision 679b4ab (30 samples each at tt and ff_hot, VPP 9.0 V) then gave the set level a
   standard deviation of 110 mV at tt and 94 mV at ff_hot, against 17 mV for the settled drive; the settled drive was
   18 to 517 mV above it, 4 of 60 samples under 100 mV. The settled drive stood only 5 to 6 % above the set level, so
   roughly one chip in 40 would not have set ready at VPP 9 V. In one sample at tt, ready was also high from 0.44 to
   about 1.1 us after the release with the drive at 0.15 to 0.30 V, as the clear comparator briefly read the rising
   drive as above its level. *Cause.* vbn_ls is made by a W 2 um, L 2 um diode from a copy of MREF (W 8 um, L 2 um)
   in bias_gen. At their current density gm / Id is 4.0 and 5.2 per volt, and the kit's threshold mismatch for those
   areas, 4.1 and 3.0 mV, moves the copy by about 1.6 % each, 2.6 % with the stack's own, inside the drawn bias_gen
   where ready_det cannot reach it. *Fix.* ready_det makes its own copy of I0 the way bias_gen makes I0, from VREF
   over units of R1's kind. One amplifier holds the top of 32 units to VREFN at vr, fed from VDD through a
   thick-oxide follower, so the string carries vr / 32 units. A second holds the foot of the sink's 16 units at that
   string's midpoint, so the 113-unit threshold string carries the same current whatever the transistors. Only the
   two amplifiers' offsets, about 3 mV against vr and vr / 2, and the resistors' matching remain: on the same bench
   (revision 9107854, bias_gen and rail_reg extracted) the set level's standard deviation is 17 mV at tt and at
   ff_hot, and the settled drive is 160 to 257 mV above it, 10 standard deviations on average. The set level is 113 /
   32 of VREF, 4.24 V, and 2 % higher at VPP 9 V: the sink carries 4.1 V from drain to source there, and its impact
   ionisation adds 51 nA to the string's 2.48 uA (operating point of a probe deck, not kept; L 8 um would take off
   only a quarter of it). In the same 60 samples the drive never stood below 4.455 V while ready was high. The two
   amplifiers run without compensation capacitors: with 200 fF on each output the string's current lagged the release
   by 1.3 us, and the set level led the rising drive by only 90 mV at tt; without them the current settles within 0.4
   us of the release.

Kit logic cells swinging past their rails
   With sky130_fd_sc_hd cells in ready_det, the inner node between the two PMOS of a nor2_1 went to -2.4 V when its
   output fell (wake bench, tt, VPP 5.5 V), because the kit's cell netlist gives its devices no junction areas. The
   logic of power_on and ready_det is now drawn as transistors with junction areas, and the toggling input of each
   NOR sits on the PMOS next to the output.

FB at VPP through a brownout mid-pulse
   The first ramp bench run with brownouts (tt, revision 97d2ef8) put 7.04 V across a read column's sense capacitor:
   en and the footer's enable fell together as VDD sagged, the footer opened while the switch still carried 24 mA,
   and FB then floated at VPP for the whole time without VDD. The footer's enable now comes from power_on, which
   lowers it about 0.2 us after en (0.20 to 0.33 us at tt, ss_cold and ff_hot), so the switch is off first. A probe
   run of the same brownout macro then held FB within 0.1 V of VSS.

power_on never released en at slow, cold transistors with low-corner resistors
   *Failure.* At ss, -40 C, VDD 1.62 V with res_high_po and MIM at their low corner (crossing ss_cold_rc_low), the
   power_on bench put en's release at 1.6665 V, above the supply, and the wake bench there (signoff sim
   crossings/snapfuse.toml wake, revision e559cfd) had ready never rise and the drive at 0.03 V at VPP 5.5 and 9.0
   V. The locked corners gave 1.42 to 1.57 V, and the crossings 1.37 V and up. *Cause.* det is the drain current of
   the thick-oxide PMOS detector (W 1 um, L 4 um, gate at VSS) times 600 kOhm. Slow, cold devices have the highest
   threshold and the low corner makes R smallest, so det reached only 0.663 V at VDD 1.62 V, below the next
   inverter's switching point. A weak detector also leaves the release far above its own threshold, and the skewed
   corners (sf against fs, -40 C) move it by another 0.12 to 0.14 V. *Fix.* The detector is 3 um wide, so det passes
   VDD / 2 0.28 to 0.38 V above the device's threshold. The release is 1.13 to 1.38 V at the five corners and 1.08
   to 1.43 V over the crossings (power_on bench, revision 0f2a5f5), 7.5 to 7.7 mV standard deviation with 30 samples
   at tt and ss_cold_rc_low, and the project row power_on_release holds it to 1.5 V. In probes (not kept) 2 um left
   1.49 V at ss_cold_rc_low and 1.51 V at sf, -40 C with low passives, and a stronger inverter NMOS or a shorter
   string moved the spread by 0.02 V or less. The wake at ss_cold_rc_low now sets ready 2.6 and 2.8 us after the
   release, and the wake and brownout rows hold at the five corners. With en released earlier in a VDD return, the
   lowest drive while the switch conducts in a brownout fell from 4.283 to 4.207 V at tt (brownout_conducting_drive,
   at least 4.0 V; brownout bench on e559cfd and 0f2a5f5).

Brownout macros started with VPP present
   The brownout macros first had VPP at its value from the first time point. With every node started at 0 V the
   switch gates read 6.56 V and a switch conducted at 0.08 V of drive. Their VPP now rises in 1 us before VDD does.

Default pull-down's middle node at 11.8 V
   A probe of the ramp bench's awake plug-in alone (VPP to 9 V in 1 us, ff_cold, revision bc04aac, bias_gen and
   rail_reg extracted, the rest on the schematic) put the node between the two series devices of each default
   pull-down at 11.77 V, past the 10.5 V drain rating. While vbn_ls rose through threshold both devices were off,
   and the node had only its junctions, about 1 fF, to supply the share of the two 10 um2 channels' charge that the
   kit's model gives it. In a probe of the same bin with its gate ramped as vbn_ls is, one device with a floating
   source rose as far, and 20 fF on the node held it to 0.36 V, so one device of L 40 um would not have cured it
   even with a bin. An nfet_g5v0d10v5 of W 0.5 um and L 1 um on each middle node, gated by nobias, now holds it at
   VSS until the bias is up. The same probe on revision 9a3de50 puts 0.15 V on the node, and 5.20 V is then the
   highest VDS in ready_det.

Clear NAND's inner node at 3.18 V
   The wake bench at ff_cold, VPP 5.5 V (revision bc04aac) put 3.18 V on the node between the two NMOS of the NAND
   that makes clear, at the one 50 ns step in which fclearb fell and clear rose, and the ramp probe above put 2.26 V
   on it. en sat beside the output and fclearb beside VSS, so the node floated whenever fclearb turned its device
   off. en is now beside VSS and holds the node while awake, and the two runs on 9a3de50 leave it below 1.55 V.

Latch inner nodes above VDD
   In the NOR latch, an edge that turned off the PMOS beside VDD while the PMOS beside the output was off left the
   channel charge on the node between them: 2.05 V at VDD 1.62 V in the startup bench's slow VPP ramp (ss_cold,
   VPP 5.5 V), 2.25 V in the ramp probe and 2.31 V in the wake bench at ff_cold, VDD 1.98 V (all on bc04aac). Either
   order of the inputs leaves one such edge in every set or clear. The latch is now two inverters with pull-ups of
   W 0.42 um and L 0.15 um, and set and clear pull down q and qb through W 1 um devices, so no node sits between
   two devices. Pull-ups of L 1 um first let q ring by 0.1 V from step to step in the ramp probe, where the
   trapezoidal rule met a weakly driven node. On 9a3de50, q peaks at 2.01 V there.

The figures of ready_det alone come from probe copies of the benches (not kept) that split the stress list into
ready_det's devices and the rest of the macro, with bias_gen and rail_reg extracted and the rest on the schematic.
After the three fixes, ready_det's worst 1.8 V pair is en itself against VSS at the ramp probe's wake, where en
(power_on's output, which power_on's own devices see too) passes VDD by 0.11 V. The rest's worst is the kit's or2
that makes the footer enable.

.. list-table::
   :header-rows: 1

   * - Run
     - ready_det on bc04aac
     - ready_det on 9a3de50
     - Rest of the macro on 9a3de50
   * - ramp case a probe, ff_cold, VPP 9.0 V
     - VDS 11.77 V, 1.8 V 2.264 V
     - VDS 5.20 V, 1.8 V 2.088 V
     - VDS 9.00 V, 1.8 V 5.03 V
   * - startup, ss_cold, VPP 5.5 V
     - 1.8 V 2.053 V
     - 1.8 V 1.748 V
     - 1.8 V 2.208 V
   * - startup, ss_cold, VPP 9.0 V
     - not split
     - 1.8 V 1.747 V
     - 1.8 V 2.316 V
   * - wake, ff_cold, VPP 5.5 V
     - 1.8 V 3.182 V
     - 1.8 V 2.021 V
     - 1.8 V 2.364 V

Ready's timing and the conducting drive after the fixes
   On revision 9a3de50 the wake bench raises ready up to 31 ns later than on bc04aac, out of 2.45 to 5.72 us, and
   the drive when ready rises moved by 1.5 mV at most (table below). The conducting drive held at ff_cold and at
   tt with VPP 5.5 V, but fell by 59 mV at ss_hot and by 31 mV at tt with VPP 9.0 V, and the ss_hot run put 8.79 V
   across a PMOS of the early macro's dead-time buffer. In that run the early column turned on inside one 28 ns
   step, because ready is no source breakpoint and the bench lets the step grow to 50 ns. A probe copy of the bench
   with breakpoints every 0.5 ns from 84.4 to 84.9 us, at ss_hot and VPP 5.5 V, gives a conducting drive of
   4.2734 V on bc04aac and 4.2747 V on 9a3de50, with 5.55 V as the highest VDS in both, so the drop belongs to the
   step. The same probe still raises ready 22 ns later on 9a3de50 (4.582 against 4.560 us), so that delay is the
   circuit's, well under 1 % of the wake time.

.. list-table::
   :header-rows: 1

   * - Wake bench, corner and VPP
     - t_ready_us, bc04aac / 9a3de50
     - vdrv_at_ready (V), bc04aac / 9a3de50
     - vdrv_conducting_min (V), bc04aac / 9a3de50
   * - tt, 5.5 V
     - 3.370 / 3.373
     - 4.4371 / 4.4374
     - 4.2644 / 4.2602
   * - tt, 9.0 V
     - 4.123 / 4.153
     - 4.4819 / 4.4827
     - 4.3428 / 4.3122
   * - ss_hot, 5.5 V
     - 4.560 / 4.576
     - 4.4481 / 4.4490
     - 4.2723 / 4.2136
   * - ss_hot, 9.0 V
     - 5.716 / 5.716
     - 4.5006 / 4.5006
     - 4.3321 / 4.3321
   * - ff_cold, 5.5 V
     - 2.453 / 2.464
     - 4.4301 / 4.4316
     - 4.3334 / 4.3348
   * - ff_cold, 9.0 V
     - 3.013 / 3.034
     - 4.4786 / 4.4795
     - 4.3781 / 4.3789

Ramp bench run time
   With three brownout macros and 32 us of simulated time in place of 20 us, one ramp run took 29 minutes at tt
   and 30 minutes at ff_cold on revision 6478f05, single-threaded, against about 4 minutes before. The brownouts
   are now a bench of their own with their own rows, which halves the longest single run: at ff_cold on revision
   dcf2144 the ramp bench (three macros, 32 us) took 14 minutes and the brownout bench (three macros, 36 us) 16
   minutes. Both step at 5 ns or less for most of the run, and one whole macro costs about twice as much a step as
   before the read modes and the interlocks. A 20 ns step bound gave the same peaks (4.754 and 4.5075 V) in 10 and
   9 minutes, but the stress lists moved with it (11.15 against 11.84 V of thick-oxide VDS in ramp, and 20.3 V
   against 4.84 V on a 1.8 V device in brownout), so the bound stays at 5 ns.

Model of the margin read and ready
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench fits the read trips and ready from two block decks. The read deck sweeps one read column's fuse in
the normal, blown margin and intact margin modes, with mblown and mintact driven from sources. The ready deck runs
bias_gen and ready_det with VL held below VPP by trapezoids of the drive between 3.0 and 5.0 V, ramped at 0.05, 0.1
and 0.15 V/us, at VPP 5.5, 7.0 and 9.0 V. On a ramp of slew s, ready moves a filter time F after the drive passes
its level V, at a drive of V + s F. At each VPP a line through the edges of one direction against the slew
therefore gives the level and the filter time. The figures in the table come from ``signoff sim
signoff/snapfuse.toml model`` on revision 2f5b6cb, with bias_gen and rail_reg extracted and every other block on its
schematic. The trips agree with the read_trip bench in the section on read settling and the margin read within 1 Ohm.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_hot
   * - TRIP_OHM
     - 2772.0 Ohm
     - 3287.2 Ohm
   * - TRIP_BLOWN_OHM
     - 3465.1 Ohm
     - 4109.0 Ohm
   * - TRIP_INTACT_OHM
     - 1732.5 Ohm
     - 2054.5 Ohm
   * - READY_SET_V at VPP 7 V
     - 3.980 V
     - 4.053 V
   * - READY_CLEAR_V at VPP 7 V
     - 3.741 V
     - 3.806 V
   * - READY_EV, READY_EV2
     - 0.0156 /V, 0.0097 /V^2
     - 0.0142 /V, 0.0087 /V^2
   * - READY_SET_FILTER_NS
     - 1810 ns
     - 2602 ns
   * - READY_CLEAR_FILTER_NS
     - 1085 ns
     - 1558 ns
   * - Worst ready edge, model against ready_det
     - 2.2 mV
     - 2.3 mV

Ready without a set filter in the model
   The model set ready at the first update with the drive above READY_SET_V. ready_det waits until the drive has
   stayed above its set level for 1810 ns at tt and 2602 ns at ss_hot, so the model's ready rose that much before
   the circuit's at wake. A sequencer wake too short for the macro would then pass against the model. The model now
   holds the set for READY_SET_FILTER_NS, and the clear for READY_CLEAR_FILTER_NS.

Set level 0.28 V higher at VPP 9 V
   Fitted at VPP 7 V alone, the set level was 3.980 V at tt. ready_det sets at 3.975 V at VPP 5.5 V and at 4.261 V
   at 9.0 V, and clears at 3.735, 3.741 and 4.002 V, with the same shape at ss_hot. Both levels are taps of one
   string that carries one current, so they now share one relative quadratic in VPP (READY_EV, READY_EV2) about
   their values at 7 V.

Ready levels at a collapsing VPP
   Carried down to VPP 0 V, the quadratic raises both levels by a factor of 1.37, which puts the clear level at
   5.1 V at tt. Outside 5.5 to 9.0 V the model holds the levels at their values at the nearer end of that range.

Set edge near the top of the ready trapezoid
   With a fastest ramp of 0.2 V/us, ready set at a drive of 4.83 V at ss_hot and VPP 9.0 V. That is 0.17 V short
   of the trapezoid's top, and an edge on the hold fails the fit. The fastest ramp is now 0.15 V/us, which puts that
   edge at 4.70 V. The top stays at 5.0 V, the drive limit of the ramp benches.

Ready 0.37 us later in the model than in the macro at wake
   The wake bench of the whole macro at tt (``signoff sim signoff/snapfuse.toml wake --corner tt`` on revision
   f1f8246, bias_gen and rail_reg extracted) gave t_ready_us of 3.370 at VPP 5.5 V and 4.123 at 9.0 V. The model
   with the tt fit gives 3.745 and 4.060 us. In both, the drive passes the set level 1.93 us after the release at
   VPP 5.5 V. The macro's ready follows 1.44 us later, against 1.76 us at VPP 9.0 V and the fitted 1.81 us. A probe
   deck, not kept, ran the ready deck's circuit at tt and VPP 5.5 V with single ramps from 3.0 to 4.5 V at 0.05 to
   3 V/us. It gave 1.71 to 1.78 us from the drive passing the level to ready, so the filter does not shorten with
   the slew. The shorter wait belongs to the wake itself, most likely to the bias of ready_det still settling,
   which a deck with a settled bias does not show. The model keeps the block fit. Its ready is late by up to
   0.37 us, which makes the sequencer wait longer against the model than against the macro.

Bench slips
-----------

Switch VGS read 4.18 V
   The pulse bench's window opened on the gate edge itself. The switch is now taken as on from 5 ns after its VGS
   passes 90 % of the drive.

Comparisons in ngspice control scripts
   In a ``let``, ``a - b > c`` does not give 0 or 1, and ``$name.suffix`` is read as one variable name. Benches
   compare precomputed vectors with ``gt`` and unroll loops over node names.

Shared ground grid as a controlled source
   The rig's shared grid was first a current-controlled voltage source of gain 0, an exact short that the drive bench
   could alter. The stress lists that ``make netlists`` builds refused it, since the list tool knows only R, C, L, V
   and I elements. The grid is now a resistor of 0 ohm, which ngspice sets to 1e-12 ohm with a warning in each bench
   log, and the drive bench alters it to 0.5 ohm.

Model bench accepted a read whose q moved before the strobe
   The read fit checked only the later of the two q edges against the strobe, so a bit that moved early passed when
   the other moved late. Each edge is now checked. A pytest case with one edge at 35 ns and the strobe at 40 ns found
   it.

Model drive that is not a number
   The reader of the model's drive sweep took ``vdrv=nan`` as a number, and the worst difference then skipped that
   point, because ``max`` keeps its first argument against a nan. A drive that is not finite is now refused.

Read trip sweep at ff_cold
   The read_trip bench first kept the model deck's ``gminsteps=20``. At ff_cold every point of its DC sweep then
   failed spice3 gmin stepping and fell back to source stepping, and a sample took about 2.5 minutes. With ngspice's
   default dynamic gmin stepping each point converges, a sample takes 18 s, and the trip is unchanged at 2310.76 ohm.
   At tt no point needs stepping and a run takes 2 s.

Layout
------

bias_gen failed DRC with its guard rings abutted
   The first cut of the transistor row shared one ring side between neighbouring devices. The two rings' contact
   rows on that side did not line up (licon.2), the generator's met1 strips along the ring bottoms ended short of
   each other (met1.2), and the HV N+ implants of neighbouring NMOS came closer than the 0.7 um of hvntm.2. The
   rings now stand 0.8 um apart, and one painted met1 strip runs along the bottom of each group of rings. The
   violations were reported by both decks in ``signoff run signoff/bias_gen.toml --only drc,lvs``, and the layout
   has passed both since.

rail_reg diode-connected devices open in LVS
   Without a top gate contact the kit's MOS generator lifts the channel above the cell's origin, by 0.18 um for the
   pfet_g5v0d10v5 and 0.155 um for the nfet_g5v0d10v5. The met1 straps from the bottom gate contact to the drain
   stopped short of the drain strips, so ``signoff extract signoff/rail_reg.toml`` found every diode, and the
   dummies, with a floating gate. The script now adds the lift.

rail_reg latch-up spacing
   Magic's full rules in ``signoff run signoff/rail_reg.toml --only drc`` reported LU.3 on the midpoint stack
   devices, whose 20 um channels put the far diffusion more than 15 um from their one n-well tap, and LU.2 in the
   middle of the NMOS mirror group. Each stack device now has a tap on both sides, and the mirror group a tap at its
   centre.

Fault patches after the VREFN track
   The VREFN tap and its comment changed the lines around the VA tap in the bias_gen layout script. The VA tap slip
   fault then no longer applied, and the drawn RA short applied only with a fuzz of 2. Both were made again on the
   new script and plant the same change. The schematic-only RA short still applies with an offset.

Drive mismatch by block
-----------------------

The drive's mismatch comes from the two blocks in its loop. The drive is twice VPP - VA, which bias_gen sets, and
rail_reg multiplies VPP - VA by its ratio of 2, so a ratio error enters the drive multiplied by 2.25 V. Each block was
run alone with 30 fixed-seed samples at tt on its extracted layout: ``signoff sim signoff/bias_gen.toml bias_offset
--corner tt --samples 30 --at temp=-40,125`` and the same for rail_reg's rail_ratio. Their rows have no samples key.
There ``--samples 30`` still runs the 30 samples and prints each figure's spread and sigma, but no row judges them.
The whole macro's figure comes from ``signoff sim signoff/snapfuse.toml drive --corner tt``, made as two runs with
``--at temp=-40`` and ``--at temp=125``, with bias_gen and rail_reg extracted and the other blocks as schematics.
Every run in the two tables below was made on revision 64ec015.

.. list-table::
   :header-rows: 1

   * - Source
     - Block figure, sigma at -40 / 125 C
     - Drive sigma at -40 C
     - Drive sigma at 125 C
   * - bias_gen, VPP - VA at VPP 9.0 V
     - 7.79 / 7.54 mV
     - 15.6 mV
     - 15.1 mV
   * - rail_reg, (VPP - VL) / (VPP - VA)
     - 0.00332 / 0.00323
     - 7.5 mV
     - 7.3 mV
   * - root sum of squares
     -
     - 17.3 mV
     - 16.7 mV
   * - whole macro, vdrv_min / vdrv_max
     -
     - 15.0 / 15.1 mV
     - 13.9 / 14.2 mV

The sum of the blocks and the whole macro agree within the spread that 30 samples allow, about 13 % on each sigma.
The whole macro's 30 samples ranged from 4.470 to 4.536 V, against the drive limits of 4.365 and 4.635 V. The earlier
figure of about 18 mV came from the whole-row run on the schematics and lies within the same spread.

Two probe decks split each block's share into its sources: ``crossings/bias_split.sp`` and ``crossings/rail_split.sp``
are copies of the two block benches with the inner nodes printed, run through ``crossings/bias_split.toml`` and
``crossings/rail_split.toml`` with ``--samples 30`` at tt, 27 C. Each prints the split at VPP 7.0 V. With the same
seeds and netlist they draw the same samples as the block benches, whose figures they reproduce.

.. list-table::
   :header-rows: 1

   * - Source
     - Drive sigma, extracted
     - Drive sigma, schematic
   * - bias OTA, VR against VREF (forced node sigma 3.9 mV extracted)
     - 14.5 mV
     - 15.5 mV
   * - string ratio RA / R1
     - 6.2 mV
     - 7.2 mV
   * - bias_gen together
     - 15.3 mV
     - 16.2 mV
   * - error amplifier offset, VC against VA (sigma 3.3 mV extracted)
     - 6.6 mV
     - 5.4 mV
   * - divider ratio (R4 + R5) / R4
     - 3.0 mV
     - 2.2 mV
   * - rail_reg together
     - 7.4 mV
     - 6.1 mV

The bias OTA's offset makes about three quarters of the drive's variance. Its sigma of about 4 mV at the forced node
is twice the budget's 2 mV (6 mV at 3 sigma), and the gain of 3.75 turns it into 14.5 mV of drive. The error
amplifier's 3.3 mV is also above its budget, and the two resistor ratios together give about 7 mV of drive against
the budget's 4.7 mV (0.3 % at 3 sigma).

Revision fb42154 changed the soft start of bias_gen and the Miller network of rail_reg. Their devices changed, so
the same seeds draw other samples. The two probe decks at 27 C, extracted, then gave 13.4 mV for bias_gen (forced
node 13.7 mV, string 7.9 mV) and 5.6 mV for rail_reg (amplifier 4.9 mV, divider 2.6 mV), a sum of 14.5 mV, within
the 30-sample spread of the figures above. The whole-macro drive was not rerun on that revision.

Read margin under mismatch
--------------------------

The read_mismatch row reads 300 Ohm intact and 5 kOhm blown fuses, pattern 10110010, with VPP present, in 30
samples of ``signoff sim signoff/snapfuse.toml read_margin --corner tt`` (VDD 1.8 V, VPP 7.0 V, read column on the
schematic). The bench prints the latch's differential input at the strobe for the intact bit of column 0 and the
blown bit of column 1. The latch's own offset is not part of that figure, only of the error count.

.. list-table::
   :header-rows: 1

   * - Revision
     - Bits read wrong
     - Intact input, column 0
     - Blown input, column 1
   * - 64ec015
     - 0 in every sample
     - 21.4 to 25.6 mV, sigma 1.19 mV
     - 62.4 to 73.6 mV, sigma 2.58 mV
   * - fb42154, with the open-fuse clamp in the read column
     - 1 in samples 12 and 28, 0 elsewhere
     - 21.9 to 25.7 mV, sigma 0.87 mV
     - 64.0 to 74.0 mV, sigma 2.49 mV
   * - 5680cd8, 2.6 kOhm reference, larger latch, resets W 2 um, L 0.15 um
     - 1 in samples 5, 8, 16, 19, 27 and 28, on both sides
     - 45.1 to 52.8 mV
     - 37.2 to 49.2 mV
   * - c025322, resets W 8 um, L 1 um
     - 0 in every sample
     - 45.8 to 52.6 mV
     - 39.0 to 48.4 mV
   * - 6caeb96, clears let go about 5 ns after rden
     - 0 in every sample
     - 45.1 to 51.8 mV, sigma 1.52 mV
     - 33.9 to 44.5 mV, sigma 2.82 mV
   * - 6566829, read-path deck, lowest of the four intact and of the four blown bits, three modes read
     - 0 in every mode and sample
     - 63.7 to 66.0 mV, sigma 0.53 mV
     - 55.8 to 60.4 mV, sigma 0.86 mV

On fb42154 the row was missed. Sample 12 read the intact bit of column 2 as blown, and sample 28 that of column 3. The
probe deck ``crossings/read_columns.sp`` (``crossings/read_columns.toml``, the same 30 samples) prints every column's
input at the strobe. The failing bits had 25.4 and 23.5 mV on the correct side, no less than the other intact bits
(20.4 to 25.7 mV). The failures therefore came from the latch's own offset exceeding the intact side's margin of
about 24 mV, in 2 of the 120 intact bits drawn, not from mismatch in front of the latch. The reference and latch
changes of the column blocks section balance the two margins and met the row on revision c025322.

From revision 6566829 the bench is the read-path deck of the section on read settling below, the row is judged at
tt, ss_hot and ss_cold, and the inputs are the lowest over the bits of each kind rather than those of columns 0
and 1. The degenerated read mirror of that revision cut the blown side's sigma at tt from 2.65 mV (revision
900e74f) to 0.86 mV.

Read settling and the margin read
---------------------------------

The read_margin bench is a deck of the macro's read path: eight read columns with their switches held off, the
footer and its enable, FB's 1 pF wire load, the margin decode, and the rig's drivers, ground grid and q loads, with
VPP present and the macro asleep. The bias and the rail are not in the read path, and the whole macro's own read
stays in the read bench. One run reads the pattern 10110010 from 300 Ohm intact and 5 kOhm blown fuses three times,
in the normal, blown margin and intact margin modes, with the mode set 20 ns before each rden, the strobe
rden_to_strobe after it and q captured three clocks after the strobe. At each strobe it takes the lowest latch input
over the four intact bits and over the four blown bits, positive towards the side that the bit must read. A bit is
wrong if its input is on the wrong side at the strobe or its q is wrong at capture, and in the first read also if
its latch was not opposite at the strobe.

t_RS is taken from the first read, which starts from sleep with FB at its floating level. t_settle_ns is the time
from rden's half-supply crossing at the macro to the last crossing of 20 mV by the lower of the two inputs before
the strobe, so that both inputs hold the 20 mV goal from then on. The worst of 30 samples at ss_hot and ss_cold is
t_RS = 9.10 ns (ss_cold, sample 28), and 1.5 t_RS = 13.7 ns rounds up to one 50 MHz clock, so rden_to_strobe is
20 ns, the gap that the sequencer already used. The read_settle row holds t_settle_ns to 13.3 ns. Every figure in
the two tables below comes from ``signoff sim signoff/snapfuse.toml read_margin`` or ``read_trip`` on revision
6566829, read column on the schematic, with 30 samples where the table says so and at the corner's VDD otherwise.

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples
     - Intact input, normal read
     - Blown input, normal read
     - Blown input, blown margin read
     - Intact input, intact margin read
     - t_settle_ns
     - Bits read wrong
   * - tt
     - 30
     - 63.7 to 66.0 mV
     - 55.8 to 60.4 mV
     - 37.6 to 42.1 mV
     - 37.0 to 38.4 mV
     - 5.54 to 5.62
     - 0
   * - ss_hot
     - 30
     - 57.1 to 59.2 mV
     - 32.3 to 36.1 mV
     - 16.7 to 20.1 mV
     - 33.8 to 35.3 mV
     - 7.27 to 7.63
     - 0
   * - ss_cold
     - 30
     - 45.4 to 47.7 mV
     - 31.6 to 35.2 mV
     - 18.2 to 21.6 mV
     - 27.0 to 28.4 mV
     - 8.74 to 9.10
     - 0
   * - ff_hot
     - none
     - 83.3 mV
     - 94.1 mV
     - 70.6 mV
     - 47.9 mV
     - 4.74
     - 0
   * - ff_cold
     - none
     - 74.1 mV
     - 98.4 mV
     - 77.1 mV
     - 42.2 mV
     - 4.68
     - 0

Without samples every corner also read every bit right in all three modes at VDD 1.62 and 1.98 V. The lowest
inputs there were 47.7 mV (intact) and 34.7 mV (blown) in the normal read, both at ss_cold and 1.62 V, and 19.5 mV
for the blown bits in the blown margin read at ss_hot and 1.62 V.

The trips come from read_trip, one read column with rden high and the fuse swept in each mode until sense equals
reference. The ratios are 1.250 and 0.625 without samples at every corner, and 1.245 to 1.255 and 0.622 to 0.631
over the 30 samples.

.. list-table::
   :header-rows: 1

   * - Corner
     - Normal trip
     - Blown margin trip
     - Intact margin trip
   * - tt
     - 2772 Ohm, 30 samples 2679 to 2863
     - 3465 Ohm, 30 samples 3349 to 3576
     - 1733 Ohm, 30 samples 1679 to 1798
   * - ss_hot
     - 3287 Ohm, 30 samples 3171 to 3410
     - 4109 Ohm, 30 samples 3965 to 4256
     - 2055 Ohm, 30 samples 1986 to 2145
   * - ss_cold
     - 3072 Ohm, 30 samples 2942 to 3225
     - 3840 Ohm, 30 samples 3679 to 4026
     - 1920 Ohm, 30 samples 1843 to 2028
   * - ff_hot
     - 2476 Ohm
     - 3095 Ohm
     - 1547 Ohm
   * - ff_cold
     - 2316 Ohm
     - 2895 Ohm
     - 1447 Ohm

The read bench of the whole macro on revision 6566829 printed the same inputs as the read-path deck at ss_hot and
1.62 V, 59.3 mV intact and 35.4 mV blown. The larger read current lifts an open fuse's node at VPP 0 V from 0.420 to
0.448 V and the current into the switch wells from 1.82 to 2.52 uA at ss_hot (0.533 to 0.545 V and 0.19 to 0.21 uA
at ff_cold), and every open bit still reads right. The 1.8 V stress of the read bench at ss_hot and 1.62 V is
unchanged at 1.672 V.

Run times were taken with ``signoff sim`` on this machine, one thread a run, on revision 6566829 against 3d372d8.

.. list-table::
   :header-rows: 1

   * - Bench
     - Before
     - Now
     - Runs for its rows
   * - read_margin
     - 29 s, whole macro, one read (ss_hot)
     - 7 s, read path, three reads (tt and ss_hot)
     - 90 with samples and 10 without, about 12 CPU minutes, against 30 and about 15 before
   * - read_trip
     - 1.9 to 2.4 s, one sweep of 396 points
     - 3.4 s, three sweeps of 141 to 161 points
     - 5 without samples and 30 at tt, about 2 CPU minutes
   * - read
     - 2 min 37 s at ss_hot, 1.62 V
     - 4 min 3 s at ss_hot, 1.62 V
     - 10, unchanged

The read bench is half as long again, since each of the eight read columns now carries the string's ten units, two
more isolation devices and capacitors, the mode selection and the degeneration, and the bench saves every device's
terminals for its stress figure. The powerdown bench at ff_hot and VPP 9 V printed 0.548 uA against 0.522 uA on
3d372d8, with FB floating at 1.915 V in place of 1.986 V through the leakage of the two added isolation devices of
each column.

1.8 V device stress at VDD 1.98 V
---------------------------------

The lv_stress rows hold every 1.8 V device of the macro to 1.98 V across each pair of its terminals, and at VDD
1.98 V any excursion past a rail counts. Up to revision 9c5ba6e the list also held the test rig's own drivers and
loads, which stand for the SoC's standard cells at the pins. They are now left out of the list (``--under xdut`` in
the Makefile), so the figure names a device of the macro. The read column's own large excursions are gone, but the
rows are still missed. Figures come from ``signoff sim signoff/snapfuse.toml`` runs of the named bench with bias_gen
and rail_reg extracted.

.. list-table::
   :header-rows: 1

   * - Change
     - Reason
     - Figure, before and after
     - Run
   * - Tail and reset gates on slowed, ordered edges; wider resets; equalisers; 0.1 pF on the output latch; q
       through 20 kOhm into 50 fF
     - the inner nodes of the latch fell 0.55 V below VSS at strobe
     - lv_stress_read 2.529 V (a32d8bb) to 2.037 V (fa32bd1 and c025322), worst then the reference at rden, 57 mV
       below VSS; at ss_cold 2.035 V, worst the rig's rden buffer; at VDD 1.62 V 1.678 V with resets W 2 um,
       L 0.15 um (fa32bd1), 1.868 V with the matched resets (c025322)
     - read, ff_cold and ss_cold
   * - Footer gate through 2 kOhm (revision 5680cd8, then removed)
     - FB falling over about 5 ns in place of 1 ns halves the drag on the latch inputs (43 to 20 mV in the scratch
       copy of the column)
     - 2.037 V at ff_cold, VDD 1.98 V, worst at the footer buffer's own output, which lost its gate load and
       overshot VSS at the end of the read. A buf_2 in place of the buf_8 left FB at 1.1 V at the strobe at
       ss_cold in the scratch copy, and the read failed.
     - read, ff_cold
   * - Clear devices of sense and reference 8 um wide
     - they hold sense and reference while FB falls at wake
     - lv_stress_wake 2.380 V (a32d8bb) to 2.099 V (fa32bd1), worst then the rig's pd buffer at the release edge
       at both VPP values
     - wake, ff_hot
   * - Clears let go about 5 ns after rden, by a weak pull-down (W 0.42 um, L 4 um) and 0.1 pF on their gate
     - with the rig left out of the list, the worst device at ff_cold, VDD 1.98 V, was the reference, dragged 57 mV
       below VSS at rden while FB falls from its sleeping level
     - the reference no longer left VSS, but the figure rose from 2.037 to 2.045 V, the worst then the latch's own
       nodes passing VDD by 65 mV as its resets take hold at the end of the read. The blown bit's margin fell by
       3 mV in read_margin at tt. At the crossing corners, where the drag was largest, the read bench fell from
       2.277 to 2.031 V (ff_rc_high), 2.207 to 2.036 V (ss_cold_vmax) and 2.179 to 2.040 V (fs_cold), so the
       change is kept.
     - read, ff_cold, ss_cold, ff_hot; read_margin, tt; read at three crossings (``crossings/snapfuse.toml``)
   * - Clears let go through 33 kOhm into 0.1 pF, 5 to 8 ns after rden at every corner, in place of the weak
       pull-down
     - the weak pull-down held the clears past a 20 ns strobe at ss_hot, where the inputs read 0.44 and 2.6 mV
     - lv_stress_read 2.045 V (3d372d8, the latch nodes at the end of the read) to 2.062 V (6566829) at ff_cold,
       VDD 1.98 V, the worst then the footer buffer's output pushed below VSS at the rden edge. The run holds the
       other read column changes of 6566829 too, and which of them moved the figure was not isolated.
     - read, ff_cold

The floor is set by switching itself. A copy of the read bench (ff_cold, VDD 1.98 V, revision a32d8bb, not kept)
that printed every terminal pair above 1.95 V found the rig's rden and strobe buffers (sky130_fd_sc_hd__buf_2 driven
by 0.2 ns edges) at 2.016 V, the rig's q loads at 2.162 V, and the macro's or2 and buf_8 at 1.99 to 2.01 V. A probe
deck of one buf_2 driving an inv_2 at ff, -40 C, with 2 ps steps, put the internal node past the rails by 38 mV for
a 0.2 ns input edge, 9 mV for 1 ns and 1 mV for 10 ns. Every node that a gate edge drives passes its rail through the
gate to drain capacitance, so at VDD 1.98 V no logic gate or latch of the macro holds 1.98 V across its terminals, and
the four rows stand in signoff/pending as out of reach with these four attempts. The kit's standard cell netlists
carry no junction areas, which leaves their nodes light and the overshoot larger than a drawn cell would show.

With the rig left out (revision 9c5ba6e and the macro-only list), the worst devices were the pd pin net below VSS
at the release edge in the startup bench (2.058 V at ff_hot, VPP 9 V), the footer buffer's inner node in the wake
bench (2.065 V at ff_hot, VPP 9 V), and the latch nodes at the end of the read in the read bench (2.045 V at ff_cold, VDD 1.98 V, with the clears let
go late). The row bench on 4dd31aa gave
2.119 V at ff_cold, the col_en4 pin net against the macro's ground at the end of a pulse, and 2.040 V at ff_hot.
At VDD 1.62 V the read bench stayed at 1.868 V, and the row bench at its tt and ss corners at 1.91 V or less.

Bench run time
--------------

A whole ``signoff run`` of the macro took 51 minutes on 8 cores, against the 30 minutes aimed at. Most of it was
the long transients, whose maximum step had defaulted to the print step (10 ns over 111 us in the startup bench).
The quiet benches now let the step grow where nothing moves, and every event still starts at a source
breakpoint. The table compares the tt decks of the same circuit (revision a32d8bb, bias_gen and rail_reg extracted)
run alone on this machine, with and without the limit.

============  ==========  ===============  ============  ===============================================
Bench         Step limit  Time before (s)  Time now (s)  Figures that moved
============  ==========  ===============  ============  ===============================================
startup       50 ns       255              108           t_bias_us 0.313 to 0.292, stress within 4 mV
wake          50 ns       119              34 (100 ns)   settling times within 4 ns, v_lv_max +7 mV
read_margin   100 ps      45               29            margins within 0.02 mV
============  ==========  ===============  ============  ===============================================

The wake figure was taken with a 100 ns limit, and the bench keeps 50 ns. The row bench keeps its 2 ns step. With a
10 ns limit it ran in 325 s in place of 408 s on a32d8bb, but on the next revision of the read column a rejected
step went back past a time that d_cosim had already handed to Icarus, and ngspice stopped with a time reversal error
(row bench at tt). The benches with fast events of their own (ramp, pulse, read) keep their steps. In each of them a
coarser step moved a stress peak or the ramp overshoot by 20 to 160 mV: the ramp bench's peak rose from 4.842 to
4.871 V with a 25 ns limit, the pulse bench's gate stress fell from 4.963 to 4.943 V with a 10 ns limit, and the
read bench's 1.8 V stress fell from 2.52 to 2.36 V with a 100 ps limit.

The CI run on a clean clone of 6f56de2 took 40 minutes: 32 for the macro's rows, about 256 CPU minutes on 8
cores, and 7 for the three planted faults. The drive bench's 70 runs take about 70 CPU minutes, the row bench's five
about 62, the read bench's ten 24 and the ramp bench's five 20. Each drive run spends 2 s on its operating point and
about 3 s on each of its 16 DC points, because every point falls back on gmin stepping. A larger Newton limit
(``itl2=200``) did not help: the run took 75 s in place of 52 s, and the lowest drive moved by 0.3 mV, which suggests
that the points are not settled tightly enough to change their solver options lightly. The benches are unchanged,
and the run stays over the 30 minutes aimed at.

A whole CI run of revision 26d6655 on a clean clone was stopped after 31 minutes, with 25 of the drive bench's 70
runs started and 17 done. Each drive run took 5 to 19 minutes with eight runs at once, against about 1 minute in the
run of 6f56de2, and the rest of the rows would have followed, so the whole run would have taken about three hours.
Every DC point still falls back on gmin stepping, and at about 10 s a point with four runs at once, a run with its
three sweeps of eight points (idle, column 7 on, and column 7 on with the shared ground) takes several minutes.
Probe copies of the tt, -40 C run (not kept) showed the same fallback at every point with ready_det, power_on or
read_col replaced by stubs, with the fuse models replaced by resistors, with 0.1 V steps, and with ``rshunt`` of
1e10 and 1e12 ohm. Skipping the failing homotopies in favour of ngspice's transient operating point (``optran 1 0 0
100n 10u 0``) was slower. The same machine ran the ramp bench in 14 minutes and the row bench in 28 to 40 minutes
on their own, against 4 and 13 minutes before the read modes and the interlocks, so the macro's growth explains only
part of it. The benches are unchanged.

Drive bench run time: the cause and the stepped transient
   *Failure.* The CI run after the interlocks did not finish within its two hours; the drive bench alone took about
   6 minutes a run at tt on its own (11.5 minutes for its -40 and 125 C runs, revision 15b4f05) and 5 to 19 minutes
   with eight runs at once, 70 runs in all. *Cause.* Every point of its DC sweeps fell back from Newton to gmin
   stepping, about 700 iterations a point at 6 to 7 ms each. Probe decks (not kept) cut this down to three
   nfet_g5v0d10v5 devices: bias_gen's cascode XM2 with its body at VSS, XM1 and an ideal amplifier closing the loop
   on R1. At 27 C and above, Newton from the previous point fails even for 1 mV steps of VPP, with a loop gain of 100
   or more, with the body tied to the source it does not, and with 1.8 V devices it does not. The devices' gm, gds and
   gmbs at the solution agree with finite differences within 0.1 %; ``itl2`` up to 1000, ``nodedamping``, ``gmin``,
   ``pivrel``, KLU and the solver tolerances did not change it, and neither did a copy of the model with
   ``rbodymod=0``, ``alpha0=0``, ``agidl=0`` or ``jss=0``. Nodesets from the operating point (``wrnodev``) made the
   sweep points converge in about 14 iterations, but ngspice then spends about 0.4 s in each initial iteration on
   the 1350 nodesets, and a run took 3.5 minutes. *Fix.* The drive bench steps VPP in a transient, 0.5 V a step in
   1 us, and reads each step at its end. With 60 us steps the values met the DC sweep's within 11 uV at tt and 125 C
   (idle 4.49960 to 4.50149 V, programming 4.49876 to 4.50063 V, shared-ground shift 0.182 mV against 0.183 mV),
   and the run took 46 s in place of about 6 minutes. At -40 C the DC sweep's own points were not smooth (the pin
   voltage at the 7.0 V point of the programming sweep said 2 mA of program current where its neighbours said 18 mA),
   and the transient's figures are the settled ones. 60 us left up to 0.051 mV of change over the last 10 us of a
   step at the cold corners, so the steps are 100 us (0.012 mV at most at ss_cold and ff_cold, -40 C), and the
   project row drive_settled holds each run to 0.05 mV. Intact fuses are resistors in this bench, since the fuse model
   would blow under 20 mA for the 800 us of a state.
   The model bench's whole-macro deck steps VPP the same way: at tt the bench took 2.1 minutes in place of 9 to 16,
   and the model met the circuit within 0.236 mV (model_agreement, signoff sim model --corner tt on the schematic
   blocks with bias_gen and rail_reg extracted).

Model bench at ss_hot: ready rang under the trapezoidal rule
   *Failure.* In the CI run of 5005390 the model bench stopped at ss_hot: ready crossed mid-supply three times on one
   falling ramp of the ready deck at VPP 9 V. *Cause.* With the trapezoidal rule at the deck's 20 ns step, ready rang
   from step to step after its clear edge (0.1, 1.48, 1.70, 1.56 V, then +-0.02 V about 0 V), and the set edge came
   26 mV late at VPP 5.5 V. With a 2 ns step, trapezoidal and gear give the same edges within 1 mV. *Fix.* The ready
   deck integrates with gear; at 20 ns it meets the 2 ns runs within 1 mV, and the model bench then ran at all five
   corners (signoff sim model, model_agreement at most 0.482 mV at ss_hot). The committed tt parameters were refitted
   after this change (make model-params).

CI over two hours after the ready copy of I0
   *Failure.* The CI run of 019f8f9 took 103 minutes on 8 cores of this machine (675 CPU minutes), and on the
   project's CI it did not finish within its 7200 s. *Cause.* The macro's rows are bound by the sum of their runs, not
   by the longest: the five row runs took about 146 CPU minutes, the drive bench's 70 runs 102, the brownout and ramp
   runs 130 and the 60 new ready_margin runs 42, and the runs share the cores. *Fix.* Every bench deck of the macro
   solves with ngspice's KLU (``.option klu``). On copies of that run's decks at tt, each run alone: wake 235 to
   144 s and pulse 294 to 166 s, with every printed figure equal but one wake time in the seventh digit; brownout 984
   to 504 s, with its peaks within 0.04 mV and its conducting drive 4.240 against 4.236 V, within the step error of a
   transient that takes its steps at other times. The row bench at tt took 21 minutes with the same printed figures
   (signoff sim row --corner tt). In a whole run on a clean clone of 7369262 the macro's rows took 67 minutes in
   place of 90, about 480 CPU minutes with eight runs at once.
   The model's own characterisation decks keep the default solver. With KLU set for every simulation of the macro
   in that run, the column deck's DC sweep at ss_hot gave the current that a programming column draws from VL as
   -2.9 mA, +13 uA and -12 mA at three neighbouring points, the fit took it as the column's load, and the model's
   programming drive came out 0.69 V high (model_agreement 686 mV at ss_hot).

ready's comparator pairs in power-down
   *Failure.* In power-down at VPP 9.0 V the four input devices of ready_det's two comparators (MRAIL_set,
   MREF_set, MRAIL_clear, MREF_clear) carried 7.33 V at tt, 6.90 V at ss_hot, 7.15 V at ss_cold, 6.64 V at ff_hot
   and 7.22 V at ff_cold from gate to source and body, against the kit's 5.5 V gate rating (signoff sim powerdown
   --at vpp=9.0 at the five corners on 7b2a492, bias_gen and rail_reg extracted, the rest schematic,
   powerdown_gate_stress row). *Cause.* Their bodies were tied to the tails. Asleep the tails are nearly off (vbp
   0.66 V below VPP at tt), VL and the set and clear taps float up to VPP, and gate-induced drain leakage of the
   pairs into their diode loads, with 8.6 V from gate to drain, pulled the shared tail and well node down to 1.67 V
   at tt. The stress lists rated a thick-oxide gate only in the sense that turns it on, so none of the printed
   figures showed it. *Fix.* The pairs' bodies sit at VPP, as those of the vr and copy amplifiers do: the leakage
   into the loads now comes from the well, and the tails float up to VPP with the gates. A copy of the same runs
   with the bodies at VPP gave at most 2.21 V (ss_cold, bias_gen's input device, gate to source in the on sense) at
   the five corners, and 0.571 uA of power-down current at ff_hot against 0.552 uA. The body effect is common to
   both inputs of each pair: at tt the settled drive stood 159.6 to 249.2 mV above the set level in 30 samples
   (signoff sim ready_margin --corner tt). make model-params then refitted the tt parameters, last fitted before
   the ready deck took gear: the two changes together moved the set level by 0.5 mV and the clear level by 1.7 mV.
   The stress lists now print vgsb_hv_max, the gate to source in either sense and to body in the sense that
   accumulates the channel.
   The same figure held through a wake at first failed at ss_cold (7.41 V at VPP 5.5 V and 7.38 V at 9.0 V, in the
   CI run of dc48711): across ready's rise the solver stepped 26 to 40 ns at a time, and column 7's request edge
   left the floating inner node of its dead-time buffer's NOR at -2.9 V in the solution. A copy of that run at VPP
   5.5 V with breakpoints every 1 ns across the edge kept the node 2.1 V below VPP, and XM3's gate to source within
   4.55 V over the run (that copy printed no stress figure of its own). The wake bench now places breakpoints every
   2 ns from 82.5 to 87 us: at ss_cold it printed 4.73 and 4.72 V, the conducting drive 4.355 and 4.375 V in place
   of 4.247 and 4.332 V, and each run took 441 s in place of 163 s (signoff sim wake --corner ss_cold, beside a CI
   run).
