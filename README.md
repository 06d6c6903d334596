# snapfuse

snapfuse is an eFuse program-and-read hard macro on SKY130. It holds one row of eight fuses for repair and clock-trim
bits. Each fuse is programmed from a 5.5 to 9.0 V pad (VPP) through a pfet_g5v0d10v5 high-side switch and read by the
1.8 V core. The switch gate is driven between VPP and a floating low rail VL, and VL is regulated so that the drive
VPP - VL is 4.5 V within 3 %, untrimmed, over process, VPP, -40 to 125 C and mismatch. The macro sleeps in power-down
between uses.

## Principle

The bias generator forces VREF (1.2 V from the SoC) across R1 with an OTA whose PMOS input pair sits in an n-well at
VPP. R1 returns to its own pin VREFN, the ground of the VREF source, and the current I0 = (VREF - VREFN) / R1 flows through two stacked nfet_g5v0d10v5 devices (the upper one's gate at about
0.55 VPP, so that neither sees more than about 2.5 V) into a res_high_po string hung from VPP, whose tap VA sits a
fixed offset below VPP. The rail regulator compares VA with the midpoint of R4 + R5 between VPP and VL and drives a
thick-oxide NMOS sink that pulls VL down until the two are equal:

    VPP - VL = (VREF - VREFN) * (RA / R1) * (R4 + R5) / R4 = 1.2 V * 15/8 * 2 = 4.5 V

Every resistor is a whole number of one res_high_po unit, so sheet resistance, head resistance and temperature
coefficient drop out of the drive.

```
 VREF ─► bias_gen ── VA, VB, vbp, vbn_ls ──► rail_reg ──► VL (floating rail, CO to VPP)
           │ I0 string from VPP                │
           ▼                                   ▼
 seq ─► col_en[i] ─► level_shift ─► VLS ─► dt_buffer (VPP/VL) ─► GATE ─► fuse_switch ─► FZ ─► fuse ─► FB ─► footer ─► VSS
                                                                                         │
 seq ─► rden, strobe ───────────────────────────────────────────────────────► read_col ◄─┘ ─► q[i]
        (x8 columns)
```

## Blocks

| Block | Source | Contents |
|---|---|---|
| bias_gen | xschem/bias_gen.sch, layout/bias_gen.tcl | OTA, stacked cascode, R1 = 8 units, RA = 15 and RB = 8 units from VPP, replica for vbp and vbn_ls, start-up branch, soft start on VA (three MIM units) |
| rail_reg | xschem/rail_reg.sch, layout/rail_reg.tcl | cascoded PMOS pair with NMOS mirror load, sink with an enable switch under it, Miller capacitor as a series pair with its midpoint held by two diode stacks, three-unit zero resistor, R4 = R5 = 15 units, 20 pF MIM rail capacitor, gate clamp and power-down pull-down |
| vl_clamp | xschem/vl_clamp.sch | nfet_g5v0d10v5 from VL to VSS with its gate held near one threshold by a replica fed from en, which holds VL near VSS when VPP is lost awake |
| level_shift | xschem/level_shift.sch | gated mirror of 10 x I0, cascode at VDD, res_high_po pull-up, VLS low at VPP - 4.0 V |
| dt_buffer | xschem/dt_buffer.sch | dead-time buffer on the floating rail driving the switch gate |
| fuse_switch | xschem/fuse_switch.sch | pfet_g5v0d10v5 high-side switch with a res_high_po keeper |
| footer | xschem/footer.sch | nfet_g5v0d10v5 from the fuse return FB to the program ground PGND, off in power-down |
| read_col | xschem/read_col.sch | isolation switch, reference string of ten res_high_po units returned to FB with a tap and an isolation device for each read mode, clears released through an RC after FB has settled, StrongARM latch on ordered strobe edges, output latch |
| power_on | xschem/power_on.sch | holds en low until VDD has passed 1.08 to 1.43 V, and for 0.9 to 2.0 us more; the footer's enable falls about 0.2 us after en |
| ready_det | xschem/ready_det.sch | drive against a quarter of I0 in a 120-unit string from VPP, set and clear comparators, filters and the ready latch that gates every col_en |
| column | spice/column.spice | one column: level_shift, dt_buffer, fuse_switch, read_col and wire loads |
| snapfuse | spice/snapfuse.spice | the row: enables, bias_gen, rail_reg, vl_clamp, footer, eight columns, the two loop-probe links and wire loads |
| snapfuse_seq | rtl/snapfuse_seq.sv | sequencer: timing from the clock frequency, read after reset, wake that ends on ready, one 10 us pulse per 1 bit, verify read in the blown margin, margin check, read strobe and capture |
| snapfuse_model | model/snapfuse_model.sv | real-number model of the macro, with parameters fitted from block runs (model/snapfuse_params.svh, generated at tt) |
| efuse | veriloga/efuse.va, model/efuse_model.sv | fuse model for testbenches (outside the macro), in Verilog-A and as a real-number model with the same law |

## Pins

| Pin | Domain | Function |
|---|---|---|
| VPP | 5.5 to 9.0 V | program supply |
| VDD, VSS | 1.8 V core | core supply and ground |
| PGND | ground | return of the program current, through the footer; kept apart from VSS so that the program current does not flow in the core ground |
| VREF | 1.2 V | reference from the SoC |
| VREFN | ground | return of R1, tied to the ground of the VREF source |
| pd | VDD | power-down, active high; every VPP path is cut and the footer is open |
| col_en0 to col_en7 | VDD | program pulse for one column, active high |
| rden, strobe | VDD | read enable and latch strobe |
| margin0, margin1 | VDD | read mode: 00 normal, 01 blown margin, 10 intact margin, 11 normal; stable 20 ns before rden |
| FZ0 to FZ7, FB | VPP | fuse terminals; each fuse sits between its FZ pin and the shared return FB |
| q0 to q7 | VDD | read data, held by the output latches |
| ready | VDD | high once the drive has settled after a wake; every col_en is ignored while it is low |

A read needs the margin pins stable 20 ns before rden and the strobe at least t_RS = 9.10 ns after rden, the
settling of both latch inputs to 20 mV in 30 mismatch samples at ss_hot and ss_cold (read_settle, read_margin runs
on b592e4c). The sequencer keeps 20 ns, at least 1.5 t_RS. ready rose 2.48 to 5.71 us after pd fell in the wake
bench at every corner (revision 26d6655), inside the sequencer's 6 us wake. The read modes, their trips and the
supply-order behaviour are in the datasheet (doc/datasheet.rst).

## Layout

bias_gen and rail_reg, the blocks that set the drive, are drawn by short Magic Tcl scripts (layout/bias_gen.tcl and
layout/rail_reg.tcl) that place the kit's own device generators and wire them with painted boxes. `make layout`
writes build/layout/bias_gen.gds and build/layout/rail_reg.gds, and `make layout-plot` draws the pictures below.
Every net of each schematic is labelled on metal in the block's top cell, so the macro benches probe the same nodes
on the extracted netlists as on the schematics.

| Block | Matching |
|---|---|
| bias_gen | OTA input pair and load mirrors in halves, placed A B B A with dummies; one row of 101 res_high_po units with R1 and RA interleaved about a common centre, the other strings beside them and a dummy at each end |
| rail_reg | error amplifier pair, cascodes and mirror as dummy A C C A dummy; one row of R5 and R4 interleaved A B B A with the Miller zero units and dummies; the two midpoint stacks as identical rows, each device in its own well; CO and the Miller pair as columns of 30 x 30 um MIM units |

Both are judged by their own configurations of kind analog (signoff/bias_gen.toml and signoff/rail_reg.toml): zero
DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match, capacitance-only extraction, and the
block's own row (bias offset at most 1.0 %, rail ratio at most 0.5 %) on the extracted netlist at every corner. In
signoff/snapfuse.toml both blocks run as their extracted layouts in every macro bench.

![bias_gen layout](doc/bias_gen_layout.png)

![rail_reg layout](doc/rail_reg_layout.png)

## Results

### This release

No whole sign-off run of this release has finished. A run of `.ci/run` on a clean clone of revision 26d6655 was
stopped after 31 minutes, with 17 of the drive bench's 70 runs done, because each drive run took 5 to 19 minutes
with eight at once and the whole run would have taken about three hours (design notes, the run time of the stopped
CI run). The figures below come from `signoff sim signoff/snapfuse.toml BENCH --corner CORNER -j 1` runs, one bench
at one corner, on the circuits of revision 26d6655 (bias_gen and rail_reg extracted, the other blocks schematic),
except the read rows, whose 30-sample runs at tt, ss_hot and ss_cold were made on b592e4c and the read_trip rows
with mismatch on dcf2144, both before the column enable gate was drawn as devices. Each row's worst value
is over the corners that were run for it, which the fifth column names.

| Row | Limit | Worst | Where | Corners run | Status |
|---|---|---|---|---|---|
| bias_stability | at least 45 | 83.41 deg | tt vpp=5.5 | tt | met |
| bias_startup | at most 2 | 0.423723 us | ss_cold vpp=5.5 | ss_cold, ff_hot | met |
| brownout_conducting_drive | at least 4 | 4.26092 V | ss_cold | tt, ss_hot, ss_cold, ff_hot | met |
| brownout_drive_peak | at most 5 | 4.50863 V | ss_hot | tt, ss_hot, ss_cold, ff_hot | met |
| brownout_rail_floor | at least -0.3 | 0.977643 V | ss_hot | tt, ss_hot, ss_cold, ff_hot | met |
| function | at most 0 | 0  | ff_hot | tt, ss_cold, ff_hot | met |
| function_typical | at most 0 | 0  | ff_hot | tt, ss_cold, ff_hot | met |
| idle_current | at most 120 | 92.9892 uA | tt vpp=9.0 | tt | met |
| lv_stress | at most 1.98 | 2.25308 V | ff_hot vpp=9.0 | ss_cold, ff_hot | missed |
| lv_stress_read | at most 1.98 | 2.07391 V | ff_cold vdd=1.98 | tt, ss_hot, ss_cold, ff_hot, ff_cold | missed |
| lv_stress_row | at most 1.98 | 2.24891 V | ff_hot | tt, ss_cold, ff_hot | missed |
| lv_stress_wake | at most 1.98 | 2.23755 V | ff_hot vpp=9.0 | tt, ss_hot, ss_cold, ff_hot, ff_cold | missed |
| mim_stress | at most 5 | 4.52743 V | ss_cold vpp=5.5 | ss_cold, ff_hot | met |
| mim_stress_brownout | at most 5 | 4.50863 V | ss_hot | tt, ss_hot, ss_cold, ff_hot | met |
| mim_stress_nosupply | at most 5 | 3.55304 V | ff_hot | ff_hot | met |
| mim_stress_ramp | at most 5 | 4.86013 V | ss_hot | tt, ss_hot, ss_cold, ff_hot, ff_cold | met |
| mim_stress_row | at most 5 | 4.56493 V | ff_hot | tt, ss_cold, ff_hot | met |
| mim_stress_wake | at most 5 | 4.57094 V | ss_hot vpp=9.0 | tt, ss_hot, ss_cold, ff_hot, ff_cold | met |
| model_agreement | at most 25 | 0.795697 mV | ss_cold | ss_cold, ff_hot, ff_cold | met |
| model_drive_high | at most 4.635 | 4.50703 V | ss_cold | ss_cold, ff_hot, ff_cold | met |
| model_drive_low | at least 4.365 | 4.49918 V | ff_hot | ss_cold, ff_hot, ff_cold | met |
| powerdown_current | at most 1 | 0.54926 uA | ff_hot vpp=9.0 | ff_hot | met |
| program_current | at least 12 | 13.7724 mA | ss_hot vpp=5.5 | tt, ss_hot, ff_cold | met |
| pulse_conducting_drive | at least 4 | 4.33865 V | ff_hot vpp=5.5 | tt, ss_hot, ss_cold, ff_hot, ff_cold | met |
| rail_stability | at least 45 | 62.73 deg | tt vpp=5.5 | tt | met |
| ramp_conducting_drive | at least 4 | 99 V | ss_cold | tt, ss_hot, ss_cold, ff_hot, ff_cold | met |
| ramp_drive_peak | at most 5 | 4.86013 V | ss_hot | tt, ss_hot, ss_cold, ff_hot, ff_cold | met |
| ramp_rail_floor | at least -0.3 | -0.253292 V | ss_hot | tt, ss_hot, ss_cold, ff_hot, ff_cold | met |
| read_margin_blown | at least 20 | 31.6096 mV | ss_cold sample 21 | tt, ss_hot, ss_cold | met |
| read_margin_blown_corners | at least 20 | 34.724 mV | ss_cold vdd=1.62 | tt, ss_hot, ss_cold | met |
| read_margin_intact | at least 20 | 45.4324 mV | ss_cold sample 28 | tt, ss_hot, ss_cold | met |
| read_margin_intact_corners | at least 20 | 47.7125 mV | ss_cold vdd=1.62 | tt, ss_hot, ss_cold | met |
| read_mismatch | at most 0 | 0  | tt sample 1 | tt, ss_hot, ss_cold | met |
| read_modes | at most 0 | 0  | tt vdd=1.62 | tt, ss_hot, ss_cold | met |
| read_pattern | at most 0 | 0  | ff_cold vdd=1.62 | tt, ss_hot, ss_cold, ff_hot, ff_cold | met |
| read_ratio_blown_high | at most 1.4 | 1.25022  | ff_hot | tt, ss_hot, ss_cold, ff_hot, ff_cold | met |
| read_ratio_blown_low | at least 1.2 | 1.25  | ss_hot | tt, ss_hot, ss_cold, ff_hot, ff_cold | met |
| read_ratio_intact_high | at most 0.7 | 0.625  | ss_hot | tt, ss_hot, ss_cold, ff_hot, ff_cold | met |
| read_ratio_intact_low | at least 0.5 | 0.624821  | ff_hot | tt, ss_hot, ss_cold, ff_hot, ff_cold | met |
| read_settle | at most 13.3 | 9.09895 ns | ss_cold sample 28 | tt, ss_hot, ss_cold | met |
| read_time | at most 40 | 8.87103 ns | ss_hot vdd=1.62 | tt, ss_hot, ss_cold, ff_hot, ff_cold | met |
| read_time_stretch | at most 20 | 8.87103 ns | ss_hot vdd=1.62 | tt, ss_hot, ss_cold, ff_hot, ff_cold | met |
| read_trip_blown_high | at most 4500 | 4109.03 ohm | ss_hot | tt, ss_hot, ss_cold, ff_hot, ff_cold | met |
| read_trip_high | at most 5000 | 3287.22 ohm | ss_hot | tt, ss_hot, ss_cold, ff_hot, ff_cold | met |
| read_trip_high_mismatch | at most 5000 | 3409.63 ohm | ss_hot sample 26 | tt, ss_hot, ss_cold, ff_hot, ff_cold | met |
| read_trip_low | at least 300 | 2315.67 ohm | ff_cold | tt, ss_hot, ss_cold, ff_hot, ff_cold | met |
| read_trip_low_mismatch | at least 300 | 2242.21 ohm | ff_cold sample 19 | tt, ss_hot, ss_cold, ff_hot, ff_cold | met |
| switch_vgs_max | at most 5 | 4.50727 V | ss_cold vpp=9.0 | tt, ss_hot, ss_cold, ff_hot, ff_cold | met |
| switch_vgs_min | at least 4 | 4.31587 V | ff_hot vpp=5.5 | tt, ss_hot, ss_cold, ff_hot, ff_cold | met |
| unpowered_drive | at most 5 | 0.563676 V | ff_hot | ff_hot | met |
| wake_conducting_drive | at least 4 | 4.21984 V | ss_cold vpp=5.5 | tt, ss_hot, ss_cold, ff_hot, ff_cold | met |
| wake_peak | at most 5 | 4.51419 V | ss_hot vpp=9.0 | tt, ss_hot, ss_cold, ff_hot, ff_cold | met |
| wake_settle | at most 2 | 0.820635 % | ss_hot vpp=5.5 | tt, ss_hot, ss_cold, ff_hot, ff_cold | met |

The drive bench was not run on its own. Of the stopped CI run's drive runs, the ten nominal ones (five corners,
-40 and 125 C) gave 4.4989 to 4.5142 V and a shared-ground shift of -0.62 to +0.34 mV, and the seven finished
mismatch samples at tt and -40 C gave 4.4840 to 4.5338 V. Not run on this release: the drive bench's other 53
mismatch samples, the corners not named in the table, the logic and flow benches as sign-off rows, and the three
planted faults (each patch was checked to apply to this revision). `make logic` reported no failures and `make soak`
passed on the regenerated model parameters (doc/soak.rst). The flow last ran on the sequencer before its T_RS_NS
and RDEN_TO_STROBE_NS defaults became 10 and 20 ns, with no violations, 8.07 ns of setup slack and 0.23 ns of hold
slack. The lv_stress rows stay out of reach, as signoff/pending records.

### Last whole run, previous release (revision 6f56de2)

Every figure below comes from the whole `signoff run signoff/snapfuse.toml` that `.ci/run` made on a clean clone of
revision 6f56de2 with an empty HOME (40 minutes on 8 cores, SIGNOFF OPEN: every item that failed is listed in
signoff/pending). bias_gen and rail_reg ran as their extracted layouts (capacitance only) in every bench, and the
column blocks, the VL clamp, the footer and the enables as schematics with estimated wire loads. The sequencer ran in
Icarus, inside the row bench through ngspice's d_cosim. The model rows judge the real-number model, fitted at each
corner from block runs of that corner. The worst value is over the five corners, the `at` conditions of each row
and, for the mismatch rows, 30 fixed-seed samples at tt.

| Row | Limit | Worst | Where |
|---|---|---|---|
| drive_low | at least 4.365 | 4.4924 V | ff_hot temp=125 |
| drive_high | at most 4.635 | 4.5128 V | ss_hot temp=125 |
| drive_low_mismatch | at least 4.365 | 4.4797 V | tt temp=125 sample 23 |
| drive_high_mismatch | at most 4.635 | 4.5331 V | tt temp=-40 sample 5 |
| switch_vgs_min | at least 4 | 4.3219 V | ff_hot vpp=5.5 |
| switch_vgs_max | at most 5 | 4.5069 V | ss_cold vpp=9.0 |
| program_current | at least 12 | 13.773 mA | ss_hot vpp=5.5 |
| read_pattern | at most 0 | 0 | tt vdd=1.62 |
| read_time | at most 40 | 9.471 ns | ss_hot vdd=1.62 |
| wake_settle | at most 2 | 0.817 % | ss_hot vpp=5.5 |
| wake_peak | at most 5 | 4.5139 V | ss_hot vpp=9.0 |
| idle_current | at most 120 | 89.37 uA | tt vpp=9.0 |
| powerdown_current | at most 1 | 0.522 uA | ff_hot vpp=9.0 |
| function_typical | at most 0 | 0 | tt |
| function | at most 0 | 0 | tt |
| rail_stability | at least 45 | 56.68 deg | ff_hot vpp=5.5 |
| bias_stability | at least 45 | 82.43 deg | ff_hot vpp=9.0 |
| bias_startup | at most 2 | 0.585 us | ss_hot vpp=5.5 |
| model_agreement | at most 25 | 6.14 mV (model against the macro's transistor-level drive) | ff_hot |
| logic_bench | at most 0 | 0 | tt |
| logic_reset | at most 0 | 0 | tt |
| flow_routing | at most 0 | 0 | stock flow, sky130_fd_sc_hd |
| flow_setup_slack | at least 0 | 9.16 ns | slow and fast corners, 5 % derate |
| flow_hold_slack | at least 0 | 0.23 ns | slow and fast corners, 5 % derate |
| model_drive_low, model_drive_high (project rows) | 4.365 to 4.635 V | 4.4961 V (ff_cold) to 4.5141 V (ss_hot), model | |
| unpowered_drive | at most 5 | 0.569 V | ff_hot |
| ramp_drive_peak | at most 5 | 4.8747 V | ss_hot |
| ramp_rail_floor | at least -0.3 | -0.2536 V | ss_hot |
| mim_stress | at most 5 | 4.5287 V | ss_hot vpp=9.0 |
| mim_stress_ramp | at most 5 | 4.8747 V | ss_hot |
| mim_stress_wake | at most 5 | 4.5139 V | ss_hot vpp=9.0 |
| mim_stress_row | at most 5 | 4.5641 V | ff_hot |
| mim_stress_nosupply | at most 5 | 3.5524 V | ff_hot |
| lv_stress | at most 1.98 | 2.0527 V (out of reach, listed) | ff_hot vpp=9.0 |
| lv_stress_wake | at most 1.98 | 2.0623 V (out of reach, listed) | ff_hot vpp=9.0 |
| lv_stress_read | at most 1.98 | 2.0452 V (out of reach, listed) | ff_cold vdd=1.98 |
| lv_stress_row | at most 1.98 | 2.1191 V (out of reach, listed) | ff_cold |
| read_mismatch | at most 0 | 0 | tt, every sample |
| read_trip_low, read_trip_high (project rows) | 300 to 5000 ohm | 2310.8 ohm (ff_cold) to 3349.2 ohm (ss_hot) | |
| read_trip_low_mismatch, read_trip_high_mismatch (project rows) | 300 to 5000 ohm | 2639.7 to 3085.8 ohm | tt, samples 17 and 23 |
| drive_low_stretch, drive_high_stretch (stretch) | 4.4325 to 4.5675 V | 4.4924 to 4.5128 V nominal, not judged with mismatch | |
| read_time_stretch (stretch) | at most 20 ns | 9.471 ns | ss_hot vdd=1.62 |

The same run judged both drawn blocks alone on their extracted layouts (signoff/bias_gen.toml and
signoff/rail_reg.toml, both SIGNOFF PASS): the bias offset was at most 0.0996 % (ff_hot, 125 C) against 1.0 %,
and the rail ratio error at most 0.330 % (ss_hot, 125 C) against 0.5 %.

Rows that are not met stand in signoff/pending with their reasons. The four 1.8 V device stress rows are out of reach
after four recorded attempts: at VDD 1.98 V every node that a gate edge drives passes its rail by tens of mV (design
notes, 1.8 V device stress at VDD 1.98 V). The switch and footer are not drawn yet, and the supply-order interlocks,
the slow-corner read timing and the margin-read mode are not built; each stands in the list. The planted faults were
caught: the footer finger slip by program_current, the early capture by logic_bench, the RA unit drawn and captured
short (so that LVS still matches) by model_drive_low, and in bias_gen's configuration the VA tap at the wrong column
and the RA unit slip by LVS.

The whole run took 40 minutes against the 30 minutes aimed at: 32 minutes for the macro's rows (about 256 CPU
minutes, of which the drive bench's 70 runs take 70 and the row bench's five take 62) and 7 minutes for the three
faults, where the model fault reruns the model bench at every corner.

![whole row at tt](doc/row_tt.png)

The plot is the row bench at tt (VPP 7.0 V) from a `make row` run of revision f628ef8 (bias_gen and rail_reg
extracted, the other blocks schematic): VL floating up while asleep after the read that follows reset, the wake at 3
us, the gate of bit 7 pulled to VL for its 10 us pulse, its fuse node rising as the fuse blows, and q7, which reads
1.

The crossing corners (slow and cold at high supplies, fast and hot at low supplies, passives against transistors,
and sf and fs for the read path) are recorded in doc/crossings.rst, from one `make crossings` run.

## Running it

Two commands cover the normal use. The first runs the whole row at the typical corner (wake, program 10110010 one
fuse at a time through the sequencer, read back) and plots VL, the gate of bit 7, its fuse node FZ7 and q7 into
doc/row_tt.png:

    make row

The second runs every test: the pytest suite (fuse model, measurement library, model bench readers and fits, model
grid reader, stability post-processing, stress list, crossing collector), then `signoff run` on each drawn block's
own configuration (signoff/bias_gen.toml and signoff/rail_reg.toml) and on the whole configuration
signoff/snapfuse.toml, then it prints `signoff/pending`:

    make test

`.ci/run` installs the Python packages, checks that the EDA tools are on the PATH, and calls `make test`.

The crossing corners run outside CI, because CI runs every configuration in signoff/ and the crossings are kept in
crossings/:

    make crossings

The sequencer's long random soak around the model (`make soak`, recorded in doc/soak.rst), the model's drive over a
fine VPP and temperature grid (`make model-grid`, recorded in doc/model_grid.rst), the regeneration of the model's
committed tt fit (`make model-params`), the flow's routed picture (`make flow-plot`) and the datasheet's plots and
table (`make datasheet-plots`, listed in doc/plots.rst) also run outside CI. doc/datasheet.rst is the macro's reference manual.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines (`signoff help` describes it). It
runs every bench of signoff/snapfuse.toml at the corners of the locked limits (tt; ss at VDD 1.62 V, VPP 5.5 V, -40 and
125 C; ff at VDD 1.98 V, VPP 9.0 V, -40 and 125 C) with the `at` conditions of each row, plus 30 fixed-seed
mismatch samples for the drive, and holds every figure to the specification. Only a run whose last line is SIGNOFF
PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason.

## Requirements

ngspice 45 with XSPICE, OpenVAF, Icarus Verilog 13 (with libvvp, for d_cosim), xschem, Magic, OpenROAD-flow-scripts under FLOW_HOME with OpenROAD and Yosys, KLayout's Python module, the SKY130 kit under
PDK_ROOT (sky130A), Python 3 with numpy, scipy, pytest and matplotlib, and `signoff`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols |
| spice/ | column and row netlists |
| veriloga/ | fuse model |
| rtl/ | sequencer, the harness of the sequencer around the model and eight fuse models, its self-checking testbench, and the soak |
| model/ | real-number model, its generated parameters, the model bench that fits it from block runs, and the grid sweep's reader |
| flow/ | stock OpenROAD flow script for the sequencer and its report reader |
| benches/ | ngspice testbenches and their post-processing |
| layout/ | Magic Tcl scripts of the drawn blocks |
| tools/ | measurement library, the row, layout and datasheet plots, the electrical table generator |
| signoff/ | sign-off configurations, copies of the locked limits, pending list |
| tests/ | pytest suite, planted faults (tests/faults/), test inputs (tests/cases/, tests/fixtures/) |
| doc/ | datasheet, design review, design notes, soak record, plots |
