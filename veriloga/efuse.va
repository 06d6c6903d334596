`include "disciplines.vams"

module efuse(a, b);
    inout a, b;
    electrical a, b;
    electrical energy;

    parameter real r_intact = 300 from [100:300];
    parameter real r_blown = 10e3 from (0:inf);
    parameter real e_blow = 0.3e-6 from (0:inf);
    parameter real e_span = 0.05e-6 from (0:inf);
    parameter real p_loss = 1e-3 from [0:inf);
    parameter real e0 = 0 from [0:inf);

    // the energy node holds microjoules above e0 as volts, so it starts at zero under uic too
    localparam real e_unit = 1e-6;
    localparam real c_node = 1e-9;

    // softplus corner of the loss threshold, small against a read's margin below p_loss
    localparam real p_corner = 10e-6;

    real x, s, r, p, p_excess;

    analog begin
        x = (e0 + V(energy) * e_unit - e_blow) / e_span;
        if (x <= 0)
            s = 0;
        else if (x >= 1)
            s = 1;
        else
            s = x * x * x * (10 - 15 * x + 6 * x * x);
        r = r_intact + (r_blown - r_intact) * s;

        I(a, b) <+ V(a, b) / r;

        // energy above the loss threshold, never negative
        p = V(a, b) * V(a, b) / r;
        if (p > p_loss)
            p_excess = (p - p_loss) + p_corner * ln(1 + exp(-(p - p_loss) / p_corner));
        else
            p_excess = p_corner * ln(1 + exp((p - p_loss) / p_corner));

        // a conductance pins the node at the operating point, which has no time to
        // integrate over; in the transient it has no discharge path at all
        I(energy) <+ c_node * ddt(V(energy)) - c_node * p_excess / e_unit;
        if ($abstime <= 0)
            I(energy) <+ V(energy);
    end
endmodule
