`timescale 1ns / 1ps

module tb_snapfuse_seq;

    localparam int WAKE = 300;
    localparam int TIMEOUT = 1000;
    localparam int PULSE = 500;
    localparam int GAP = 50;
    localparam int SETUP = 1;
    localparam int CAPTURE = 3;

    localparam logic [1:0] NORMAL = 2'b00;
    localparam logic [1:0] BLOWN_MARGIN = 2'b01;
    localparam logic [1:0] INTACT_MARGIN = 2'b10;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       prog = 1'b0;
    logic       read = 1'b0;
    logic       check_word = 1'b0;
    logic [7:0] wdata = '0;
    logic       busy, refused, supply_error, pd, rden, strobe, ready;
    logic [1:0] margin;
    logic [7:0] rdata, failed, marginal, col_en, q;
    real        vpp = 7.0;
    real        ohm [0:7];
    logic [7:0] forced = '0;
    real        forced_ohm [0:7];

    // bit 3's fuse cannot take enough energy to blow
    snapfuse_harness #(.DUD(3)) harness (
        .clk, .rst_n, .prog, .read, .check(check_word), .wdata, .busy, .rdata, .failed, .marginal,
        .supply_error, .refused, .pd, .col_en, .margin, .rden, .strobe, .ready, .q, .vpp, .forced,
        .forced_ohm, .ohm
    );

    always #10 clk = ~clk;

    // rden to strobe in cycles, as the sequencer's parameter sets it
    int STROBE;
    initial STROBE = int'(harness.dut.STROBE_CYCLES);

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
    always @(posedge strobe) strobed = harness.fuse_word(margin);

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
    localparam view_t SETUP_VIEW = '{1'b1, 1'b1, 1'b0, 1'b0, 8'h00};
    localparam view_t AWAKE_VIEW = '{1'b0, 1'b1, 1'b0, 1'b0, 8'h00};

    // invariants, checked mid-cycle; the outputs are packed into one variable first because
    // Icarus misreads $isunknown of a concatenation
    logic [39:0] outputs;
    logic [1:0]  last_margin = NORMAL;
    logic        last_rden = 1'b0, last_ready = 1'b0, last_rst_n = 1'b1;
    logic [7:0]  last_col_en = '0;
    int          margin_age = 0;
    always @(negedge clk) begin
        outputs = {busy, rdata, failed, marginal, supply_error, refused, pd, col_en, margin, rden, strobe};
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

            // margin moves only with rden low on both sides, and settles before rden rises
            margin_age = margin === last_margin ? margin_age + 1 : 0;
            check(margin === last_margin || (!rden && !last_rden) || !rst_n || !last_rst_n,
                  "margin moved during a read");
            check(!rden || last_rden || margin_age >= SETUP, "margin not settled before rden");

            // a column turns on only with ready, and turns off on the first edge after ready falls
            check(col_en == 0 || last_col_en != 0 || ready, "col_en raised without ready");
            check(col_en == 0 || last_col_en == 0 || last_ready || ready, "col_en held after ready fell");
        end
        last_margin = margin;
        last_rst_n = rst_n;
        last_rden = rden;
        last_ready = ready;
        last_col_en = col_en;
    end

    task automatic step();
        @(posedge clk);
        #1;
    endtask

    // request for one cycle; returns 1 ns after the edge that samples it
    task automatic request(input bit do_prog, input bit do_read, input logic [7:0] data,
                           input bit do_check = 1'b0);
        @(negedge clk);
        prog       = do_prog;
        read       = do_read;
        check_word = do_check;
        wdata      = data;
        step();
        prog       = 1'b0;
        read       = 1'b0;
        check_word = 1'b0;
        wdata      = ~data;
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

    // one read from 1 ns after the edge that starts its margin setup to 1 ns after its capture edge;
    // returns the word the macro read
    task automatic sense_one(input logic [1:0] mode, input string what, output logic [7:0] word);
        logic [7:0] previous;
        previous = rdata;
        expect_segment(SETUP_VIEW, SETUP + 1, {what, ": margin setup"});
        check(margin === mode, $sformatf("%s: margin %b, expected %b", what, margin, mode));
        expect_segment(ENABLE_VIEW, STROBE, {what, ": rden before strobe"});
        check(rdata === previous, {what, ": rdata moved before strobe"});
        expect_segment(STROBE_VIEW, 1, {what, ": strobe"});
        expect_segment(ENABLE_VIEW, CAPTURE - 1, {what, ": rden after strobe"});
        word = strobed;
    endtask

    task automatic sense(input logic [7:0] value, input string what, input logic [1:0] mode = NORMAL);
        logic [7:0] word;
        sense_one(mode, what, word);
        check(now() == IDLE_VIEW, {what, ": did not end idle"});
        check(rdata === word, $sformatf("%s: rdata %b, the macro read %b", what, rdata, word));
        check(rdata === value, $sformatf("%s: rdata %b, expected %b", what, rdata, value));
    endtask

    // the word in the normal read, then both margins, and the bits whose margin reads differ
    task automatic margin_check(input logic [7:0] value, input logic [7:0] flagged, input string what);
        logic [7:0] normal, blown_read, intact_read, held;
        held = failed;
        request(1'b0, 1'b0, 8'h00, 1'b1);
        check(!refused, {what, ": check refused while idle"});
        sense_one(NORMAL, {what, ": normal read"}, normal);
        check(rdata === normal, $sformatf("%s: rdata %b after the normal read, the macro read %b", what, rdata, normal));
        sense_one(BLOWN_MARGIN, {what, ": blown margin read"}, blown_read);
        sense_one(INTACT_MARGIN, {what, ": intact margin read"}, intact_read);
        check(now() == IDLE_VIEW, {what, ": did not end idle"});
        check(rdata === value, $sformatf("%s: rdata %b, expected %b", what, rdata, value));
        check(marginal === ((normal ^ blown_read) | (normal ^ intact_read)),
              $sformatf("%s: marginal %b does not follow the reads", what, marginal));
        check(marginal === flagged, $sformatf("%s: marginal %b, expected %b", what, marginal, flagged));
        check(failed === held, {what, ": a check moved failed"});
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
        sense(word, {what, ": verify read"}, BLOWN_MARGIN);
        check(failed === flagged, $sformatf("%s: failed %b, expected %b", what, failed, flagged));
        check(failed === (data & ~rdata), {what, ": failed does not follow the verify read"});
        check(supply_error === 1'b0, {what, ": supply error"});
    endtask

    // a program whose wake never sees ready pulses nothing and reports every requested bit
    task automatic blow_unready(input logic [7:0] data, input logic [7:0] word);
        string what;
        what = $sformatf("program of %b without ready", data);
        request(1'b1, 1'b0, data);
        check(!refused, {what, ": refused while idle"});
        expect_segment(AWAKE_VIEW, TIMEOUT, {what, ": wake to the timeout"});
        sense(word, {what, ": verify read"}, BLOWN_MARGIN);
        check(failed === (data & ~word), $sformatf("%s: failed %b", what, failed));
        check(supply_error === 1'b1, {what, ": no supply error"});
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
        blow_unready(8'b0100_0000, blown);
        vpp = 7.0;
        read_back(blown, "read after a program that failed");
        blow(8'h00, blown, 8'h00);
        check(failed === 8'h00, "failed not cleared by the next program");
        check(supply_error === 1'b0, "supply error not cleared by the next program");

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

        // a check beside prog or read is refused and the other runs alone
        request(1'b1, 1'b0, 8'h02, 1'b1);
        check(refused === 1'b1, "check beside prog not refused");
        check(pd === 1'b0, "prog beside check not taken");
        wait (!busy);
        step();
        request(1'b0, 1'b1, 8'h00, 1'b1);
        check(refused === 1'b1, "check beside read not refused");
        sense(blown, "read beside check");
        fork
            margin_check(blown, 8'h00, "check with refused requests");
            begin
                wait_state("ENABLE", 0);
                refuse(1'b0, 1'b1, "read in a check");
                wait_state("SETUP", 0);
                wait_state("SETUP", 0);
                refuse(1'b1, 1'b0, "prog between the reads of a check");
            end
        join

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
        wait (col_en == 8'b0000_0100);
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
        check(now() == SETUP_VIEW, "no read on the first edge after reset");
        wait_state("SENSE", 1);
        reset_pulse("reset in the read after reset");
        boot(blown, "reset in the read after reset");
        check(blown === 8'b1111_0111, "fuse word after the bench");

        // VPP lost 2 us into the first pulse: ready falls, the pulse ends and bit 0 is never pulsed;
        // bit 3 cannot blow, so it stays in failed
        fork
            begin
                request(1'b1, 1'b0, 8'b0000_1001);
                expect_segment(AWAKE_VIEW, WAKE, "program with VPP lost: wake");
                wait (col_en[3]);
                repeat (100) @(posedge clk);
                vpp = 0.5;
                wait (!col_en[3]);
                check(!ready, "pulse ended with ready high");
                wait_state("SETUP", 0);
                vpp = 7.0;
                wait (!busy);
                step();
                check(supply_error === 1'b1, "program with VPP lost: no supply error");
                check(failed === 8'b0000_1000, $sformatf("program with VPP lost: failed %b", failed));
            end
            begin
                while (busy !== 1'b1) @(posedge clk);
                while (busy) begin
                    @(negedge clk);
                    check(!col_en[0], "program with VPP lost: bit 0 pulsed");
                end
            end
        join
        read_back(blown, "read after a program that lost VPP");

        // healthy fuses pass the margin check, and a weak fuse on either side is flagged
        margin_check(blown, 8'h00, "check of the fuse word");
        forced = 8'b0001_1000;
        forced_ohm[4] = 0.5 * (harness.macro.TRIP_OHM + harness.macro.TRIP_BLOWN_OHM);
        forced_ohm[3] = 0.5 * (harness.macro.TRIP_OHM + harness.macro.TRIP_INTACT_OHM);
        margin_check((blown & 8'b1110_0111) | 8'b0001_0000, 8'b0001_1000, "check of a weak blown bit 4 and a weak intact bit 3");
        forced_ohm[3] = 0.5 * (harness.macro.TRIP_OHM + harness.macro.TRIP_BLOWN_OHM);
        forced_ohm[4] = 0.5 * (harness.macro.TRIP_OHM + harness.macro.TRIP_INTACT_OHM);
        margin_check((blown & 8'b1110_0111) | 8'b0000_1000, 8'b0001_1000, "check of a weak blown bit 3 and a weak intact bit 4");
        forced_ohm[3] = harness.macro.TRIP_BLOWN_OHM + 1.0;
        forced_ohm[4] = harness.macro.TRIP_INTACT_OHM - 1.0;
        margin_check((blown & 8'b1110_0111) | 8'b0000_1000, 8'h00, "check just outside both margins");
        forced_ohm[3] = harness.macro.TRIP_BLOWN_OHM - 1.0;
        forced_ohm[4] = harness.macro.TRIP_INTACT_OHM + 1.0;
        margin_check((blown & 8'b1110_0111) | 8'b0000_1000, 8'b0001_1000, "check just inside both margins");
        forced = '0;

        // the verify read takes the blown margin, so a weakly blown bit fails it but reads 1
        forced = 8'b0000_0001;
        forced_ohm[0] = 0.5 * (harness.macro.TRIP_OHM + harness.macro.TRIP_BLOWN_OHM);
        blow(8'b0000_0001, blown & 8'b1111_1110, 8'b0000_0001);
        read_back(blown | 8'b0000_0001, "read of a weakly blown bit");
        forced = '0;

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
