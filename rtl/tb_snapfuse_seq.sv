`timescale 1ns / 1ps

module tb_snapfuse_seq;

    localparam int WAKE = 300;
    localparam int PULSE = 500;
    localparam int GAP = 50;
    localparam int STROBE = 1;
    localparam int CAPTURE = 3;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       prog = 1'b0;
    logic       read = 1'b0;
    logic [7:0] wdata = '0;
    logic       busy, refused, pd, rden, strobe;
    logic [7:0] rdata, failed, col_en, q;
    real        vpp = 7.0;
    real        ohm [0:7];
    logic [7:0] forced = '0;
    real        forced_ohm [0:7];

    // bit 3's fuse cannot take enough energy to blow
    snapfuse_harness #(.DUD(3)) harness (
        .clk, .rst_n, .prog, .read, .wdata, .busy, .rdata, .failed, .refused, .pd, .col_en, .rden,
        .strobe, .q, .vpp, .forced, .forced_ohm, .ohm
    );

    always #10 clk = ~clk;

    int failures = 0;
    int unknown_outputs = 0;
    bit reset_seen = 1'b0;

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL %t: %s", $time, what);
        end
    endtask

    logic [7:0] strobed = 'x;
    always @(posedge strobe) strobed = harness.fuse_word();

    // output state that the segments are cut on
    typedef struct packed {
        logic       pd;
        logic       busy;
        logic       rden;
        logic       strobe;
        logic [7:0] col_en;
    } view_t;

    function automatic view_t now();
        return '{pd, busy, rden, strobe, col_en};
    endfunction

    function automatic view_t view(input logic p, b, r, s, input logic [7:0] c);
        return '{p, b, r, s, c};
    endfunction

    localparam view_t IDLE_VIEW = '{1'b1, 1'b0, 1'b0, 1'b0, 8'h00};
    localparam view_t ENABLE_VIEW = '{1'b1, 1'b1, 1'b1, 1'b0, 8'h00};
    localparam view_t STROBE_VIEW = '{1'b1, 1'b1, 1'b1, 1'b1, 8'h00};
    localparam view_t AWAKE_VIEW = '{1'b0, 1'b1, 1'b0, 1'b0, 8'h00};

    // invariants, checked mid-cycle; the outputs are packed into one variable first because
    // Icarus misreads $isunknown of a concatenation
    logic [28:0] outputs;
    always @(negedge clk) begin
        outputs = {busy, rdata, failed, refused, pd, col_en, rden, strobe};
        if (reset_seen) begin
            if ($isunknown(outputs)) begin
                unknown_outputs++;
                $display("UNKNOWN %t: outputs %b", $time, outputs);
            end
            check($countones(col_en) <= 1, "more than one col_en high");
            check(col_en == 0 || (!pd && busy && !rden), "col_en high outside an awake program");
            check(!strobe || rden, "strobe without rden");
            check(!rden || (busy && pd), "rden while not busy or awake");
            check(busy || now() == IDLE_VIEW, "not busy but not idle");
        end
    end

    task automatic step();
        @(posedge clk);
        #1;
    endtask

    // request for one cycle; returns 1 ns after the edge that samples it
    task automatic request(input bit do_prog, input bit do_read, input logic [7:0] data);
        @(negedge clk);
        prog  = do_prog;
        read  = do_read;
        wdata = data;
        step();
        prog  = 1'b0;
        read  = 1'b0;
        wdata = ~data;
    endtask

    // cycles the present output state holds, up to a limit
    task automatic segment(output view_t value, output int cycles);
        value  = now();
        cycles = 1;
        forever begin
            step();
            if (now() != value || cycles >= 4 * PULSE) break;
            cycles++;
        end
    endtask

    task automatic expect_segment(input view_t value, input int cycles, input string what);
        view_t seen;
        int    length;
        segment(seen, length);
        check(seen === value, $sformatf("%s: outputs %h, expected %h", what, seen, value));
        check(length == cycles, $sformatf("%s: %0d cycles, expected %0d", what, length, cycles));
    endtask

    // from 1 ns after the edge that raised rden to the end of the read
    task automatic sense(input logic [7:0] value, input string what);
        logic [7:0] previous;
        previous = rdata;
        expect_segment(ENABLE_VIEW, STROBE, {what, ": rden before strobe"});
        check(rdata === previous, {what, ": rdata moved before strobe"});
        expect_segment(STROBE_VIEW, 1, {what, ": strobe"});
        expect_segment(ENABLE_VIEW, CAPTURE - 1, {what, ": rden after strobe"});
        check(now() == IDLE_VIEW, {what, ": did not end idle"});
        check(rdata === strobed, $sformatf("%s: rdata %b, the macro read %b", what, rdata, strobed));
        check(rdata === value, $sformatf("%s: rdata %b, expected %b", what, rdata, value));
    endtask

    task automatic read_back(input logic [7:0] value, input string what);
        logic [7:0] held;
        held = failed;
        request(1'b0, 1'b1, 8'h00);
        check(!refused, {what, ": read refused while idle"});
        sense(value, what);
        check(failed === held, {what, ": a plain read moved failed"});
    endtask

    // program, verify read and the failed word
    task automatic blow(input logic [7:0] data, input logic [7:0] word, input logic [7:0] flagged);
        string what;
        what = $sformatf("program of %b", data);
        request(1'b1, 1'b0, data);
        check(!refused, {what, ": refused while idle"});
        check(failed === 8'h00, {what, ": failed not cleared at the start"});
        expect_segment(AWAKE_VIEW, WAKE, {what, ": wake"});
        for (int b = 7; b >= 0; b--) begin
            if (data[b]) begin
                expect_segment(view(1'b0, 1'b1, 1'b0, 1'b0, 8'(1 << b)), PULSE,
                               $sformatf("%s: pulse on bit %0d", what, b));
                expect_segment(AWAKE_VIEW, GAP, $sformatf("%s: gap after bit %0d", what, b));
            end
        end
        sense(word, {what, ": verify read"});
        check(failed === flagged, $sformatf("%s: failed %b, expected %b", what, failed, flagged));
        check(failed === (data & ~rdata), {what, ": failed does not follow the verify read"});
    endtask

    // a request sampled while busy raises refused for exactly one cycle and is dropped
    task automatic refuse(input bit do_prog, input bit do_read, input string what);
        request(do_prog, do_read, 8'hff);
        check(refused === 1'b1, {what, ": not refused"});
        step();
        check(refused === 1'b0, {what, ": refused held past one cycle"});
    endtask

    // assert rst_n mid-cycle, then release it before a falling edge
    task automatic reset_pulse(input string what);
        #7 rst_n = 1'b0;
        #1;
        check(now() == IDLE_VIEW && refused === 1'b0 && rdata === 8'h00 && failed === 8'h00,
              {what, ": outputs not idle at once"});
        repeat (3) @(posedge clk);
        check(now() == IDLE_VIEW, {what, ": outputs left idle in reset"});
        @(negedge clk);
        rst_n = 1'b1;
    endtask

    // every reset ends in a read, and the program it cut short never resumes
    task automatic boot(input logic [7:0] word, input string what);
        step();
        sense(word, {what, ": read after reset"});
        check(failed === 8'h00, {what, ": failed set by the read after reset"});
        repeat (WAKE + 2 * PULSE) begin
            step();
            if (now() != IDLE_VIEW) begin
                check(1'b0, {what, ": activity after the read after reset"});
                break;
            end
        end
    endtask

    task automatic wait_state(input string name, input int cycles);
        while (harness.dut.state.name() != name) @(harness.dut.state);
        repeat (cycles) @(posedge clk);
    endtask

    logic [7:0] blown = 8'h00;

    initial begin
        $timeformat(-9, 1, " ns", 0);
        for (int i = 0; i < 8; i++) forced_ohm[i] = 0.0;

        // power-up: q unknown until the read after reset resolves
        #5 rst_n = 1'b0;
        reset_seen = 1'b1;
        #1;
        check(now() == IDLE_VIEW && rdata === 8'h00 && failed === 8'h00 && refused === 1'b0,
              "outputs not idle in reset");
        check($isunknown(q), "q known before the first read");
        repeat (3) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        boot(8'h00, "power-up");

        // reads at the trip resistance, each bit once on either side
        for (int i = 0; i < 8; i++) begin
            forced_ohm[i] = harness.macro.TRIP_OHM + ((8'b1010_0101 >> i) & 1 ? 1.0 : -1.0);
            forced[i] = 1'b1;
        end
        read_back(8'b1010_0101, "read at the trip resistance");
        for (int i = 0; i < 8; i++)
            forced_ohm[i] = harness.macro.TRIP_OHM + ((8'b1010_0101 >> i) & 1 ? -1.0 : 1.0);
        read_back(8'b0101_1010, "read at the trip resistance, swapped");
        forced = '0;
        read_back(8'h00, "read of intact fuses");

        // the row pattern, then a fuse that cannot blow, VPP lost, and an empty program
        blow(8'b1011_0010, 8'b1011_0010, 8'h00);
        blown = 8'b1011_0010;
        blow(8'b0000_1000, blown, 8'b0000_1000);
        vpp = 0.5;
        blow(8'b0100_0000, blown, 8'b0100_0000);
        vpp = 7.0;
        read_back(blown, "read after a program that failed");
        blow(8'h00, blown, 8'h00);
        check(failed === 8'h00, "failed not cleared by the next program");

        // refusals in every state; the program and its verify read must run on unchanged
        fork
            blow(8'b0100_0000, 8'b1111_0010, 8'h00);
            begin
                wait_state("WAKE", 100);
                refuse(1'b1, 1'b0, "prog in wake");
                wait_state("PULSE", 400);
                refuse(1'b0, 1'b1, "read in pulse");
                wait_state("GAP", 20);
                refuse(1'b1, 1'b1, "prog and read in gap");
                wait_state("ENABLE", 0);
                refuse(1'b0, 1'b1, "read in the verify read's enable");
                refuse(1'b1, 1'b0, "prog in the verify read's sense");
            end
        join
        blown = 8'b1111_0010;

        fork
            read_back(blown, "read with refused requests");
            begin
                wait_state("ENABLE", 0);
                refuse(1'b1, 1'b0, "prog in enable");
                refuse(1'b1, 1'b1, "prog and read in sense");
            end
        join

        // a request on the edge that ends a read is still refused, the next edge takes it
        fork
            read_back(blown, "read refusing on its last edge");
            begin
                wait_state("SENSE", CAPTURE - 1);
                refuse(1'b1, 1'b0, "prog on the capture edge");
            end
        join
        repeat (5) step();
        check(now() == IDLE_VIEW, "refused prog was queued");

        // every order of two requests, the second on the first edge after busy falls
        for (int order = 0; order < 4; order++) begin
            for (int n = 0; n < 2; n++) begin
                if (order >> (1 - n) & 1)
                    blow(8'h80, blown, 8'h00);
                else
                    read_back(blown, $sformatf("read %0d of order %0d", n, order));
            end
        end

        // prog and read together: prog runs, read is refused
        request(1'b1, 1'b1, 8'h02);
        check(refused === 1'b1, "read beside prog not refused");
        check(pd === 1'b0 && rden === 1'b0, "prog beside read not taken alone");
        wait (!busy);
        step();
        check(failed === 8'h00 && rdata === blown, "prog beside read did not verify");

        // reset in every state
        reset_pulse("reset in idle");
        boot(blown, "reset in idle");

        request(1'b1, 1'b0, 8'b0000_0101);
        wait_state("WAKE", 150);
        reset_pulse("reset in wake");
        boot(blown, "reset in wake");
        check(ohm[2] < harness.macro.TRIP_OHM && ohm[0] < harness.macro.TRIP_OHM, "a fuse blew with no pulse");

        // 1 us of a pulse leaves bit 2 intact
        request(1'b1, 1'b0, 8'b0000_0101);
        wait (col_en == 8'b0000_0100);
        repeat (50) @(posedge clk);
        reset_pulse("reset in pulse");
        boot(harness.fuse_word(), "reset in pulse");
        check(rdata === blown, "a 1 us pulse blew a fuse");

        request(1'b1, 1'b0, 8'b0000_0101);
        wait_state("GAP", 10);
        reset_pulse("reset in gap");
        blown[2] = 1'b1;
        boot(blown, "reset in gap");

        request(1'b1, 1'b0, 8'b0000_0001);
        wait_state("ENABLE", 0);
        reset_pulse("reset in the verify read's enable");
        blown[0] = 1'b1;
        boot(blown, "reset in the verify read's enable");

        request(1'b1, 1'b0, 8'b0000_1001);
        wait_state("SENSE", 1);
        reset_pulse("reset in the verify read's sense");
        boot(blown, "reset in the verify read's sense");

        request(1'b0, 1'b1, 8'h00);
        wait_state("SENSE", 0);
        reset_pulse("reset in a read");
        boot(blown, "reset in a read");

        // reset in the read after reset itself, with a request on its first edge
        reset_pulse("reset before a read after reset");
        prog  = 1'b1;
        wdata = 8'hff;
        step();
        prog = 1'b0;
        check(refused === 1'b1, "prog on the first edge after reset not refused");
        check(now() == ENABLE_VIEW, "no read on the first edge after reset");
        wait_state("SENSE", 1);
        reset_pulse("reset in the read after reset");
        boot(blown, "reset in the read after reset");
        check(blown === 8'b1111_0111, "fuse word after the bench");

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        // sign-off reads the figures, so there the bench ends normally and the counts decide
        if ((failures != 0 || unknown_outputs != 0) && !$test$plusargs("figures"))
            $fatal(1, "sequencer bench failed");
        $finish;
    end

    // runaway guard
    initial begin
        #5ms;
        $display("FAIL: bench did not finish");
        $display("failures = %0d", failures + 1);
        $display("unknown_outputs = %0d", unknown_outputs);
        $fatal(1, "sequencer bench timed out");
    end

endmodule
