`timescale 1ns / 1ps

// same law as veriloga/efuse.va: energy above p_loss integrates and never falls, and the
// resistance follows a smooth step between r_intact and r_blown
module efuse_model #(
    parameter real r_intact = 300.0,
    parameter real r_blown = 10e3,
    parameter real e_blow = 0.3e-6,
    parameter real e_span = 0.05e-6,
    parameter real p_loss = 1e-3,
    parameter real e0 = 0.0,
    parameter real STEP_NS = 5.0
) (
    input  real current,
    output real ohm
);

    // softplus corner of the loss threshold, as in the Verilog-A model
    localparam real P_CORNER = 10e-6;

    real energy;
    real power;

    function automatic real resistance(input real e);
        real x, s;
        x = (e - e_blow) / e_span;
        if (x <= 0.0)
            s = 0.0;
        else if (x >= 1.0)
            s = 1.0;
        else
            s = x * x * x * (10.0 - 15.0 * x + 6.0 * x * x);
        return r_intact + (r_blown - r_intact) * s;
    endfunction

    function automatic real excess(input real p);
        if (p > p_loss)
            return (p - p_loss) + P_CORNER * $ln(1.0 + $exp(-(p - p_loss) / P_CORNER));
        else
            return P_CORNER * $ln(1.0 + $exp((p - p_loss) / P_CORNER));
    endfunction

    initial begin
        energy = e0;
        ohm = resistance(energy);
        forever begin
            #(STEP_NS);
            power = current * current * ohm;
            energy = energy + excess(power) * STEP_NS * 1e-9;
            ohm = resistance(energy);
        end
    end

endmodule
