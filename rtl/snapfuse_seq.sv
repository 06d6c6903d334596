`timescale 1ns / 1ps

module snapfuse_seq #(
    parameter longint CLK_HZ = 50_000_000,
    parameter longint WAKE_NS = 6000,
    parameter longint PULSE_NS = 10000,
    parameter longint GAP_NS = 1000,
    parameter longint STROBE_NS = 20,
    parameter longint CAPTURE_NS = 60
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       prog,
    input  logic       read,
    input  logic [7:0] wdata,
    output logic       busy,
    output logic [7:0] rdata,
    output logic [7:0] failed,
    output logic       refused,
    output logic       pd,
    output logic [7:0] col_en,
    output logic       rden,
    output logic       strobe,
    input  logic [7:0] q
);

    // whole cycles, rounded up, and never fewer than one
    function automatic longint cycles(input longint ns);
        longint whole;
        whole = (ns * CLK_HZ + 64'd999_999_999) / 64'd1_000_000_000;
        return whole < 1 ? 1 : whole;
    endfunction

    localparam longint WAKE_CYCLES = cycles(WAKE_NS);
    localparam longint PULSE_CYCLES = cycles(PULSE_NS);
    localparam longint GAP_CYCLES = cycles(GAP_NS);
    localparam longint STROBE_CYCLES = cycles(STROBE_NS);
    localparam longint CAPTURE_CYCLES = cycles(CAPTURE_NS);

    function automatic longint longer(input longint a, input longint b);
        return a > b ? a : b;
    endfunction

    // the counter is loaded with a step's cycles less one
    localparam longint LONGEST = longer(longer(longer(WAKE_CYCLES, PULSE_CYCLES), GAP_CYCLES),
                                        longer(STROBE_CYCLES, CAPTURE_CYCLES));
    localparam int COUNT_BITS = LONGEST > 1 ? $clog2(LONGEST) : 1;

    typedef enum logic [2:0] {
        IDLE,
        WAKE,
        PULSE,
        GAP,
        ENABLE,
        SENSE
    } state_t;

    state_t                state;
    logic [COUNT_BITS-1:0] count;
    logic [7:0]            pending, requested;
    logic                  boot, verify;
    logic                  pd_reg, rden_reg, strobe_reg;
    logic [7:0]            col_en_reg;

    // highest pending bit, bit 7 first
    logic [2:0] next_bit;
    always_comb begin
        next_bit = '0;
        for (int i = 0; i < 8; i++)
            if (pending[i]) next_bit = 3'(i);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            count      <= '0;
            pending    <= '0;
            requested  <= '0;
            boot       <= 1'b1;
            verify     <= 1'b0;
            busy       <= 1'b0;
            rdata      <= '0;
            failed     <= '0;
            refused    <= 1'b0;
            pd_reg     <= 1'b1;
            col_en_reg <= '0;
            rden_reg   <= 1'b0;
            strobe_reg <= 1'b0;
        end else begin
            refused <= 1'b0;

            // requests while busy are dropped, and a prog wins over a read in the same cycle
            if (state != IDLE || boot)
                refused <= prog | read;
            else if (prog && read)
                refused <= 1'b1;

            case (state)
                IDLE: begin
                    if (boot || (read && !prog)) begin
                        state    <= ENABLE;
                        count    <= COUNT_BITS'(STROBE_CYCLES - 1);
                        boot     <= 1'b0;
                        verify   <= 1'b0;
                        busy     <= 1'b1;
                        rden_reg <= 1'b1;
                    end else if (prog) begin
                        state     <= WAKE;
                        count     <= COUNT_BITS'(WAKE_CYCLES - 1);
                        pending   <= wdata;
                        requested <= wdata;
                        failed    <= '0;
                        busy      <= 1'b1;
                        pd_reg    <= 1'b0;
                    end
                end

                WAKE, GAP: begin
                    if (count != 0) begin
                        count <= count - 1'b1;
                    end else if (pending != 0) begin
                        state                <= PULSE;
                        count                <= COUNT_BITS'(PULSE_CYCLES - 1);
                        col_en_reg[next_bit] <= 1'b1;
                        pending[next_bit]    <= 1'b0;
                    end else begin
                        // verify read, asleep like every other read
                        state    <= ENABLE;
                        count    <= COUNT_BITS'(STROBE_CYCLES - 1);
                        verify   <= 1'b1;
                        pd_reg   <= 1'b1;
                        rden_reg <= 1'b1;
                    end
                end

                PULSE: begin
                    if (count != 0) begin
                        count <= count - 1'b1;
                    end else begin
                        state      <= GAP;
                        count      <= COUNT_BITS'(GAP_CYCLES - 1);
                        col_en_reg <= '0;
                    end
                end

                ENABLE: begin
                    if (count != 0) begin
                        count <= count - 1'b1;
                    end else begin
                        state      <= SENSE;
                        count      <= COUNT_BITS'(CAPTURE_CYCLES - 1);
                        strobe_reg <= 1'b1;
                    end
                end

                SENSE: begin
                    strobe_reg <= 1'b0;
                    if (count != 0) begin
                        count <= count - 1'b1;
                    end else begin
                        state    <= IDLE;
                        busy     <= 1'b0;
                        rden_reg <= 1'b0;
                        rdata    <= q;
                        if (verify) failed <= requested & ~q;
                        verify <= 1'b0;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // the macro side is forced safe while rst_n is low, since Icarus under d_cosim sees no reset
    // edge at time zero and would leave the flops unknown until the first clock
    assign pd     = pd_reg | !rst_n;
    assign col_en = rst_n ? col_en_reg : '0;
    assign rden   = rden_reg & rst_n;
    assign strobe = strobe_reg & rst_n;

endmodule
