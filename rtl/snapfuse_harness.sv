`timescale 1ns / 1ps

module snapfuse_harness #(
    // bit whose fuse cannot take enough energy to blow, -1 for none
    parameter int DUD = -1
) (
    input  logic       clk, rst_n, prog, read, check,
    input  logic [7:0] wdata,
    output logic       busy, refused, supply_error, pd, rden, strobe, ready,
    output logic [1:0] margin,
    output logic [7:0] rdata, failed, marginal, col_en, q,
    input  real        vpp,
    input  logic [7:0] forced,
    input  real        forced_ohm [0:7],
    output real        ohm [0:7]
);

    // q resolves at the specification's read-time limit plus the setup of the capture flop
    // (sky130_fd_sc_hd__dfrtp_1, 0.37 ns in the slow Liberty view of the flow), so only a capture
    // later than 40 ns after strobe sees it
    localparam real READ_NS = 40.0 + 0.4;

    real vdd = 1.8;
    real vref = 1.2;
    real vl, fb;
    real fz [0:7];
    real ifuse [0:7];

    snapfuse_seq dut (
        .clk, .rst_n, .prog, .read, .check, .wdata, .busy, .rdata, .failed, .marginal, .supply_error,
        .refused, .pd, .col_en, .margin, .rden, .strobe, .ready, .q
    );

    snapfuse_model #(.READ_DELAY_NS(READ_NS)) macro (
        .VPP(vpp), .VDD(vdd), .VREF(vref), .VREFN(0.0), .pd, .rden, .strobe, .margin, .col_en, .q, .ready,
        .VL(vl), .FB(fb), .FZ(fz), .IFUSE(ifuse), .FUSE_OHM(ohm)
    );

    // a bit can be held at a chosen resistance in place of its fuse
    for (genvar i = 0; i < 8; i++) begin : fuse
        real fuse_ohm;
        efuse_model #(.e_blow(i == DUD ? 1.0 : 0.3e-6)) device (.current(ifuse[i]), .ohm(fuse_ohm));
        always begin
            ohm[i] = forced[i] ? forced_ohm[i] : fuse_ohm;
            @(fuse_ohm or forced[i] or forced_ohm[i]);
        end
    end

    // word that the macro reads at a strobe, by the model's own trip resistance for the margin setting
    function automatic logic [7:0] fuse_word(input logic [1:0] mode = 2'b00);
        logic [7:0] word;
        for (int i = 0; i < 8; i++)
            word[i] = ohm[i] > macro.trip_of(mode);
        return word;
    endfunction

endmodule
