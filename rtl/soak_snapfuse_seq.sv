`timescale 1ns / 1ps

module soak_chip #(
    parameter int INDEX = 0
) (
    input logic clk,
    input int   seed,
    input int   requests
);

    logic       rst_n = 1'b1;
    logic       prog = 1'b0;
    logic       read = 1'b0;
    logic       check_word = 1'b0;
    logic [7:0] wdata = '0;
    logic       busy, refused, supply_error, pd, rden, strobe, ready;
    logic [1:0] margin;
    logic [7:0] rdata, failed, marginal, col_en;
    real        vpp = 7.0;
    real        ohm [0:7];

    // a stuck fuse never blows: it is held at the fuse model's intact 300 ohm, or at a weak intact
    // resistance between the intact margin's trip and the normal trip
    logic [7:0] stuck = '0;
    logic [7:0] weak_intact = '0;
    real        intact [0:7];

    snapfuse_harness harness (
        .clk, .rst_n, .prog, .read, .check(check_word), .wdata, .busy, .rdata, .failed, .marginal,
        .supply_error, .refused, .pd, .col_en, .margin, .rden, .strobe, .ready, .q(), .vpp,
        .forced(stuck), .forced_ohm(intact), .ohm
    );

    // random draws from the chip's own stream
    int stream;

    function automatic bit chance(input int odds);
        return $dist_uniform(stream, 1, odds) == 1;
    endfunction

    function automatic int pick(input int low, input int high);
        return $dist_uniform(stream, low, high);
    endfunction

    // tallies
    int checks = 0;
    int failures = 0;
    int unknown_outputs = 0;
    int taken = 0;
    int programs = 0;
    int refusals = 0;
    int resets = 0;
    int blown = 0;
    int flagged = 0;
    int low_programs = 0;
    int margin_checks = 0;
    int marginal_bits = 0;
    bit done = 1'b0;
    bit reset_seen = 1'b0;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            if (failures <= 20)
                $display("FAIL chip %0d %t: %s", INDEX, $time, what);
        end
    endtask

    // reference schedule: one entry for the state after each clock edge
    typedef enum logic [2:0] {
        NONE,
        PLAIN,
        VERIFY,
        CHECK_NORMAL,
        CHECK_BLOWN,
        CHECK_INTACT
    } capture_t;

    typedef struct packed {
        capture_t   capture;
        logic       supply_error;
        logic [1:0] margin;
        logic       pd;
        logic       busy;
        logic       rden;
        logic       strobe;
        logic [7:0] col_en;
    } entry_t;

    // margin and supply_error hold from one planned step to the next
    logic [1:0] planned_margin = 2'b00;
    logic       planned_error = 1'b0;

    function automatic entry_t entry(input logic p, b, r, s, input logic [7:0] c,
                                     input capture_t capture = NONE);
        return '{capture, planned_error, planned_margin, p, b, r, s, c};
    endfunction

    // Icarus has no queues of structs
    logic [$bits(entry_t)-1:0] schedule [$];

    localparam int WAKE = 300;
    localparam int TIMEOUT = 1000;
    localparam int PULSE = 500;
    localparam int GAP = 50;
    localparam int SETUP = 1;
    localparam int CAPTURE = 3;

    // rden to strobe in cycles, as the sequencer's parameter sets it
    int STROBE;
    initial STROBE = int'(harness.dut.STROBE_CYCLES);

    // one read; busy stays high after it when another read follows, and that read's first setup
    // cycle is the capture of this one
    task automatic plan_read(input capture_t kind, input logic [1:0] mode, input logic more = 1'b0,
                             input logic chained = 1'b0);
        if (!chained)
            schedule.push_back(entry(1'b1, 1'b1, 1'b0, 1'b0, 8'h00));
        planned_margin = mode;
        repeat (SETUP) schedule.push_back(entry(1'b1, 1'b1, 1'b0, 1'b0, 8'h00));
        repeat (STROBE) schedule.push_back(entry(1'b1, 1'b1, 1'b1, 1'b0, 8'h00));
        schedule.push_back(entry(1'b1, 1'b1, 1'b1, 1'b1, 8'h00));
        repeat (CAPTURE - 1) schedule.push_back(entry(1'b1, 1'b1, 1'b1, 1'b0, 8'h00));
        schedule.push_back(entry(1'b1, more, 1'b0, 1'b0, 8'h00, kind));
    endtask

    task automatic plan_check();
        plan_read(CHECK_NORMAL, 2'b00, 1'b1);
        plan_read(CHECK_BLOWN, 2'b01, 1'b1, 1'b1);
        plan_read(CHECK_INTACT, 2'b10, 1'b0, 1'b1);
    endtask

    // without ready by the timeout nothing is pulsed
    task automatic plan_program(input logic [7:0] word, input logic with_ready);
        planned_error = 1'b0;
        if (!with_ready) begin
            repeat (TIMEOUT) schedule.push_back(entry(1'b0, 1'b1, 1'b0, 1'b0, 8'h00));
            planned_error = 1'b1;
            plan_read(VERIFY, 2'b01);
            return;
        end
        repeat (WAKE) schedule.push_back(entry(1'b0, 1'b1, 1'b0, 1'b0, 8'h00));
        for (int b = 7; b >= 0; b--) begin
            if (word[b]) begin
                repeat (PULSE) schedule.push_back(entry(1'b0, 1'b1, 1'b0, 1'b0, 8'(1 << b)));
                repeat (GAP) schedule.push_back(entry(1'b0, 1'b1, 1'b0, 1'b0, 8'h00));
            end
        end
        plan_read(VERIFY, 2'b01);
    endtask

    // expected outputs and what the fuses must do
    entry_t     expected = entry(1'b1, 1'b0, 1'b0, 1'b0, 8'h00);
    logic [7:0] expected_rdata = '0;
    logic [7:0] expected_failed = '0;
    logic [7:0] expected_marginal = '0;
    logic [7:0] check_blown = '0;
    logic       expected_refused = 1'b0;
    logic [7:0] requested = '0;
    logic [7:0] strobed = '0;
    logic [7:0] pulsed = '0;
    logic [7:0] blown_before = '0;
    logic       vpp_good = 1'b1;
    bit         boot = 1'b1;

    // only the intact margin may read a weak intact fuse as blown
    always @(posedge strobe) begin
        strobed = harness.fuse_word(margin);
        if (margin != 2'b10)
            check((strobed & ~pulsed) == 0, $sformatf("fuses %b read blown with no pulse", strobed & ~pulsed));
    end

    always @(negedge rst_n) begin
        schedule.delete();
        boot = 1'b1;
        planned_margin = 2'b00;
        planned_error = 1'b0;
        expected = entry(1'b1, 1'b0, 1'b0, 1'b0, 8'h00);
        expected_rdata = '0;
        expected_failed = '0;
        expected_marginal = '0;
        expected_refused = 1'b0;
        #1;
        compare("reset");
    end

    task automatic compare(input string when);
        logic [39:0] outputs;
        outputs = {busy, rdata, failed, marginal, supply_error, refused, pd, col_en, margin, rden, strobe};
        if (reset_seen && $isunknown(outputs)) begin
            unknown_outputs++;
            if (unknown_outputs <= 20)
                $display("UNKNOWN chip %0d %t: outputs %b", INDEX, $time, outputs);
        end
        check({pd, busy, rden, strobe, col_en} === {expected.pd, expected.busy, expected.rden,
                                                    expected.strobe, expected.col_en},
              $sformatf("%s: pd busy rden strobe col_en %b %b %b %b %b, expected %b %b %b %b %b", when,
                        pd, busy, rden, strobe, col_en, expected.pd, expected.busy, expected.rden,
                        expected.strobe, expected.col_en));
        check(rdata === expected_rdata, $sformatf("%s: rdata %b, expected %b", when, rdata, expected_rdata));
        check(failed === expected_failed,
              $sformatf("%s: failed %b, expected %b", when, failed, expected_failed));
        check(refused === expected_refused, $sformatf("%s: refused %b, expected %b", when, refused,
                                                      expected_refused));
        check(marginal === expected_marginal,
              $sformatf("%s: marginal %b, expected %b", when, marginal, expected_marginal));
        check(margin === expected.margin, $sformatf("%s: margin %b, expected %b", when, margin, expected.margin));
        check(supply_error === expected.supply_error,
              $sformatf("%s: supply_error %b, expected %b", when, supply_error, expected.supply_error));
    endtask

    // the reference follows the same edges as the sequencer
    always @(posedge clk) begin
        if (rst_n) begin
            entry_t     previous;
            logic [7:0] ended;
            previous = expected;
            if (schedule.size() != 0 || boot) begin
                expected_refused = prog | read | check_word;
                if (schedule.size() == 0) begin
                    boot = 1'b0;
                    plan_read(PLAIN, 2'b00);
                end
            end else begin
                expected_refused = 32'(prog) + 32'(read) + 32'(check_word) > 1;
                if (prog) begin
                    requested = wdata;
                    expected_failed = '0;
                    plan_program(wdata, vpp_good);
                end else if (read) begin
                    plan_read(PLAIN, 2'b00);
                end else if (check_word) begin
                    plan_check();
                    margin_checks++;
                end
            end
            if (schedule.size() != 0)
                expected = entry_t'(schedule.pop_front());
            else
                expected = entry(1'b1, 1'b0, 1'b0, 1'b0, 8'h00);
            case (expected.capture)
                PLAIN, CHECK_NORMAL: expected_rdata = strobed;
                VERIFY: begin
                    expected_rdata = strobed;
                    expected_failed = requested & ~strobed;
                    flagged += $countones(expected_failed);
                end
                CHECK_BLOWN: check_blown = strobed;
                CHECK_INTACT: begin
                    expected_marginal = (check_blown ^ expected_rdata) | (strobed ^ expected_rdata);
                    marginal_bits += $countones(expected_marginal);
                end
                default: ;
            endcase

            // a pulse that ran its full length
            ended = previous.col_en;
            if (ended != 0 && expected.col_en == 0) begin
                for (int b = 0; b < 8; b++) begin
                    if (ended[b]) begin
                        if (vpp_good && !stuck[b])
                            check(ohm[b] > harness.macro.TRIP_OHM, $sformatf("bit %0d not blown by a full pulse", b));
                        else if (!blown_before[b])
                            check(ohm[b] < harness.macro.TRIP_OHM, $sformatf("bit %0d blown without VPP", b));
                        if (!blown_before[b] && ohm[b] > harness.macro.TRIP_OHM)
                            blown++;
                    end
                end
            end
            #1;
            compare("edge");
            if (col_en != 0) pulsed |= col_en;
            if (expected.col_en == 0) blown_before = harness.fuse_word();
        end
    end

    task automatic request(input bit do_prog, input bit do_read, input int cycles);
        prog       = do_prog;
        read       = do_read;
        check_word = !do_prog && !do_read;
        wdata      = 8'($random(stream));
        repeat (cycles) @(negedge clk);
        prog       = 1'b0;
        read       = 1'b0;
        check_word = 1'b0;
        wdata      = 8'($random(stream));
    endtask

    // random stimulus, decided on falling edges
    initial begin
        logic [7:0] word;

        // the seed comes from a plusarg read at time zero
        #1;
        stream = seed * 1009 + INDEX;
        for (int i = 0; i < 8; i++) begin
            stuck[i] = chance(10);
            weak_intact[i] = stuck[i] && chance(2);
            intact[i] = weak_intact[i] ? 0.5 * (harness.macro.TRIP_INTACT_OHM + harness.macro.TRIP_OHM) : 300.0;
        end

        #4 rst_n = 1'b0;
        reset_seen = 1'b1;
        resets++;
        @(negedge clk);
        rst_n = 1'b1;

        while (taken < requests) begin
            @(negedge clk);
            if (chance(20000)) begin
                #(pick(1, 9));
                rst_n = 1'b0;
                resets++;
                repeat (pick(1, 3)) @(negedge clk);
                rst_n = 1'b1;
            end else if (!busy && !boot && schedule.size() == 0 && chance(8)) begin
                if (chance(7)) begin
                    vpp = 0.5;
                    low_programs++;
                end else begin
                    vpp = 5.5 + 3.5 * pick(0, 1000) / 1000.0;
                end
                vpp_good = vpp >= 5.5;
                check_word = 1'b0;
                case (pick(1, 12))
                    11, 12: begin
                        prog = 1'b0;
                        read = chance(4);
                        check_word = 1'b1;
                        wdata = 8'($random(stream));
                    end
                    1, 2, 3, 4: begin
                        word = 8'($random(stream)) & 8'($random(stream));
                        prog = 1'b1;
                        read = 1'b0;
                        wdata = word;
                        programs++;
                    end
                    5: begin
                        word = 8'($random(stream)) & 8'($random(stream));
                        prog = 1'b1;
                        read = 1'b1;
                        wdata = word;
                        programs++;
                    end
                    default: begin
                        prog = 1'b0;
                        read = 1'b1;
                        wdata = 8'($random(stream));
                    end
                endcase
                taken++;
                // a request held longer than one cycle is refused after the first
                repeat (chance(5) ? pick(2, 3) : 1) @(negedge clk);
                prog = 1'b0;
                read = 1'b0;
                check_word = 1'b0;
            end else if (busy && chance(400)) begin
                request(chance(2), chance(2), 1);
            end
        end

        while (schedule.size() != 0 || boot || !rst_n) @(posedge clk);
        repeat (5) @(posedge clk);
        done = 1'b1;
    end

    always @(posedge clk) if (refused === 1'b1) refusals++;

endmodule

module soak_snapfuse_seq;

    localparam int CHIPS = 4;

    logic clk = 1'b0;
    always #10 clk = ~clk;

    int    seed = 1;
    int    requests = 150;
    string record = "build/soak.rst";
    string revision = "unknown";
    string command = "unknown";

    initial begin
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("requests=%d", requests));
        void'($value$plusargs("record=%s", record));
        void'($value$plusargs("revision=%s", revision));
        void'($value$plusargs("command=%s", command));
    end

    bit [CHIPS-1:0] done;
    for (genvar c = 0; c < CHIPS; c++) begin : chip
        soak_chip #(.INDEX(c)) unit (.clk, .seed, .requests);
        assign done[c] = unit.done;
    end

    int checks, failures, unknown_outputs, taken, programs, refusals, resets, blown, flagged, low_programs;
    int margin_checks, marginal_bits;

    task automatic total();
        checks = 0;
        failures = 0;
        unknown_outputs = 0;
        taken = 0;
        programs = 0;
        refusals = 0;
        resets = 0;
        blown = 0;
        flagged = 0;
        low_programs = 0;
        margin_checks = 0;
        marginal_bits = 0;
        `define SOAK_ADD(c) \
            checks += chip[c].unit.checks; failures += chip[c].unit.failures; \
            unknown_outputs += chip[c].unit.unknown_outputs; taken += chip[c].unit.taken; \
            programs += chip[c].unit.programs; refusals += chip[c].unit.refusals; \
            resets += chip[c].unit.resets; blown += chip[c].unit.blown; flagged += chip[c].unit.flagged; \
            low_programs += chip[c].unit.low_programs; margin_checks += chip[c].unit.margin_checks; \
            marginal_bits += chip[c].unit.marginal_bits;
        `SOAK_ADD(0)
        `SOAK_ADD(1)
        `SOAK_ADD(2)
        `SOAK_ADD(3)
        `undef SOAK_ADD
    endtask

    task automatic write_record(input string verdict);
        int file;
        file = $fopen(record, "w");
        if (file == 0) begin
            $display("cannot write %s", record);
            $fatal(1, "soak record not written");
        end
        $fdisplay(file, ".. generated by make soak, from rtl/soak_snapfuse_seq.sv; a run rewrites this file");
        $fdisplay(file, "");
        $fdisplay(file, "Sequencer soak");
        $fdisplay(file, "==============");
        $fdisplay(file, "");
        $fdisplay(file, "The soak runs %0d copies of the sequencer RTL in Icarus, each around the real-number model of",
                  CHIPS);
        $fdisplay(file, "the macro and eight fuse models, so every figure below comes from the model. Each copy draws");
        $fdisplay(file, "its own requests, words, request timing, VPP (5.5 to 9.0 V, or 0.5 V for a lost pad, where");
        $fdisplay(file, "ready never rises), stuck fuses (some at a weak intact resistance) and resets from the seed.");
        $fdisplay(file, "Every clock edge the outputs are compared with a reference schedule, the read, failed and");
        $fdisplay(file, "marginal words with what the model read, and every full pulse with the fuse it should have");
        $fdisplay(file, "blown.");
        $fdisplay(file, "");
        $fdisplay(file, "Result: %s.", verdict);
        $fdisplay(file, "");
        $fdisplay(file, ".. list-table::");
        $fdisplay(file, "   :header-rows: 1");
        $fdisplay(file, "");
        $fdisplay(file, "   * - Item");
        $fdisplay(file, "     - Value");
        $fdisplay(file, "   * - Checks");
        $fdisplay(file, "     - %0d", checks);
        $fdisplay(file, "   * - Failed checks");
        $fdisplay(file, "     - %0d", failures);
        $fdisplay(file, "   * - Outputs unknown after reset");
        $fdisplay(file, "     - %0d", unknown_outputs);
        $fdisplay(file, "   * - Requests taken (programs among them)");
        $fdisplay(file, "     - %0d (%0d)", taken, programs);
        $fdisplay(file, "   * - Programs with VPP lost");
        $fdisplay(file, "     - %0d", low_programs);
        $fdisplay(file, "   * - Requests refused");
        $fdisplay(file, "     - %0d", refusals);
        $fdisplay(file, "   * - Resets");
        $fdisplay(file, "     - %0d", resets);
        $fdisplay(file, "   * - Fuses blown");
        $fdisplay(file, "     - %0d", blown);
        $fdisplay(file, "   * - Bits flagged by verify reads");
        $fdisplay(file, "     - %0d", flagged);
        $fdisplay(file, "   * - Margin checks (bits flagged)");
        $fdisplay(file, "     - %0d (%0d)", margin_checks, marginal_bits);
        $fdisplay(file, "   * - Simulated time");
        $fdisplay(file, "     - %0.3f ms", $realtime / 1e6);
        $fdisplay(file, "   * - Seed");
        $fdisplay(file, "     - %0d", seed);
        $fdisplay(file, "   * - Revision");
        $fdisplay(file, "     - %s", revision);
        $fdisplay(file, "   * - Command");
        $fdisplay(file, "     - ``%s``", command);
        $fclose(file);
    endtask

    initial begin
        #1;
        wait (&done);
        total();
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("seed = %0d", seed);
        if (checks == 0) begin
            write_record("failed, no check ran");
            $fatal(1, "soak ran no check");
        end
        write_record(failures == 0 && unknown_outputs == 0 ? "passed" : "failed");
        if (failures != 0 || unknown_outputs != 0)
            $fatal(1, "soak failed");
        $finish;
    end

    // runaway guard, twice the longest that the request count can take
    initial begin
        #1;
        #(requests * 200us);
        total();
        write_record("failed, the run did not finish");
        $fatal(1, "soak did not finish");
    end

endmodule
