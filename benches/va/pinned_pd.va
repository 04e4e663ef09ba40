// Pinned photodiode charge store for the benches
`include "disciplines.vams"

module pinned_pd(pd, vss);
    inout pd, vss;
    electrical pd, vss;

    parameter real vpin = 0.3 from (0:inf);
    parameter real cpd = 2e-15 from (0:inf);
    parameter real cmin = 1e-17 from (0:inf);
    parameter real knee = 0.01 from (0:inf);

    real v, x, soft, q;

    analog begin
        v = V(pd, vss);
        x = (vpin - v) / knee;

        // smooth max(0, vpin - v): the store holds electrons only below the pinning level
        if (x > 40.0)
            soft = x;
        else
            soft = ln(1.0 + exp(x));

        q = cmin * (v - vpin) - (cpd - cmin) * knee * soft;
        I(pd, vss) <+ ddt(q);
    end
endmodule
