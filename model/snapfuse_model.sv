`timescale 1ns / 1ps

module snapfuse_model (
    input  real        VPP,
    input  real        VDD,
    input  real        VREF,
    input  real        VREFN,
    input  logic       pd,
    input  logic       rden,
    input  logic       strobe,
    input  logic [1:0] margin,
    input  logic [7:0] col_en,
    output logic [7:0] q,
    output logic       ready,
    output real        VL,
    output real        FB,
    output real        FZ [0:7],
    output real        IFUSE [0:7],
    input  real        FUSE_OHM [0:7]
);

    `include "snapfuse_params.svh"

    // resistor units of the design
    localparam real RA_UNITS = 15.0;
    localparam real R1_UNITS = 8.0;
    localparam real R4_UNITS = 15.0;
    localparam real R5_UNITS = 15.0;

    localparam real VDD_MIN = 1.2;

    // centre of the fitted polynomials
    localparam real V_CENTRE = 7.0;
    localparam real T_CENTRE = 27.0;

    // VPP range of the ready fit
    localparam real VPP_LOW = 5.5;
    localparam real VPP_HIGH = 9.0;

    parameter real UPDATE_NS = 5.0;

    // bias_gen: VPP - VA
    function automatic real bias_drop(input real vpp, input real vref, input real temp);
        real dv, dt;
        dv = vpp - V_CENTRE;
        dt = (temp - T_CENTRE) / 100.0;
        return vref * RA_UNITS / R1_UNITS
            * (1.0 + BIAS_E0 + BIAS_EV * dv + BIAS_EV2 * dv * dv + BIAS_ET * dt + BIAS_ET2 * dt * dt
               + BIAS_EVT * dv * dt);
    endfunction

    // rail_reg: VPP - VL from VPP - VA, less the drop of its load current
    function automatic real rail_drive(input real vpp, input real drop, input real temp, input real load);
        real dv, dt;
        dv = vpp - V_CENTRE;
        dt = (temp - T_CENTRE) / 100.0;
        return drop * (R4_UNITS + R5_UNITS) / R4_UNITS
            * (1.0 + RAIL_E0 + RAIL_EV * dv + RAIL_EV2 * dv * dv + RAIL_ET * dt + RAIL_EVT * dv * dt)
            - RAIL_ROUT * load;
    endfunction

    // fuse_switch: pfet_g5v0d10v5 drain current at source-gate drive and source-drain voltage
    function automatic real switch_current(input real drive, input real vsd);
        real vov, k, i;
        vov = drive - SW_VT;
        if (vov <= 0.0 || vsd <= 0.0)
            return 0.0;
        k = SW_K / (1.0 + SW_THETA * vov);
        if (vsd < vov)
            i = k * (vov * vsd - 0.5 * vsd * vsd);
        else
            i = 0.5 * k * vov * vov;
        return i * (1.0 + SW_LAMBDA * vsd);
    endfunction

    // switch current into the fuse and the footer, by bisection on the loop
    function automatic real fuse_current(input real vpp, input real drive, input real ohm);
        real low, high, mid;
        low = 0.0;
        high = vpp / (ohm + FOOTER_OHM);
        if (high <= 0.0)
            return 0.0;
        for (int n = 0; n < 48; n++) begin
            mid = 0.5 * (low + high);
            if (switch_current(drive, vpp - mid * (ohm + FOOTER_OHM)) > mid)
                low = mid;
            else
                high = mid;
        end
        return 0.5 * (low + high);
    endfunction

    // ready's levels at a VPP, both from one string; outside the fitted VPP range they keep their values at its
    // ends, since a quadratic carried down to a collapsing VPP would raise them without bound
    function automatic real ready_level(input real level, input real vpp);
        real dv;
        dv = (vpp < VPP_LOW ? VPP_LOW : vpp > VPP_HIGH ? VPP_HIGH : vpp) - V_CENTRE;
        return level * (1.0 + READY_EV * dv + READY_EV2 * dv * dv);
    endfunction

    // trip of the read for a margin setting, unknown for an unknown setting
    function automatic real trip_of(input logic [1:0] mode);
        case (mode)
            2'b01:        return TRIP_BLOWN_OHM;
            2'b10:        return TRIP_INTACT_OHM;
            2'b00, 2'b11: return TRIP_OHM;
            default:      return -1.0;
        endcase
    endfunction

    // analog state
    logic awake;
    real  high_since;
    real  low_since;
    real  drive;
    real  target;
    real  woken_ns;
    real  load;
    real  current [0:7];
    real  total;
    int   active;

    assign awake = (pd === 1'b0) && (VDD >= VDD_MIN);

    initial begin
        drive = 0.0;
        woken_ns = -1.0;
        high_since = -1.0;
        low_since = -1.0;
        ready = 1'b0;
        VL = 0.0;
        FB = 0.0;
        for (int i = 0; i < 8; i++) begin
            FZ[i] = 0.0;
            IFUSE[i] = 0.0;
            current[i] = 0.0;
        end
        forever begin
            step();
            #(UPDATE_NS);
        end
    end

    task automatic step();
        real vsd, alpha;

        // asleep, every VPP path is cut and VL floats to VPP
        if (!awake) begin
            woken_ns = -1.0;
            high_since = -1.0;
            low_since = -1.0;
            ready = 1'b0;
            drive = 0.0;
            for (int i = 0; i < 8; i++)
                current[i] = 0.0;
        end else begin
            if (woken_ns < 0.0)
                woken_ns = $realtime;

            active = 0;
            for (int i = 0; i < 8; i++)
                if (col_en[i] === 1'b1 && ready)
                    active++;
            load = active * COLUMN_LOAD;

            // R1 returns to VREFN, so no ground current of the macro moves the drive
            target = rail_drive(VPP, bias_drop(VPP, VREF - VREFN, TEMP_C), TEMP_C, load);
            if (target > VPP)
                target = VPP;

            // wake: VL stays at VPP for the delay, then settles with one time constant
            if ($realtime - woken_ns < WAKE_DELAY_NS)
                drive = 0.0;
            else begin
                alpha = 1.0 - $exp(-UPDATE_NS / WAKE_TAU_NS);
                drive = drive + alpha * (target - drive);
            end

            // ready sets on a drive held above its set level for the set filter time, and clears on a drive
            // held below its clear level for the clear filter time
            if (!ready) begin
                low_since = -1.0;
                if (drive > ready_level(READY_SET_V, VPP)) begin
                    if (high_since < 0.0)
                        high_since = $realtime;
                    if ($realtime - high_since >= READY_SET_FILTER_NS)
                        ready = 1'b1;
                end else
                    high_since = -1.0;
            end else begin
                high_since = -1.0;
                if (drive < ready_level(READY_CLEAR_V, VPP)) begin
                    if (low_since < 0.0)
                        low_since = $realtime;
                    if ($realtime - low_since >= READY_CLEAR_FILTER_NS)
                        ready = 1'b0;
                end else
                    low_since = -1.0;
            end

            // every column's level shifter is gated by ready
            for (int i = 0; i < 8; i++)
                if (col_en[i] === 1'b1 && ready && drive > 0.0)
                    current[i] = fuse_current(VPP, drive, FUSE_OHM[i]);
                else
                    current[i] = 0.0;

            // the fuses share the footer, so each sees the others' drop across it
            for (int pass = 0; pass < 4 && active > 1; pass++) begin
                total = 0.0;
                for (int i = 0; i < 8; i++)
                    total += current[i];
                for (int i = 0; i < 8; i++)
                    if (current[i] > 0.0)
                        current[i] = fuse_current(VPP - (total - current[i]) * FOOTER_OHM, drive,
                                                  FUSE_OHM[i]);
            end
        end

        total = 0.0;
        for (int i = 0; i < 8; i++)
            total += current[i];
        VL = VPP - drive;
        if (VL < 0.0)
            VL = 0.0;
        FB = total * FOOTER_OHM;
        for (int i = 0; i < 8; i++) begin
            IFUSE[i] = current[i];
            FZ[i] = FB + current[i] * FUSE_OHM[i];
        end
    endtask

    // read: q is unknown from the strobe until the latch has resolved, and a strobe without rden,
    // without VDD or with an unknown margin setting leaves it unknown
    int reads = 0;

    initial q = 'x;

    task automatic resolve(input int ticket, input logic [7:0] value);
        #(READ_DELAY_NS);
        if (ticket == reads)
            q <= value;
    endtask

    always @(posedge strobe) begin
        logic [7:0] value;
        reads++;
        q <= 'x;
        value = 'x;
        if (rden === 1'b1 && VDD >= VDD_MIN && trip_of(margin) > 0.0)
            for (int i = 0; i < 8; i++)
                value[i] = (FUSE_OHM[i] > trip_of(margin));
        fork
            resolve(reads, value);
        join_none
    end

endmodule
