`timescale 1ns / 1ps

module snapfuse_seq #(
    parameter int WAKE_CYCLES = 300,
    parameter int PULSE_CYCLES = 500,
    parameter int GAP_CYCLES = 50,
    parameter int CAPTURE_DELAY = 3
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       prog,
    input  logic       read,
    input  logic [7:0] wdata,
    output logic       busy,
    output logic [7:0] rdata,
    output logic       refused,
    output logic       pd,
    output logic [7:0] col_en,
    output logic       rden,
    output logic       strobe,
    input  logic [7:0] q
);

    typedef enum logic [2:0] {
        IDLE,
        WAKE,
        PULSE,
        GAP,
        READ
    } state_t;

    state_t     state;
    logic [8:0] count;
    logic [7:0] pending;
    logic       pd_reg, rden_reg, strobe_reg;
    logic [7:0] col_en_reg;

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
            busy       <= 1'b0;
            rdata      <= '0;
            refused    <= 1'b0;
            pd_reg     <= 1'b1;
            col_en_reg <= '0;
            rden_reg   <= 1'b0;
            strobe_reg <= 1'b0;
        end else begin
            refused <= 1'b0;

            // requests while busy are dropped, and a prog wins over a read in the same cycle
            if (state != IDLE)
                refused <= prog | read;
            else if (prog && read)
                refused <= 1'b1;

            case (state)
                IDLE: begin
                    if (prog) begin
                        state   <= WAKE;
                        count   <= 9'(WAKE_CYCLES - 1);
                        pending <= wdata;
                        busy    <= 1'b1;
                        pd_reg  <= 1'b0;
                    end else if (read) begin
                        state    <= READ;
                        count    <= '0;
                        busy     <= 1'b1;
                        rden_reg <= 1'b1;
                    end
                end

                WAKE, GAP: begin
                    if (count != 0) begin
                        count <= count - 1'b1;
                    end else if (pending != 0) begin
                        state                <= PULSE;
                        count                <= 9'(PULSE_CYCLES - 1);
                        col_en_reg[next_bit] <= 1'b1;
                        pending[next_bit]    <= 1'b0;
                    end else begin
                        state  <= IDLE;
                        busy   <= 1'b0;
                        pd_reg <= 1'b1;
                    end
                end

                PULSE: begin
                    if (count != 0) begin
                        count <= count - 1'b1;
                    end else begin
                        state      <= GAP;
                        count      <= 9'(GAP_CYCLES - 1);
                        col_en_reg <= '0;
                    end
                end

                READ: begin
                    count      <= count + 1'b1;
                    strobe_reg <= count == 0;
                    if (count == 9'(CAPTURE_DELAY)) begin
                        state    <= IDLE;
                        busy     <= 1'b0;
                        rden_reg <= 1'b0;
                        rdata    <= q;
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
