# snapfuse

snapfuse is an eFuse program-and-read hard macro on SKY130. It holds one row of eight fuses for repair and clock-trim
bits. Each fuse is programmed from a 5.5 to 9.0 V pad (VPP) through a pfet_g5v0d10v5 high-side switch and read by the
1.8 V core. The switch gate is driven between VPP and a floating low rail VL, and VL is regulated so that the drive
VPP - VL is 4.5 V within 3 %, untrimmed, over process, VPP, -40 to 125 C and mismatch. The macro sleeps in power-down
between uses.

## Principle

The bias generator forces VREF (1.2 V from the SoC) across R1 with an OTA whose PMOS input pair sits in an n-well at
VPP. The current I0 = VREF / R1 flows through two stacked nfet_g5v0d10v5 devices (the upper one's gate at about
0.55 VPP, so that neither sees more than about 2.5 V) into a res_high_po string hung from VPP, whose tap VA sits a
fixed offset below VPP. The rail regulator compares VA with the midpoint of R4 + R5 between VPP and VL and drives a
thick-oxide NMOS sink that pulls VL down until the two are equal:

    VPP - VL = VREF * (RA / R1) * (R4 + R5) / R4 = 1.2 V * 15/8 * 2 = 4.5 V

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
| bias_gen | xschem/bias_gen.sch, layout/bias_gen.tcl | OTA, stacked cascode, R1 = 8 units, RA = 15 and RB = 8 units from VPP, replica for vbp and vbn_ls, start-up branch, soft start on VA (four MIM units) |
| rail_reg | xschem/rail_reg.sch, layout/rail_reg.tcl | cascoded PMOS pair with NMOS mirror load, sink with an enable switch under it, Miller capacitor as a series pair with its midpoint held by two diode stacks, three-unit zero resistor, R4 = R5 = 15 units, 20 pF MIM rail capacitor, gate clamp and power-down pull-down |
| level_shift | xschem/level_shift.sch | gated mirror of 10 x I0, cascode at VDD, res_high_po pull-up, VLS low at VPP - 4.0 V |
| dt_buffer | xschem/dt_buffer.sch | dead-time buffer on the floating rail driving the switch gate |
| fuse_switch | xschem/fuse_switch.sch | pfet_g5v0d10v5 high-side switch with a res_high_po keeper |
| footer | xschem/footer.sch | nfet_g5v0d10v5 from the fuse return FB to the program ground PGND, off in power-down |
| read_col | xschem/read_col.sch | isolation switch, reference returned to FB, StrongARM latch and output latch |
| column | spice/column.spice | one column: level_shift, dt_buffer, fuse_switch, read_col and wire loads |
| snapfuse | spice/snapfuse.spice | the row: enables, bias_gen, rail_reg, footer, eight columns, the two loop-probe links and wire loads |
| snapfuse_seq | rtl/snapfuse_seq.sv | sequencer: wake, one 10 us pulse per 1 bit, read strobe and capture |
| efuse | veriloga/efuse.va | fuse model for testbenches (outside the macro) |

## Pins

| Pin | Domain | Function |
|---|---|---|
| VPP | 5.5 to 9.0 V | program supply |
| VDD, VSS | 1.8 V core | core supply and ground |
| PGND | ground | return of the program current, through the footer; kept apart from VSS so that the program current does not move the ground under R1 |
| VREF | 1.2 V | reference from the SoC |
| pd | VDD | power-down, active high; every VPP path is cut and the footer is open |
| col_en0 to col_en7 | VDD | program pulse for one column, active high |
| rden, strobe | VDD | read enable and latch strobe |
| FZ0 to FZ7, FB | VPP | fuse terminals; each fuse sits between its FZ pin and the shared return FB |
| q0 to q7 | VDD | read data, held by the output latches |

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

The table below comes from the whole `signoff run signoff/snapfuse.toml` of this revision, on the schematic netlists
(no block is drawn yet), with every analog block at transistor level and the sequencer in Icarus through ngspice's
d_cosim in the row bench. The worst value is over the corners, the `at` conditions of each row and, for the mismatch
rows, 30 fixed-seed samples at tt, -40 and 125 C.

| Row | Limit | Worst (schematic) | Where |
|---|---|---|---|
| drive_low | at least 4.365 V | 4.498 V | tt, 125 C |
| drive_high | at most 4.635 V | 4.512 V | ss, 125 C |
| drive_low_mismatch | at least 4.365 V | 4.475 V | tt, 125 C, sample 7 |
| drive_high_mismatch | at most 4.635 V | 4.549 V | tt, -40 C, sample 17 |
| drive_low_stretch | at least 4.4325 V | 4.498 V (nominal only) | tt, 125 C |
| drive_high_stretch | at most 4.5675 V | 4.512 V (nominal only) | ss, 125 C |
| switch_vgs_min | at least 4.0 V | 4.317 V | ff_hot, VPP 5.5 V |
| switch_vgs_max | at most 5.0 V | 4.508 V | ss_cold, VPP 9.0 V |
| program_current | at least 12 mA | 13.81 mA | ss_hot, VPP 5.5 V |
| read_pattern | 0 errors | 0 | every corner, VDD 1.62 and 1.98 V |
| read_time | at most 40 ns | 0.98 ns | ss_cold, VDD 1.62 V |
| wake_settle | at most 2 % | 0.090 % | ss_hot, VPP 5.5 V |
| wake_peak | at most 5.0 V | 4.512 V | ss_hot, VPP 9.0 V |
| idle_current | at most 120 uA | 89.4 uA | tt, VPP 9.0 V |
| powerdown_current | at most 1 uA | 0.311 uA | ff_hot, VPP 9.0 V |
| function_typical | 0 errors | 0 | tt |
| function | 0 errors | 0 | every corner |
| rail_stability | at least 45 deg | 70.8 deg | ff_hot, VPP 5.5 V |
| bias_stability | at least 45 deg | 84.7 deg | ff_hot, VPP 9.0 V |
| bias_startup | at most 2 us | 0.59 us | ss_hot, VPP 5.5 V |
| logic_bench | 0 failures | 0 | Icarus |
| logic_reset | 0 unknown outputs | 0 | Icarus |
| unpowered_drive (project row) | at most 5.0 V | 0.585 V | ff_hot, VPP ramped to 9.0 V with VDD at 0 V |
| model_agreement | at most 25 mV | not built | listed in signoff/pending |
| flow_routing, flow_setup_slack, flow_hold_slack | 0, 0 ns, 0 ns | not built | listed in signoff/pending |

The same run's row bench printed, at each corner, the lowest resistance of a programmed fuse at the end of its pulse
(8.30 kOhm at ss_hot, 8.86 kOhm at ss_cold, 10 kOhm elsewhere), the largest energy taken by an unselected fuse
(5e-5 nJ at most, against 300 nJ to blow), and the highest thick-oxide stress seen (4.55 V gate-source, 9.21 V
drain-source at ff_cold, VPP 9.0 V). The power-down current at ff_hot splits into 0.19 uA through the switches and
0.12 uA for the rest, with FB settled at 2.03 V. The figures were made by `.ci/run` on a clean clone of this revision (its
sign-off run gave the same figures as an earlier whole run on the working tree). The CI run took 29 minutes on 8
cores and ended in SIGNOFF OPEN: the four rows whose parts are not built yet fail and stand in signoff/pending, and
both planted faults (a mislabelled RA unit, caught by drive_low, and a capture two cycles after strobe, caught by
logic_bench) were caught.

![whole row at tt](doc/row_tt.png)

The plot shows the row bench at tt (VPP 7.0 V): VL floating up while asleep, the wake at 3 us, the gate of bit 7
pulled to VL for its 10 us pulse, its fuse node rising as the fuse blows, and q7. The output latches have no reset and sit half-way in the operating
point; q7 settles at 1 at once and the read at 53.25 us leaves it there. The row's error count comes from the
sequencer's captured rdata of all eight bits.

## Running it

Two commands cover the normal use. The first runs the whole row at the typical corner (wake, program 10110010 one
fuse at a time through the sequencer, read back) and plots VL, the gate of bit 7, its fuse node FZ7 and q7 into
doc/row_tt.png:

    make row

The second runs every test: the pytest suite (fuse model, measurement library, stability post-processing), then
`signoff run` on each drawn block's own configuration (signoff/bias_gen.toml and signoff/rail_reg.toml) and on the whole configuration
signoff/snapfuse.toml, then it prints `signoff/pending`:

    make test

`.ci/run` installs the Python packages, checks that the EDA tools are on the PATH, and calls `make test`.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines (`signoff help` describes it). It
runs every bench of signoff/snapfuse.toml at the corners of the locked limits (tt; ss at VDD 1.62 V, VPP 5.5 V, -40 and
125 C; ff at VDD 1.98 V, VPP 9.0 V, -40 and 125 C) with the `at` conditions of each row, plus 30 fixed-seed
mismatch samples for the drive, and holds every figure to the specification. Only a run whose last line is SIGNOFF
PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason.

## Requirements

ngspice 45 with XSPICE, OpenVAF, Icarus Verilog 13 (with libvvp, for d_cosim), xschem, Magic, KLayout's Python module, the SKY130 kit under
PDK_ROOT (sky130A), Python 3 with numpy, scipy, pytest and matplotlib, and `signoff`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols |
| spice/ | column and row netlists |
| veriloga/ | fuse model |
| rtl/ | sequencer and its self-checking testbench |
| benches/ | ngspice testbenches and their post-processing |
| layout/ | Magic Tcl scripts of the drawn blocks |
| tools/ | measurement library, the row and layout plots |
| signoff/ | sign-off configurations, copies of the locked limits, pending list |
| tests/ | pytest suite, planted faults (tests/faults/), test inputs (tests/cases/, tests/fixtures/) |
| doc/ | design review, design notes, plots |
