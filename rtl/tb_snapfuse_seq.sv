`timescale 1ns / 1ps

module tb_snapfuse_seq;

    localparam int WAKE = 300;
    localparam int PULSE = 500;
    localparam int GAP = 50;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       prog = 1'b0;
    logic       read = 1'b0;
    logic [7:0] wdata = '0;
    logic [7:0] q = '0;
    logic       busy, refused, pd, rden, strobe;
    logic [7:0] rdata, col_en;

    snapfuse_seq dut (
        .clk, .rst_n, .prog, .read, .wdata, .busy, .rdata, .refused,
        .pd, .col_en, .rden, .strobe, .q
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

    // invariants, checked mid-cycle; the outputs are packed into one variable first because
    // Icarus misreads $isunknown of a concatenation
    logic [20:0] outputs;
    always @(negedge clk) begin
        outputs = {busy, rdata, refused, pd, col_en, rden, strobe};
        if (reset_seen) begin
            if ($isunknown(outputs)) begin
                unknown_outputs++;
                $display("UNKNOWN %t: outputs %b", $time, outputs);
            end
            check($countones(col_en) <= 1, "more than one col_en high");
            check(col_en == 0 || (!pd && busy), "col_en high outside an awake program");
            check(!strobe || rden, "strobe without rden");
            check(!rden || busy, "rden while not busy");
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

    task automatic blow(input logic [7:0] data);
        request(1'b1, 1'b0, data);
        check(!refused, "program refused while idle");
        expect_segment(view(1'b0, 1'b1, 1'b0, 1'b0, 8'h00), WAKE, "wake");
        for (int b = 7; b >= 0; b--) begin
            if (data[b]) begin
                expect_segment(view(1'b0, 1'b1, 1'b0, 1'b0, 8'(1 << b)), PULSE,
                               $sformatf("pulse on bit %0d", b));
                expect_segment(view(1'b0, 1'b1, 1'b0, 1'b0, 8'h00), GAP,
                               $sformatf("gap after bit %0d", b));
            end
        end
        check(now() == IDLE_VIEW, $sformatf("program of %b did not end idle", data));
    endtask

    // the read path gives stale data until 45 ns after strobe and garbage from 65 ns, so only a
    // capture three cycles after strobe sees the pattern
    logic [7:0] pattern;
    always @(posedge strobe) begin
        q = ~pattern;
        #45 q = pattern;
        #20 q = pattern ^ 8'h5a;
    end

    // a read always runs in power-down, because pd is low only inside a program
    task automatic read_back(input logic [7:0] value);
        logic [7:0] previous;
        pattern = value;
        previous = rdata;
        request(1'b0, 1'b1, 8'h00);
        check(!refused, "read refused while idle");
        expect_segment(view(1'b1, 1'b1, 1'b1, 1'b0, 8'h00), 1, "rden before strobe");
        check(rdata === previous, "rdata moved before strobe");
        expect_segment(view(1'b1, 1'b1, 1'b1, 1'b1, 8'h00), 1, "strobe");
        expect_segment(view(1'b1, 1'b1, 1'b1, 1'b0, 8'h00), 2, "rden after strobe");
        check(rdata === value, $sformatf("rdata %b, expected %b", rdata, value));
        check(now() == IDLE_VIEW, "read did not end idle");
        repeat (5) step();
        check(rdata === value, "rdata not held after the read");
    endtask

    // a request sampled while busy raises refused for exactly one cycle and is dropped
    task automatic refuse(input bit do_prog, input bit do_read, input string what);
        request(do_prog, do_read, 8'hff);
        check(refused === 1'b1, {what, ": not refused"});
        step();
        check(refused === 1'b0, {what, ": refused held past one cycle"});
    endtask

    task automatic reset_pulse();
        rst_n = 1'b0;
        #1;
        check(now() == IDLE_VIEW && refused === 1'b0 && rdata === 8'h00,
              "reset did not return the outputs to idle at once");
        repeat (3) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        #5 rst_n = 1'b0;
        reset_seen = 1'b1;
        #1;
        check(now() == IDLE_VIEW && rdata === 8'h00 && refused === 1'b0,
              "outputs not idle in reset");
        repeat (3) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        repeat (5) step();
        check(now() == IDLE_VIEW, "not idle after reset");

        // read in power-down
        read_back(8'b1011_0010);
        read_back(8'b0100_1101);

        // program the row pattern, then edge patterns
        blow(8'b1011_0010);
        blow(8'h01);
        blow(8'h80);
        blow(8'h00);

        // refusals during each phase; the program must run on unchanged
        fork
            blow(8'b1000_0001);
            begin
                repeat (100) @(posedge clk);
                refuse(1'b1, 1'b0, "prog in wake");
                repeat (400) @(posedge clk);
                refuse(1'b0, 1'b1, "read in pulse");
                repeat (300) @(posedge clk);
                refuse(1'b1, 1'b1, "prog and read in gap");
            end
        join

        fork
            begin
                pattern = 8'h3c;
                request(1'b0, 1'b1, 8'h00);
                repeat (4) step();
                check(rdata === 8'h3c, "read with a refused prog");
            end
            begin
                @(negedge clk);
                @(negedge clk);
                prog  = 1'b1;
                wdata = 8'hff;
                @(negedge clk);
                prog = 1'b0;
                check(refused === 1'b1, "prog during read not refused");
            end
        join
        repeat (5) step();
        check(now() == IDLE_VIEW, "refused prog was queued");

        // prog and read together: prog runs, read is refused
        pattern = 8'h00;
        request(1'b1, 1'b1, 8'h02);
        check(refused === 1'b1, "read beside prog not refused");
        check(pd === 1'b0 && rden === 1'b0, "prog beside read not taken alone");
        repeat (WAKE + PULSE + GAP + 5) step();
        check(now() == IDLE_VIEW, "prog beside read did not finish");

        // reset in the middle of a pulse ends it and forgets the rest
        request(1'b1, 1'b0, 8'h81);
        wait (col_en == 8'h80);
        repeat (200) @(posedge clk);
        #7 reset_pulse();
        repeat (WAKE + PULSE + GAP) begin
            step();
            check(now() == IDLE_VIEW, "program resumed after reset");
        end
        read_back(8'b1011_0010);

        // reset in the middle of a read
        request(1'b0, 1'b1, 8'h00);
        #3 reset_pulse();
        repeat (10) step();
        check(rdata === 8'h00 && now() == IDLE_VIEW, "read resumed after reset");
        blow(8'b0010_0100);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (failures != 0 || unknown_outputs != 0) $fatal(1, "sequencer bench failed");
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
