// Co-simulation wrapper: the controller in vectors for ngspice's d_cosim.
// The Icarus shim of d_cosim holds each port in one 32-bit word and garbles the bits above it, so
// the output vector is split. The maps' port is declared first, which lets a bench list the
// nodes of both ports as one vector from bit 50 down to bit 0.
`timescale 1ns / 1ps

module ocore_cosim #(
    parameter int RELEASE_CYCLES = 16,
    parameter int WAIT_CYCLES = 40,
    parameter int SETTLE_CYCLES = 6,
    parameter int HOLD_CYCLES = 1100
) (
    input  wire [6:0]   inputs,
    output wire [50:19] map_outputs,
    output wire [18:0]  outputs
);

  ocore_ctrl #(
      .RELEASE_CYCLES(RELEASE_CYCLES),
      .WAIT_CYCLES(WAIT_CYCLES),
      .SETTLE_CYCLES(SETTLE_CYCLES),
      .HOLD_CYCLES(HOLD_CYCLES)
  ) control (
      .clk(inputs[0]),
      .rst_n(inputs[1]),
      .cmp(inputs[2]),
      .thr(inputs[6:3]),
      .dac(outputs[5:0]),
      .cal(outputs[6]),
      .cal_done(outputs[7]),
      .edge_pos(outputs[8]),
      .edge_neg(outputs[9]),
      .valid(outputs[10]),
      .run(outputs[11]),
      .clk_cmp(outputs[12]),
      .search(outputs[13]),
      .addr(outputs[17:14]),
      .frame(outputs[18]),
      .edge_pos_map(map_outputs[34:19]),
      .edge_neg_map(map_outputs[50:35])
  );

endmodule
