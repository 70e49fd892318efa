// OCORE read-out, differential gain and input offset
`include "disciplines.vams"

module ocore_readout(rawin, smin, outp, outn);
    inout rawin, smin, outp, outn;
    electrical rawin, smin, outp, outn;

    parameter real gain = 4.3;
    parameter real offset = 0.0;
    parameter real common = 1.4;

    real difference;

    analog begin
        difference = gain * (V(rawin, smin) - offset);
        V(outp) <+ common + 0.5 * difference;
        V(outn) <+ common - 0.5 * difference;
    end
endmodule
