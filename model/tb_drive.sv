`timescale 1ns / 1ps

// drive of the awake model over a VPP sweep, idle and with column 7 programming into 300 ohm;
// with T_COUNT above 0 one model runs at each temperature from T_START in steps of T_STEP
module tb_drive #(
    parameter int  T_COUNT = 0,
    parameter real T_START = 27.0,
    parameter real T_STEP = 5.0,
    parameter real SETTLE_NS = 20000.0,
    parameter real UPDATE_NS = 20.0
);

    real vpp = 0.0;
    real vdd = 1.8;
    real vref = 1.2;
    logic pd = 1'b1;
    logic rden = 1'b0;
    logic strobe = 1'b0;
    logic [7:0] col_en = '0;
    real ohm [0:7];

    localparam int MODELS = (T_COUNT > 0) ? T_COUNT : 1;

    real vl [0:MODELS-1];
    real celsius [0:MODELS-1];

    for (genvar k = 0; k < MODELS; k++) begin : model
        logic [7:0] q;
        real fb;
        real fz [0:7];
        real ifuse [0:7];
        if (T_COUNT > 0) begin : swept
            snapfuse_model #(.TEMP_C(T_START + k * T_STEP), .UPDATE_NS(UPDATE_NS)) dut (
                .VPP(vpp), .VDD(vdd), .VREF(vref), .VREFN(0.0), .pd(pd), .rden(rden), .strobe(strobe), .margin(2'b00), .col_en(col_en),
                .q(q), .ready(), .VL(vl[k]), .FB(fb), .FZ(fz), .IFUSE(ifuse), .FUSE_OHM(ohm));
            initial celsius[k] = dut.TEMP_C;
        end else begin : fixed
            snapfuse_model #(.UPDATE_NS(UPDATE_NS)) dut (
                .VPP(vpp), .VDD(vdd), .VREF(vref), .VREFN(0.0), .pd(pd), .rden(rden), .strobe(strobe), .margin(2'b00), .col_en(col_en),
                .q(q), .ready(), .VL(vl[k]), .FB(fb), .FZ(fz), .IFUSE(ifuse), .FUSE_OHM(ohm));
            initial celsius[k] = dut.TEMP_C;
        end
    end

    real start, stop, step;
    int points;

    initial begin
        if (!$value$plusargs("vpp_start=%f", start) || !$value$plusargs("vpp_stop=%f", stop)
            || !$value$plusargs("vpp_step=%f", step) || step <= 0.0 || stop < start) begin
            $display("error: give +vpp_start, +vpp_stop and +vpp_step");
            $fatal(1);
        end
        points = $rtoi((stop - start) / step + 0.5) + 1;
        for (int i = 0; i < 8; i++)
            ohm[i] = 200.0;
        ohm[7] = 300.0;

        #100 pd = 1'b0;
        for (int state = 0; state < 2; state++) begin
            col_en[7] = (state == 1);
            for (int n = 0; n < points; n++) begin
                vpp = start + n * step;
                #(SETTLE_NS);
                for (int k = 0; k < MODELS; k++)
                    $display("drive state=%0s temp=%.6g vpp=%.6f vdrv=%.9f", state ? "program" : "idle",
                             celsius[k], vpp, vpp - vl[k]);
            end
        end
        $display("sweep done");
        $finish;
    end

endmodule
