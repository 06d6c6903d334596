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
| power_on | xschem/power_on.sch | holds en low until VDD has passed 1.08 to 1.43 V, and for 0.9 to 2.0 us more (power_on bench on the schematic, 0f2a5f5, corners and crossings); the footer's enable falls about 0.2 us after en |
| ready_det | xschem/ready_det.sch | its own copy of I0, vr over 32 units of R1's kind, held by two amplifiers through a 113-unit string from VPP; drive against the string's taps in set and clear comparators, filters and the ready latch that gates every col_en |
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
on b592e4c). The sequencer keeps 20 ns, at least 1.5 t_RS. ready rose 2.98 to 5.81 us after pd fell in the wake
bench at every corner (wake_ready, CI run of 019f8f9), inside the sequencer's 6 us wake. The read modes, their trips
and the supply-order behaviour are in the datasheet (doc/datasheet.rst).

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

### This release (revision 019f8f9)

Every figure below comes from the whole `signoff run signoff/snapfuse.toml` that `.ci/run` made on a clean clone of
revision 019f8f9 with an empty HOME (103 minutes on 8 cores, 675 CPU minutes; SIGNOFF OPEN: every item that failed
is listed in signoff/pending). bias_gen and rail_reg ran as their extracted layouts (capacitance only) in every
bench, and the other blocks as schematics with estimated wire loads. The sequencer ran in Icarus, inside the row
bench through ngspice's d_cosim. The model rows judge the real-number model, fitted at each corner from block runs
of that corner. The worst value is over the five corners, the `at` conditions of each row and, for the mismatch
rows, 30 fixed-seed samples at the corners that the row names.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| drive_low | at least 4.365 | 4.4987 V | tt temp=125 | met |
| drive_high | at most 4.635 | 4.5142 V | ss_hot temp=125 | met |
| drive_low_mismatch | at least 4.365 | 4.466 V | tt temp=-40 sample 20 | met |
| drive_high_mismatch | at most 4.635 | 4.5408 V | tt temp=-40 sample 3 | met |
| drive_low_stretch | at least 4.4325 | 4.4987 V | tt temp=125 | met (stretch) |
| drive_high_stretch | at most 4.5675 | 4.5142 V | ss_hot temp=125 | met (stretch) |
| switch_vgs_min | at least 4 | 4.3201 V | ff_hot vpp=5.5 | met |
| switch_vgs_max | at most 5 | 4.5077 V | ss_cold vpp=9.0 | met |
| program_current | at least 12 | 13.772 mA | ss_hot vpp=5.5 | met |
| read_pattern | at most 0 | 0 | tt vdd=1.98 | met |
| read_time | at most 40 | 8.871 ns | ss_hot vdd=1.62 | met |
| read_time_stretch | at most 20 | 8.871 ns | ss_hot vdd=1.62 | met (stretch) |
| wake_settle | at most 2 | 0.82029 % | ss_hot vpp=5.5 | met |
| wake_peak | at most 5 | 4.5142 V | ss_hot vpp=9.0 | met |
| idle_current | at most 120 | 93.989 uA | tt vpp=9.0 | met |
| powerdown_current | at most 1 | 0.55219 uA | ff_hot vpp=9.0 | met |
| function_typical | at most 0 | 0 | tt | met |
| function | at most 0 | 0 | tt | met |
| rail_stability | at least 45 | 56.7 deg | ff_hot vpp=5.5 | met |
| bias_stability | at least 45 | 82.29 deg | ff_hot vpp=9.0 | met |
| bias_startup | at most 2 | 0.58333 us | ss_hot vpp=5.5 | met |
| model_agreement | at most 25 | 0.49677 mV | ss_hot | met |
| logic_bench | at most 0 | 0 | tt | met |
| logic_reset | at most 0 | 0 | tt | met |
| flow_routing | at most 0 | 0 | tt | met |
| flow_setup_slack | at least 0 | 7.91 ns | tt | met |
| flow_hold_slack | at least 0 | 0.23 ns | tt | met |
| unpowered_drive | at most 5 | 0.5638 V | ff_hot | met |
| drive_settled | at most 0.05 | 0.011 mV | ss_hot temp=-40 | met |
| power_on_release | at most 1.5 | 1.3825 V | ss_cold | met |
| wake_ready | at most 20 | 5.8138 us | ss_hot vpp=9.0 | met |
| ready_mismatch | at most 20 | 4.5353 us | tt vpp=9.0 sample 13 | met |
| ready_mismatch_drive | at least 4 | 4.4552 V | tt vpp=9.0 sample 20 | met |
| ready_set_margin | at least 100 | 159.58 mV | tt vpp=9.0 sample 29 | met |
| ramp_drive_peak | at most 5 | 4.8492 V | ss_hot | met |
| brownout_drive_peak | at most 5 | 4.5092 V | ss_hot | met |
| ramp_rail_floor | at least -0.3 | -0.25304 V | ss_hot | met |
| brownout_rail_floor | at least -0.3 | 0.97661 V | ss_cold | met |
| mim_stress | at most 5 | 4.5283 V | ss_hot vpp=9.0 | met |
| mim_stress_ramp | at most 5 | 4.8492 V | ss_hot | met |
| mim_stress_brownout | at most 5 | 4.5092 V | ss_hot | met |
| mim_stress_wake | at most 5 | 4.5701 V | ss_hot vpp=9.0 | met |
| wake_conducting_drive | at least 4 | 4.285 V | ff_hot vpp=5.5 | met |
| ramp_conducting_drive | at least 4 | 99 V | ff_cold | met |
| brownout_conducting_drive | at least 4 | 4.2004 V | ss_hot | met |
| pulse_conducting_drive | at least 4 | 4.3431 V | ff_hot vpp=5.5 | met |
| mim_stress_row | at most 5 | 4.5649 V | ff_hot | met |
| mim_stress_nosupply | at most 5 | 3.553 V | ff_hot | met |
| lv_stress | at most 1.98 | 2.2432 V | ff_hot vpp=5.5 | missed |
| lv_stress_wake | at most 1.98 | 2.2326 V | ff_hot vpp=9.0 | missed |
| lv_stress_read | at most 1.98 | 2.0739 V | ff_cold vdd=1.98 | missed |
| lv_stress_row | at most 1.98 | 2.3024 V | ff_cold | missed |
| read_mismatch | at most 0 | 0 | tt sample 9 | met |
| read_modes | at most 0 | 0 | tt vdd=1.98 | met |
| read_margin_intact | at least 20 | 46.047 mV | ss_cold sample 3 | met |
| read_margin_blown | at least 20 | 31.955 mV | ss_cold sample 24 | met |
| read_margin_intact_corners | at least 20 | 47.713 mV | ss_cold vdd=1.62 | met |
| read_margin_blown_corners | at least 20 | 34.724 mV | ss_cold vdd=1.62 | met |
| read_settle | at most 13.3 | 9.0587 ns | ss_cold sample 29 | met |
| model_drive_low | at least 4.365 | 4.4992 V | ff_hot | met |
| model_drive_high | at most 4.635 | 4.5143 V | ss_hot | met |
| read_trip_low | at least 300 | 2315.7 ohm | ff_cold | met |
| read_trip_high | at most 5000 | 3287.2 ohm | ss_hot | met |
| read_trip_blown_high | at most 4500 | 4109 ohm | ss_hot | met |
| read_ratio_blown_low | at least 1.2 | 1.25 | ss_cold | met |
| read_ratio_blown_high | at most 1.4 | 1.2502 | ff_hot | met |
| read_ratio_intact_low | at least 0.5 | 0.62482 | ff_hot | met |
| read_ratio_intact_high | at most 0.7 | 0.625 | ss_hot | met |
| read_trip_low_mismatch | at least 300 | 2681.7 ohm | tt sample 25 | met |
| read_trip_high_mismatch | at most 5000 | 2860.3 ohm | tt sample 14 | met |

The same run judged both drawn blocks alone on their extracted layouts (signoff/bias_gen.toml and
signoff/rail_reg.toml, both SIGNOFF PASS): the bias offset was at most 0.0958 % (ff_hot, 125 C) against 1.0 %,
and the rail ratio error at most 0.330 % (ss_hot, 125 C) against 0.5 %.

Rows that are not met stand in signoff/pending with their reasons. The four 1.8 V device stress rows are out of reach
after four recorded attempts: at VDD 1.98 V every node that a gate edge drives passes its rail by tens of mV (design
notes, 1.8 V device stress at VDD 1.98 V). The switch and footer are not drawn yet and stand in the list. The
planted faults were caught: the footer finger slip by program_current, the early capture by logic_bench, the RA unit
drawn and captured short (so that LVS still matches) by model_drive_low, and in bias_gen's configuration the VA tap
at the wrong column and the RA unit slip by LVS. The crossing corners, outside CI, are in doc/crossings.rst.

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
