snapfuse datasheet
==================

snapfuse is an eFuse program-and-read hard macro on SKY130. It holds one row of eight fuses for repair and
clock-trim bits. A fuse is blown by a pfet_g5v0d10v5 high-side switch from the program pad VPP (5.5 to 9.0 V) and is
read by the 1.8 V core. The switch gate is driven between VPP and a floating low rail VL, which is regulated so that
the gate drive VPP - VL is 4.5 V within 3 % over process, VPP, temperature (-40 to 125 C) and mismatch, without trim.
The macro sleeps in power-down between uses. A SystemVerilog sequencer (snapfuse_seq) times the wake-up, one
program pulse for each bit and the read strobe, and a real-number SystemVerilog model (snapfuse_model) stands for
the macro in logic simulation.

The fuses themselves are not part of the macro. Each sits between its FZ pin and the shared return FB. The figures
in this datasheet assume a fuse that reads 100 to 300 ohm intact and at least 5 kohm once blown, and that blows once
it has absorbed 0.3 uJ above a 1 mW loss threshold.

Principle
---------

The bias generator forces VREF across R1, which returns to its own pin VREFN, with an OTA. The current
I0 = (VREF - VREFN) / R1 flows through two stacked
nfet_g5v0d10v5 devices into a res_high_po string hung from VPP, so its tap VA sits VREF x RA / R1 below VPP. The
rail regulator compares VA with the midpoint of R4 + R5 between VPP and VL and drives a thick-oxide sink that
pulls VL down until the two are equal::

    VPP - VL = (VREF - VREFN) x (RA / R1) x (R4 + R5) / R4 = 1.2 V x 15/8 x 2 = 4.5 V

Every resistor is a whole number of one res_high_po unit, so sheet resistance, head resistance and temperature
coefficient drop out of the drive. What remains is the offset of the two amplifiers, the mismatch of the units,
finite loop gain and leakage.

Block diagram
-------------

::

    VREF --> bias_gen -- VA, VB, vbp, vbn_ls --> rail_reg --> VL (floating rail, 20 pF to VPP)
               | I0 string from VPP                 |
               v                                    v
    col_en[i] --> level_shift --> dt_buffer (VPP / VL) --> GATE --> fuse_switch --> FZ[i] --> fuse --> FB --> footer --> PGND
                                                                                      |
    rden, strobe -------------------------------------------------------------> read_col --> q[i]
                                                               (one column for each of the eight bits)

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Function
   * - bias_gen
     - OTA forcing VREF across R1 (8 units), stacked cascode, RA (15 units) from VPP to VA and RB to VB, replica
       branches for the cascode and level-shifter biases, start-up branch and soft start on VA
   * - rail_reg
     - cascoded PMOS pair with mirror load, thick-oxide sink, Miller compensation as a series MIM pair, R4 = R5 = 15
       units, 20 pF rail capacitor from VPP to VL, sink-gate clamp and power-down pull-down
   * - vl_clamp
     - holds VL near VSS when VPP is lost while the macro is awake
   * - level_shift
     - gated current mirror into a res_high_po pull-up, moving col_en from the core domain to VPP
   * - dt_buffer
     - dead-time buffer between VPP and VL that drives the switch gate
   * - fuse_switch
     - pfet_g5v0d10v5 high-side switch (W 110 um, L 0.5 um) with a res_high_po keeper to VPP
   * - footer
     - nfet_g5v0d10v5 (W 940 um) from FB to PGND, on while awake or while rden is high
   * - read_col
     - isolation switch, reference string of ten res_high_po units from FB with taps for the three read modes,
       StrongARM latch on ordered strobe edges, output latch
   * - power_on
     - holds en low until VDD has passed 1.08 to 1.43 V, and for 0.9 to 2.0 us more (section Supply order), and
       lowers the footer's enable about 0.2 us after en
   * - ready_det
     - compares the drive with a copy of I0 in a string of its own, made from vr over units of R1's kind, and
       latches ready once the drive has held above the set level for its set filter time

bias_gen and rail_reg are drawn in Magic. The other blocks are schematics with estimated wire loads. ready gates
every column's col_en in the VDD domain, so no switch turns on before the drive has settled.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Pin
     - Domain
     - Function
   * - VPP
     - 0 to 9.0 V
     - program supply; 5.5 to 9.0 V while programming, and may be absent (0 V) while reading
   * - VDD, VSS
     - 1.8 V
     - core supply and ground
   * - PGND
     - ground
     - return of the program current through the footer, kept apart from VSS so that the program current does not
       flow in the core ground
   * - VREF
     - 1.2 V
     - reference from the SoC; draws no DC current
   * - VREFN
     - ground
     - return of R1, its replica and ready_det's copy of I0, to be tied to the ground of the VREF source; carries
       2.5 x I0 while awake, about 25 uA (R1 is eight units, about 120 kOhm, so I0 is about 10 uA)
   * - pd
     - VDD
     - power-down, active high; every VPP path is cut and the footer is open
   * - col_en0 to col_en7
     - VDD
     - program pulse for one column, active high
   * - rden
     - VDD
     - read enable, active high; turns on the footer and the read bias
   * - margin0, margin1
     - VDD
     - read mode: 00 and 11 normal, 01 blown margin, 10 intact margin; may change only while rden is low, and
       must be stable for 20 ns before rden rises
   * - strobe
     - VDD
     - read latch strobe, rising edge
   * - q0 to q7
     - VDD
     - read data, held by the output latches until the next strobe
   * - ready
     - VDD
     - high once the drive has settled after a wake; low in power-down, without VDD, and when the drive has sagged
       below the clear level for about 1 us; col_en has no effect while ready is low
   * - FZ0 to FZ7
     - VPP
     - fuse terminals, one for each bit
   * - FB
     - ground
     - shared fuse return

Every enable is active high in the VDD domain, so a missing VDD leaves every VPP path cut and the footer open, and
no fuse can be programmed by a VPP ramp. VREFN is a reference ground. A ground that VSS or PGND shares with the
program current does not move the drive as long as VREFN returns to the ground of the VREF source.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - VPP while programming
     - 5.5
     - 7.0
     - 9.0
     - V
   * - VPP while reading
     - 0
     -
     - 9.0
     - V
   * - VPP rise or fall time while awake (pd low), whole swing
     - 1
     -
     -
     - us
   * - VDD
     - 1.62
     - 1.8
     - 1.98
     - V
   * - VREF (through up to 1 kohm)
     -
     - 1.2
     -
     - V
   * - Junction temperature
     - -40
     - 27
     - 125
     - C
   * - Sequencer clock
     -
     - 50
     - 50
     - MHz
   * - Fuse resistance, intact
     - 100
     -
     - 300
     - ohm
   * - Fuse resistance, blown
     - 5
     -
     -
     - kohm

The corners of sign-off pair slow transistors with VDD 1.62 V and VPP 5.5 V and fast transistors with VDD 1.98 V and
VPP 9.0 V, each at -40 and 125 C. Crossing corners (slow at high supplies, fast at low supplies, passives against
transistors, and sf and fs for the read path) are recorded in the crossing-corner report.

The VPP edge time is the edge of the ramp bench, which raises, steps and drops VPP in 1 us with the macro awake and
asleep; its rows, the rail MIM capacitor at most 5.0 V among them, are met at the five corners (4.74 to 4.85 V in
the CI run of 8406c13, bias_gen and rail_reg extracted, the rest schematic). No faster edge is simulated.

Modes
-----

.. list-table::
   :header-rows: 1
   :widths: 16 8 8 68

   * - Mode
     - pd
     - rden
     - State
   * - Power-down
     - 1
     - 0
     - every VPP path is cut at its ground end, VL floats up to VPP through R4 + R5, every switch gate is held at
       VPP by its keeper and the footer is open, so no fuse can conduct; ready's comparator pairs sit in VPP's well,
       so their tails float up with their gates, and no thick-oxide gate stands more than 5.5 V from its source or
       body (powerdown_gate_stress row)
   * - Wake
     - 1 to 0
     - 0
     - the footer turns on, the bias loop starts, VA ramps through a soft start and VL settles to VPP - 4.5 V;
       the drive is within 2 % of its final value 5 us after pd falls and never passes 5.0 V on the way, and
       ready rises once the drive has held above its set level for its set filter time (1.3 to 2.6 us)
   * - Program
     - 0
     - 0
     - one col_en high for 10 us, while ready is high, pulls that switch's gate to VL and drives the fuse from
       VPP; one bit at a time, with 1 us between pulses
   * - Read
     - 1
     - 1
     - rden turns on the footer and the read bias, and strobe's rising edge latches every column; VPP may be 0 V
       or present, and the margin pins select the reference tap

Never raise more than one col_en at a time. The sequencer guarantees it, and the program current, switch drive
and stress figures below hold for one column on.

Read modes
----------

The margin pins move the reference of every read column along one string of ten res_high_po units returned to FB.
The normal read compares the fuse with the tap at eight units, the blown margin with the whole string and the
intact margin with the tap at five units, so the two margin trips are 1.25 and 0.625 times the normal trip at every
corner. A fuse that reads 1 in the blown margin has at least a quarter more resistance than the normal read needs,
and a fuse that reads 0 in the intact margin has at most five eighths of it.

.. list-table::
   :header-rows: 1
   :widths: 14 22 64

   * - margin1, margin0
     - Mode
     - Use
   * - 00, 11
     - normal
     - every read of the fuse word
   * - 01
     - blown margin
     - the verify read after programming, so that a fuse that has only just blown is reported as failed
   * - 10
     - intact margin
     - the check of intact fuses that drift toward the trip

Each tap has its own thick-oxide isolation device, the size of the sense side's, so no 1.8 V device touches the
string when FB floats in power-down, and the selected path adds no resistance that the sense side lacks.

Supply order
------------

ready is the macro's own judgement that the drive is safe. It sets once VPP - VL has held above its set level (4.23 to
4.33 V) for 1.2 to 2.6 us after a wake, and it clears on power-down, on a VDD loss, or once the drive has stayed below
the clear level (4.04 to 4.13 V) for 0.76 to 1.54 us. A switch's turn-on kick recovers within 0.5 us, so it never
clears ready. ready can also clear for a few microseconds when VPP rises while the macro is awake, even with the drive
in range: the set and clear levels are taken from a string that hangs from VPP, and they lag a VPP edge. In the ramp
bench's awake step, VPP from 5.5 to 9.0 V in 1 us, ready fell 0.22 us after VPP arrived and rose again 2.3 us later,
with the drive between 4.47 and 4.83 V throughout, and the step back down left it set (a copy of that run with ready
saved, tt, revision 8406c13, bias_gen and rail_reg extracted, the rest schematic). The set and clear levels and times
are the model bench's fits at the five corners (section Models). Both levels are fixed multiples of VREF - VREFN, made
in ready_det from its own copy of I0, so mismatch moves the set level by 17 mV for one standard deviation, and the
settled drive stood 160 to 257 mV above it in 30 samples each at tt and ff_hot, VPP 9.0 V (ready_margin bench,
revision 9107854, bias_gen and rail_reg extracted, the rest schematic). While ready is low every col_en is ignored,
and a col_en that is already high when ready rises starts its pulse then. A ready that falls during a pulse ends the
pulse and the rest of the program, and the sequencer reports supply_error, so start a program with VPP settled and
hold VPP steady until it ends.

VDD may be lost and restored at any time. power_on holds en low until VDD has passed its release level, and for 0.9 to
2.0 us after it as VDD rises in 1 us, so a VDD return wakes the macro exactly as a pd release after a long sleep does.
The release level is 1.13 to 1.38 V at the five corners and 1.08 to 1.43 V over the crossing corners, with a standard
deviation of 7.7 mV under mismatch (power_on bench on the schematic, revision 0f2a5f5, 30 samples at tt and at
ss_cold_rc_low). A VDD loss in the middle of a pulse turns the switch off first, because the footer's enable falls
about 0.2 us after en, and the fuse is left partly programmed. The sequencer sees ready fall and reports it on
supply_error. VPP may be lost and restored at any time as well, with edges no faster than the Operating conditions
table allows while the macro is awake, and the VL clamp holds VL near VSS while VPP is absent and the macro is awake.

Timing
------

The sequencer times every mode from its clock. At 50 MHz a program of the word 10100000 and the verify read that
follows it look as follows (not to scale)::

    clk      _|-|_|-|_|-|_ ...  _|-|_ ...     _|-|_ ...   _|-|_ ...     _|-|_|-|_|-|_|-|_|-|_|-|_
    prog     __|---|__________________________________________________________________________
    busy     ______|----------------------------------------------------------------------|____
    pd       ------|____________________________________________________|---------------------
    ready    __________________|-----------------------------------------|____________________
    col_en7  __________________________|-----------|______________________________________________
    col_en5  ______________________________________________|-----------|__________________________
    VPP-VL   0 V   /--- 4.5 V ----------------------------------------------\ floats to 0 V
    margin   ===========================================================X= 01 blown margin =====
    rden     _______________________________________________________________|-----------|____
    strobe   ___________________________________________________________________|-|________
    rdata    ============================================================================X= word
                   |<-- 6 us wake -->|<- 10 us ->|<1 us>|<- 10 us ->|<1 us>|40 ns|20 ns|60 ns|

.. list-table:: Read timing
   :header-rows: 1
   :widths: 50 15 15 20

   * - Parameter
     - Minimum
     - Sequencer
     - Unit
   * - margin stable before rden rises (t_MS)
     - 20
     - 20
     - ns
   * - rden to strobe (t_RS)
     - 9.10
     - 20
     - ns
   * - strobe to q valid (read time)
     -
     - 40 maximum
     - ns
   * - strobe to capture of q
     -
     - 60
     - ns

t_RS is the time from rden until both latch inputs of every column stay 20 mV or more apart, the worst of 30
fixed-seed mismatch samples at ss_hot and ss_cold (read_settle row). The sequencer keeps its rden-to-strobe gap
at 1.5 t_RS or more and refuses to elaborate otherwise. The read benches set the margin pins 20 ns before rden,
and no shorter setup was run.

.. list-table:: Sequencer timing at 50 MHz
   :header-rows: 1
   :widths: 40 20 20 20

   * - Step
     - Parameter
     - Time
     - Cycles
   * - Wake wait, pd low to the first pulse, at least
     - WAKE_NS
     - 6 us
     - 300
   * - Wake wait without ready, at most
     - WAKE_TIMEOUT_NS
     - 20 us
     - 1000
   * - Program pulse for each 1 bit, bit 7 first
     - PULSE_NS
     - 10 us
     - 500
   * - Gap after each pulse
     - GAP_NS
     - 1 us
     - 50
   * - margin set to rden
     - MARGIN_SETUP_NS
     - 20 ns
     - 1
   * - rden to strobe
     - RDEN_TO_STROBE_NS
     - 20 ns
     - 1
   * - strobe to capture of q
     - CAPTURE_NS
     - 60 ns
     - 3

Each time is turned into whole cycles of CLK_HZ, rounded up, so a slower clock keeps every step at least as long.
A read starts with pd high for one cycle, and the margin is set on the next edge and held for MARGIN_SETUP_NS
before rden rises. The capture comes 60 ns
after strobe, 20 ns more than the specification's read time of 40 ns, so that a read path at the limit still meets
the capture flop's setup.

Sequencer
---------

snapfuse_seq (rtl/snapfuse_seq.sv) is synthesised with the SoC on sky130_fd_sc_hd and sits in the VDD domain. It
takes one request at a time. After reset it reads the row once, so that rdata holds the fuse word as soon as busy
falls.

A program wakes the macro and waits at least WAKE_NS and until ready is high. It then pulses every 1 bit of wdata
from bit 7 down and ends with a verify read in the blown margin, which sets a bit of failed for every requested bit
that does not read 1 there. Without ready by WAKE_TIMEOUT_NS nothing is pulsed, supply_error is set and the verify
read reports every requested bit. If ready falls during a pulse, that pulse ends at once, the remaining bits are
dropped and supply_error is set.

A check reads the word three times, in the normal mode, the blown margin and the intact margin. rdata takes the
normal read, and marginal flags every bit whose margin reads differ from it. Such a bit is near the trip and
should be reprogrammed or treated as unreliable.

A request that arrives while busy is high, or together with another request, is dropped and flagged on refused
for one cycle. prog wins over read, and read over check. A reset in any state returns every macro-side output to
its idle level at once.

.. list-table:: Parameters
   :header-rows: 1
   :widths: 24 15 61

   * - Parameter
     - Default
     - Meaning
   * - CLK_HZ
     - 50000000
     - clock frequency, from which every step's cycle count is derived
   * - WAKE_NS
     - 6000
     - least wait from pd low to the first pulse
   * - WAKE_TIMEOUT_NS
     - 20000
     - longest wait for ready; must exceed WAKE_NS
   * - PULSE_NS
     - 10000
     - program pulse for each bit
   * - GAP_NS
     - 1000
     - gap after each pulse
   * - MARGIN_SETUP_NS
     - 20
     - margin stable before rden, after the cycle in which it is set
   * - T_RS_NS
     - 10
     - the macro's t_RS, rounded up
   * - RDEN_TO_STROBE_NS
     - 20
     - rden to strobe; at least 1.5 T_RS_NS
   * - CAPTURE_NS
     - 60
     - strobe to the capture of q into rdata

.. list-table:: Ports
   :header-rows: 1
   :widths: 14 10 8 68

   * - Port
     - Direction
     - Width
     - Function
   * - clk
     - input
     - 1
     - clock, up to 50 MHz
   * - rst_n
     - input
     - 1
     - asynchronous reset, active low; a read of the row follows its release
   * - prog
     - input
     - 1
     - program request, sampled on a rising clock edge while idle; wdata is taken with it
   * - read
     - input
     - 1
     - read request, sampled like prog
   * - check
     - input
     - 1
     - margin check request, sampled like prog
   * - wdata
     - input
     - 8
     - bits to program; a 1 blows that fuse
   * - busy
     - output
     - 1
     - high from the cycle after a request until its last capture
   * - rdata
     - output
     - 8
     - word of the last normal or verify read (after reset, on request, on a check, or after a program)
   * - failed
     - output
     - 8
     - bits requested by the last program that its verify read did not find blown with margin; cleared by the
       next program
   * - marginal
     - output
     - 8
     - bits whose margin reads differed from the normal read in the last check
   * - supply_error
     - output
     - 1
     - the last program saw no ready by its timeout, or lost ready during a pulse; cleared by the next program
   * - refused
     - output
     - 1
     - high for one cycle after a request was dropped (while busy, on the first clock edge after reset, or beside
       another request)
   * - pd, col_en[7:0], margin[1:0], rden, strobe
     - output
     - 1, 8, 2, 1, 1
     - to the macro pins of the same names
   * - ready, q
     - input
     - 1, 8
     - from the macro's pins of the same names

Every register of the sequencer is internal. It has no bus interface, so its ports are its programming model.

Electrical characteristics
--------------------------

The table is generated from the values of one whole sign-off run, which its first line names. That run is of the
previous release, before the read modes and the supply interlocks. The rows added since are given with their runs
in the sections below and in the README. Every circuit row
comes from the transistor-level benches with bias_gen and rail_reg as their extracted layouts (capacitance only)
and every other block as its schematic with estimated wire loads. Minimum and maximum are taken over the five
corners, each row's own conditions (VPP, VDD or temperature) and, where the row has them, 30 fixed-seed mismatch
samples at tt (and at ss_hot and ss_cold for the read rows).

.. include:: electrical.rst

Read trip resistance
^^^^^^^^^^^^^^^^^^^^

A column reads 1 when its fuse is above the trip resistance, the value at which the sense node equals the
reference node of the read column. The read_trip bench finds it in each read mode from a DC sweep of the fuse with
rden high and the strobe low, on one read column with its switch off and the footer on. The figures below come
from ``signoff sim signoff/snapfuse.toml read_trip --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --samples 30 -j 2`` on
revision dcf2144, on the schematics of read_col, fuse_switch and footer. Each cell gives the nominal trip in ohms
and, in parentheses, the lowest and highest of 30 fixed-seed mismatch samples.

.. list-table::
   :header-rows: 1

   * - Corner
     - Normal
     - Blown margin
     - Intact margin
   * - tt
     - 2772 (2679 to 2863)
     - 3465 (3349 to 3576)
     - 1732 (1679 to 1798)
   * - ss_hot
     - 3287 (3171 to 3410)
     - 4109 (3965 to 4256)
     - 2054 (1986 to 2145)
   * - ss_cold
     - 3072 (2942 to 3225)
     - 3840 (3679 to 4026)
     - 1920 (1844 to 2028)
   * - ff_hot
     - 2476 (2405 to 2533)
     - 3095 (3007 to 3164)
     - 1547 (1507 to 1590)
   * - ff_cold
     - 2316 (2242 to 2380)
     - 2895 (2804 to 2974)
     - 1447 (1405 to 1493)

The ratios of the margin trips to the normal trip are 1.245 to 1.255 and 0.622 to 0.631 over every corner and
sample, because the three taps share one string. The normal trip lies between 2242 and 3410 ohm, inside the 300 ohm
of the highest intact fuse and the 5 kohm of the lowest blown one. The blown margin trip is at most 4109 ohm
nominal and 4256 ohm with mismatch (ss_hot), so a fuse that blows to 5 kohm passes the verify read. The intact
margin trip is at least 1405 ohm, well above an intact fuse.

The trip is a static balance point. The latch adds its own offset at the strobe, which the read_mismatch row covers
by reading 300 ohm and 5 kohm fuses in all three modes in 30 samples at tt, ss_hot and ss_cold. The read_margin
bench also prints the latch input at the strobe toward each side, at least 20 mV at every corner and sample
(read_margin_intact and read_margin_blown rows).

Behaviour outside normal operation
----------------------------------

q after power-up
   The output latches of the read columns hold no defined value from power-up until the first strobe. q is
   unknown until then, and the model gives x. The sequencer reads the row once after reset, so rdata is valid
   once busy first falls.

Blown fuse of very high resistance read with VPP at 0 V
   With VPP absent, the read current lifts a blown fuse's FZ node until clamps in the read column limit the sense
   node. With 1 Mohm fuses at VPP 0 V the read bench reads every bit right at every corner and both VDD limits. FZ
   rises to at most 0.549 V (ss_cold, VDD 1.98 V), below the 0.5 to 0.7 V at which the switch drain's junction to
   its n-well starts to conduct, and the switches' wells take at most 4.75 uA from the fuse nodes (ff_hot, VDD 1.98 V).
   These figures come from the read bench (fz_open_max, i_well_open_ua, open_errors) in the sign-off runs of
   revisions b81327e and 6f56de2, which gave the same values.

VDD absent
   Every enable is active high in the VDD domain, so with VDD at 0 V every VPP path is cut, the footer is open and
   no fuse conducts. VPP - VL stays at or below 5.0 V while VPP ramps in this state (unpowered_drive row).

VDD lost and restored while awake
   With pd low, VDD may fall to 0 V and return, with edges of 1 us or 10 us, idle or in the middle of a pulse. en
   falls with VDD, so the switch turns off, the footer opens about 0.2 us later and the rail floats up to VPP.
   When VDD returns, power_on holds en low until VDD has passed its release level and for 0.9 to 2.0 us more, and
   the macro then wakes as from a long sleep. The
   brownout bench judges the drive, the rail and the MIM stress through these cases (brownout_drive_peak,
   brownout_rail_floor, mim_stress_brownout rows). A fuse whose pulse was cut may be partly blown, and a verify
   read in the blown margin reports it.

col_en high before ready
   A col_en that is high during a wake, after a pd release or a VDD return, has no effect until ready rises, and
   its pulse then starts with the drive settled. The wake, brownout, ramp and pulse benches print the lowest drive
   while any switch carries more than 100 uA (the conducting-drive rows, at least 4.0 V).

Shared ground ahead of VSS and PGND
   The drive bench reruns the programming state with 0.5 ohm of ground shared by VSS and PGND ahead of their own
   1 ohm, with VREFN returned to the board ground, and prints the shift of the drive (shared_ground_shift_mv).
   The drive rows hold that case too.

VPP lost while awake
   The VL clamp holds VL near VSS, at -0.3 V or above, when VPP falls while the macro is awake (ramp_rail_floor row).

1.8 V device stress at VDD 1.98 V
   At the highest core supply, nodes that a gate edge drives overshoot their rail by tens of mV, so the 1.8 V
   devices of the macro see up to about 2.06 V on edges. This exceeds the
   specification's 1.98 V and is listed as unmet.

Plots
-----

The plots are made by ``make datasheet-plots`` from the runs that the plot list names. Drive against VPP at each
corner, idle and with one column programming:

.. image:: drive_vpp.png

Lowest and highest drive of the 30 fixed-seed mismatch samples at tt:

.. image:: drive_mismatch.png

Wake from a long sleep at tt:

.. image:: wake.png

One program pulse at tt, with the switch VGS, the fuse current and the fuse resistance:

.. image:: program_pulse.png

A read of the pattern 10110010 at tt, strobe to q:

.. image:: read.png

Layout
------

bias_gen and rail_reg are drawn by short Magic Tcl scripts and pass DRC and LVS in their own sign-off
configurations. The sequencer goes through the stock OpenROAD flow on sky130_fd_sc_hd with slow and fast corners
and a 5 % derate.

.. image:: bias_gen_layout.png

.. image:: rail_reg_layout.png

.. image:: seq_layout.png

Models
------

model/snapfuse_model.sv is a real-number SystemVerilog model of the macro with its pins. It follows the equations
above: the bias drop (VREF - VREFN) x RA / R1 with its fitted dependence on VPP and temperature, the rail ratio, the
wake delay and time constant, the switch current against VPP and drive through the footer, the fuse law of the
testbench model, ready with its set and clear levels (one quadratic in VPP for both) and its two filter times, and
a read that resolves after its delay against the trip resistance of the selected mode. col_en has no effect in the
model while ready is low. Its parameters are generated by the model bench from block runs at one corner
(model/snapfuse_params.svh is the tt fit). At each corner the bench compares the model's drive with the whole
macro's transistor-level drive over VPP 5.5 to 9.0 V (model_agreement row).

The model bench's fits of ready, from block runs of bias_gen and ready_det at each corner, are in the table. They
come from ``signoff sim signoff/snapfuse.toml model --corner CORNER`` on revision 9107854 at each corner, where the
levels at 5.5 and 9.0 V follow from the fitted quadratic. In the same runs the model's drive was within 0.50 mV of
the whole macro's at every corner (model_agreement), and stayed between 4.4992 and 4.5143 V.

.. list-table:: ready, fitted from block runs
   :header-rows: 1

   * - Corner
     - Set level, VPP 5.5 / 9.0 V
     - Clear level, VPP 5.5 / 9.0 V
     - Set filter
     - Clear filter
   * - tt
     - 4.235 / 4.325 V
     - 4.040 / 4.127 V
     - 1.78 us
     - 1.07 us
   * - ss_hot
     - 4.235 / 4.326 V
     - 4.039 / 4.126 V
     - 2.57 us
     - 1.54 us
   * - ss_cold
     - 4.232 / 4.325 V
     - 4.036 / 4.124 V
     - 2.02 us
     - 1.23 us
   * - ff_hot
     - 4.239 / 4.328 V
     - 4.045 / 4.130 V
     - 1.52 us
     - 0.92 us
   * - ff_cold
     - 4.234 / 4.326 V
     - 4.041 / 4.128 V
     - 1.25 us
     - 0.76 us

In the wake bench ready rose 2.98 to 5.81 us after pd fell, with the drive at 4.474 to 4.502 V at that moment
(t_ready_us and vdrv_at_ready, wake bench in the CI run of 019f8f9, every corner at VPP 5.5 and 9.0 V), so the
sequencer's WAKE_NS of 6 us is the wait in practice and ready a check on it.

With the tt fit the model raises ready up to 0.37 us later than the whole macro at a wake (design notes, model of
the margin read and ready), so a sequencer checked against the model waits at least as long as the macro needs.
With its committed tt fit, ``make model-grid`` sweeps the model over VPP 5.5 to 9.0 V in 0.05 V steps and -40 to
125 C in 5 C steps, idle and programming, and records the result in doc/model_grid.rst. Between -40, 27 and 125 C
the model follows its fitted polynomial, with no circuit run behind it.
