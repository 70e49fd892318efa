// OCORE source follower
`include "disciplines.vams"

module ocore_follower(in, out);
    inout in, out;
    electrical in, out;

    parameter real gain = 1.0;
    parameter real offset = 0.5;
    parameter real iload = 125e-9 from (0:inf);
    parameter real vslope = 0.035 from (0:inf);

    analog begin
        // load current in, input device current out, equal at out = gain * in + offset
        I(out) <+ iload * (limexp((V(out) - gain * V(in) - offset) / vslope) - 1.0);
    end
endmodule
