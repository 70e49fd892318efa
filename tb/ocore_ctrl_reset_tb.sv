// Reset test: unknown inputs before and during reset, known outputs from then on.
`timescale 1ns / 1ps

module ocore_ctrl_reset_tb;
  // hold cut from 1100 cycles to keep the run short
  localparam int HOLD = 20;
  localparam int RUN_CYCLES = 300;
  localparam logic [5:0] TRIP_CODE = 6'd21;

  logic clk = 1'bx, rst_n = 1'bx, cmp = 1'bx;
  logic [3:0] thr = 4'bxxxx;
  logic [5:0] dac;
  logic run, cal, cal_done, edge_pos, edge_neg, valid;

  ocore_ctrl #(.HOLD_CYCLES(HOLD)) dut (.*);

  int failures = 0;
  bit inputs_known = 0;
  bit checking = 0;
  int unknown_cycles[7];
  int first_unknown[7];
  int checked_cycles = 0, done_seen = 0, valids_seen = 0;
  string names[7] = '{"dac", "cal", "cal_done", "edge_pos", "edge_neg", "valid", "run"};

  // comparator: outp above outn below the trip code
  always @(posedge clk) if (inputs_known) cmp <= #20 dac < TRIP_CODE;

  always @(negedge clk) begin
    logic unknown[7];
    if (checking) begin
      unknown = '{$isunknown(dac), $isunknown(cal), $isunknown(cal_done), $isunknown(edge_pos),
                  $isunknown(edge_neg), $isunknown(valid), $isunknown(run)};
      for (int output_index = 0; output_index < 7; output_index++) begin
        if (unknown[output_index]) begin
          if (unknown_cycles[output_index] == 0) first_unknown[output_index] = checked_cycles;
          unknown_cycles[output_index]++;
        end
      end
      checked_cycles++;
      if (cal_done === 1'b1) done_seen++;
      if (valid === 1'b1) valids_seen++;
    end
  end

  task automatic run_released(input logic [3:0] threshold);
    #300;
    thr = threshold;
    inputs_known = 1;
    rst_n = 1'b1;
    checking = 1;
    done_seen = 0;
    valids_seen = 0;
    repeat (RUN_CYCLES) @(posedge clk);
    if (done_seen == 0) begin
      $display("FAIL reset_run: no cal_done within %0d cycles of the release", RUN_CYCLES);
      failures++;
    end
    if (valids_seen < 4) begin
      $display("FAIL reset_run: %0d valid pulses within %0d cycles of the release", valids_seen, RUN_CYCLES);
      failures++;
    end
  endtask

  initial begin
    for (int output_index = 0; output_index < 7; output_index++) unknown_cycles[output_index] = 0;

    // power-up: reset asserted while clock and inputs are unknown
    #2000 rst_n = 1'b0;
    #1300 clk = 1'b0;
    forever #500 clk = ~clk;
  end

  initial begin
    wait (clk === 1'b0);
    repeat (4) @(posedge clk);
    run_released(4'd7);

    // reset in the middle of a scan, inputs unknown again while it is low
    #137;
    rst_n = 1'b0;
    inputs_known = 0;
    cmp = 1'bx;
    thr = 4'bxxxx;
    repeat (3) @(posedge clk);
    run_released(4'd3);

    for (int output_index = 0; output_index < 7; output_index++) begin
      if (unknown_cycles[output_index] > 0) begin
        $display("FAIL unknown_output %s: X or Z on %0d checked cycles, first at cycle %0d", names[output_index],
                 unknown_cycles[output_index], first_unknown[output_index]);
        failures++;
      end
    end
    $display("checked_cycles = %0d", checked_cycles);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
