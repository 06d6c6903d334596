`timescale 1ns / 1ps

module snapfuse_seq #(
    parameter longint CLK_HZ = 50_000_000,
    parameter longint WAKE_NS = 6000,
    parameter longint WAKE_TIMEOUT_NS = 20000,
    parameter longint PULSE_NS = 10000,
    parameter longint GAP_NS = 1000,
    parameter longint MARGIN_SETUP_NS = 20,
    // minimum rden to strobe time of the macro (9.10 ns, read bench with mismatch at ss_hot and
    // ss_cold, rounded up), and the gap this sequencer keeps: the rig's rden_to_strobe
    parameter longint T_RS_NS = 10,
    parameter longint RDEN_TO_STROBE_NS = 20,
    parameter longint CAPTURE_NS = 60
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       prog,
    input  logic       read,
    input  logic       check,
    input  logic [7:0] wdata,
    output logic       busy,
    output logic [7:0] rdata,
    output logic [7:0] failed,
    output logic [7:0] marginal,
    output logic       supply_error,
    output logic       refused,
    output logic       pd,
    output logic [7:0] col_en,
    output logic [1:0] margin,
    output logic       rden,
    output logic       strobe,
    input  logic       ready,
    input  logic [7:0] q
);

    // whole cycles, rounded up, and never fewer than one
    function automatic longint cycles(input longint ns);
        longint whole;
        whole = (ns * CLK_HZ + 64'd999_999_999) / 64'd1_000_000_000;
        return whole < 1 ? 1 : whole;
    endfunction

    localparam longint WAKE_CYCLES = cycles(WAKE_NS);
    localparam longint TIMEOUT_CYCLES = cycles(WAKE_TIMEOUT_NS);
    localparam longint PULSE_CYCLES = cycles(PULSE_NS);
    localparam longint GAP_CYCLES = cycles(GAP_NS);
    localparam longint SETUP_CYCLES = cycles(MARGIN_SETUP_NS);
    localparam longint STROBE_CYCLES = cycles(RDEN_TO_STROBE_NS);
    localparam longint CAPTURE_CYCLES = cycles(CAPTURE_NS);

    // the gap must cover the macro's settling with half of it again to spare
    if (2 * RDEN_TO_STROBE_NS < 3 * T_RS_NS)
        $fatal(1, "RDEN_TO_STROBE_NS is below 1.5 x T_RS_NS");
    if (TIMEOUT_CYCLES <= WAKE_CYCLES)
        $fatal(1, "WAKE_TIMEOUT_NS must exceed WAKE_NS");

    function automatic longint longer(input longint a, input longint b);
        return a > b ? a : b;
    endfunction

    // the counter is loaded with a step's cycles less one
    localparam longint LONGEST = longer(longer(longer(TIMEOUT_CYCLES, PULSE_CYCLES), longer(GAP_CYCLES, SETUP_CYCLES + 1)),
                                        longer(STROBE_CYCLES, CAPTURE_CYCLES));
    localparam int COUNT_BITS = LONGEST > 1 ? $clog2(LONGEST) : 1;
    // count left in the wake when WAKE_NS has passed, so that the first pulse starts WAKE_NS after prog
    localparam logic [COUNT_BITS-1:0] WAKE_LEFT = COUNT_BITS'(TIMEOUT_CYCLES - WAKE_CYCLES + 1);

    localparam logic [1:0] NORMAL = 2'b00;
    localparam logic [1:0] BLOWN_MARGIN = 2'b01;
    localparam logic [1:0] INTACT_MARGIN = 2'b10;

    typedef enum logic [2:0] {
        IDLE,
        WAKE,
        PULSE,
        GAP,
        SETUP,
        ENABLE,
        SENSE
    } state_t;

    // what the read in flight is for
    typedef enum logic [2:0] {
        PLAIN,
        VERIFY,
        CHECK_NORMAL,
        CHECK_BLOWN,
        CHECK_INTACT
    } purpose_t;

    state_t                state;
    purpose_t              purpose;
    logic [COUNT_BITS-1:0] count;
    logic [7:0]            pending, requested, differs;
    logic                  boot;
    logic                  pd_reg, rden_reg, strobe_reg;
    logic [7:0]            col_en_reg;
    logic [1:0]            margin_reg;

    // highest pending bit, bit 7 first
    logic [2:0] next_bit;
    always_comb begin
        next_bit = '0;
        for (int i = 0; i < 8; i++)
            if (pending[i]) next_bit = 3'(i);
    end

    function automatic logic [1:0] mode_of(input purpose_t p);
        case (p)
            VERIFY, CHECK_BLOWN: return BLOWN_MARGIN;
            CHECK_INTACT:        return INTACT_MARGIN;
            default:             return NORMAL;
        endcase
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            purpose      <= PLAIN;
            count        <= '0;
            pending      <= '0;
            requested    <= '0;
            differs      <= '0;
            boot         <= 1'b1;
            busy         <= 1'b0;
            rdata        <= '0;
            failed       <= '0;
            marginal     <= '0;
            supply_error <= 1'b0;
            refused      <= 1'b0;
            pd_reg       <= 1'b1;
            col_en_reg   <= '0;
            margin_reg   <= NORMAL;
            rden_reg     <= 1'b0;
            strobe_reg   <= 1'b0;
        end else begin
            refused <= 1'b0;

            // requests while busy are dropped; prog wins over read, and read over check
            if (state != IDLE || boot)
                refused <= prog | read | check;
            else if (32'(prog) + 32'(read) + 32'(check) > 1)
                refused <= 1'b1;

            case (state)
                IDLE: begin
                    if (boot || (read && !prog) || (check && !prog)) begin
                        state   <= SETUP;
                        count   <= COUNT_BITS'(SETUP_CYCLES);
                        if (boot || read)
                            purpose <= PLAIN;
                        else
                            purpose <= CHECK_NORMAL;
                        boot    <= 1'b0;
                        busy    <= 1'b1;
                    end else if (prog) begin
                        state        <= WAKE;
                        count        <= COUNT_BITS'(TIMEOUT_CYCLES - 1);
                        pending      <= wdata;
                        requested    <= wdata;
                        failed       <= '0;
                        supply_error <= 1'b0;
                        busy         <= 1'b1;
                        pd_reg       <= 1'b0;
                    end
                end

                // the wake lasts WAKE_NS at least and ends on ready; without ready by the timeout
                // nothing is pulsed and the verify read reports every requested bit
                WAKE: begin
                    if (ready && count <= WAKE_LEFT) begin
                        state <= GAP;
                        count <= '0;
                    end else if (count != 0) begin
                        count <= count - 1'b1;
                    end else begin
                        state        <= SETUP;
                        count        <= COUNT_BITS'(SETUP_CYCLES);
                        purpose      <= VERIFY;
                        pd_reg       <= 1'b1;
                        pending      <= '0;
                        supply_error <= 1'b1;
                    end
                end

                GAP: begin
                    if (count != 0) begin
                        count <= count - 1'b1;
                    end else if (pending != 0 && !ready) begin
                        pending      <= '0;
                        supply_error <= 1'b1;
                    end else if (pending != 0) begin
                        state                <= PULSE;
                        count                <= COUNT_BITS'(PULSE_CYCLES - 1);
                        col_en_reg[next_bit] <= 1'b1;
                        pending[next_bit]    <= 1'b0;
                    end else begin
                        // verify read in the blown margin, asleep like every other read
                        state   <= SETUP;
                        count   <= COUNT_BITS'(SETUP_CYCLES);
                        purpose <= VERIFY;
                        pd_reg  <= 1'b1;
                    end
                end

                // a ready that falls ends the pulse and the rest of the program
                PULSE: begin
                    if (!ready) begin
                        state        <= GAP;
                        count        <= COUNT_BITS'(GAP_CYCLES - 1);
                        col_en_reg   <= '0;
                        pending      <= '0;
                        supply_error <= 1'b1;
                    end else if (count != 0) begin
                        count <= count - 1'b1;
                    end else begin
                        state      <= GAP;
                        count      <= COUNT_BITS'(GAP_CYCLES - 1);
                        col_en_reg <= '0;
                    end
                end

                // margin moves on the first edge here, a cycle after any rden fall, and settles
                // for MARGIN_SETUP_NS before rden rises
                SETUP: begin
                    margin_reg <= mode_of(purpose);
                    if (count != 0) begin
                        count <= count - 1'b1;
                    end else begin
                        state    <= ENABLE;
                        count    <= COUNT_BITS'(STROBE_CYCLES - 1);
                        rden_reg <= 1'b1;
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
                        rden_reg <= 1'b0;
                        case (purpose)
                            CHECK_NORMAL: begin
                                rdata   <= q;
                                state   <= SETUP;
                                count   <= COUNT_BITS'(SETUP_CYCLES);
                                purpose <= CHECK_BLOWN;
                            end
                            CHECK_BLOWN: begin
                                differs <= q ^ rdata;
                                state   <= SETUP;
                                count   <= COUNT_BITS'(SETUP_CYCLES);
                                purpose <= CHECK_INTACT;
                            end
                            CHECK_INTACT: begin
                                marginal <= differs | (q ^ rdata);
                                state    <= IDLE;
                                busy     <= 1'b0;
                            end
                            VERIFY: begin
                                rdata  <= q;
                                failed <= requested & ~q;
                                state  <= IDLE;
                                busy   <= 1'b0;
                            end
                            default: begin
                                rdata <= q;
                                state <= IDLE;
                                busy  <= 1'b0;
                            end
                        endcase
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
    assign margin = rst_n ? margin_reg : NORMAL;
    assign rden   = rden_reg & rst_n;
    assign strobe = strobe_reg & rst_n;

endmodule
