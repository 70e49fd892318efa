// OCORE photoreceptor, logarithmic law
`include "disciplines.vams"

module ocore_receptor(pd, out);
    inout pd, out;
    electrical pd, out;

    parameter real offset = 1.0;
    parameter real slope = 0.07;
    parameter real rsense = 1.0 from (0:inf);
    parameter real idark = 1e-15 from (0:inf);

    real iph;

    analog begin
        // pd is a small resistor to ground, so the bench's photocurrent source sets its voltage
        I(pd) <+ V(pd) / rsense;
        iph = max(-V(pd) / rsense, idark);
        // log() is base 10 in Verilog-A
        V(out) <+ offset + slope * log(iph / 1e-12);
    end
endmodule
