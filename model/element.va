// OCORE saturating element between nodes a and b
`include "disciplines.vams"

module ocore_element(a, b);
    inout a, b;
    electrical a, b;

    parameter real k = 2.0 from [0:inf);
    parameter real ibias = 13e-9 from (0:inf);
    parameter real n = 1.0 from (0:inf);

    real share;

    analog begin
        share = tanh(V(a, b) / (2.0 * n * $vt));
        // diode halves to ground, mirror between the nodes
        I(a) <+ 0.5 * ibias * (1.0 + share);
        I(b) <+ 0.5 * ibias * (1.0 - share);
        I(a, b) <+ k * ibias * share;
    end
endmodule
