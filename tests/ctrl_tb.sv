// Controller testbench with a comparator model: offset of 20.3 LSB, then edge responses.
`timescale 1ns / 1ps

module ctrl_tb;
  // The buses were measured within 0.1 mV only 5.2 us after an address change (fast corner), so
  // the compares on the first five edges after valid see the disturbed input.
  localparam int BUS_SETTLE = 5;

  logic clk = 0, rst_n = 0, cmp = 0;
  logic [3:0] thr = 4'd7;
  logic [5:0] dac;
  logic run, cal, search, cal_done, edge_pos, edge_neg, valid, frame, clk_cmp;
  logic [3:0] addr;
  logic [15:0] edge_pos_map, edge_neg_map;
  real response = 0.0;
  real glitch = 0.0;
  int cycles = 0, released = 0, failures = 0;
  realtime valid_time = -1.0e9;
  int done_cycle = -1, first_valid = -1, last_valid = -1, pair_cycles = -1, early_valids = 0;
  int pos_step = -1;
  int SETTLE, HOLD;
  logic [5:0] last_dac;

  ocore_ctrl dut (.*);

  // the product's own parameters
  initial begin
    SETTLE = dut.SETTLE_CYCLES;
    HOLD = dut.HOLD_CYCLES;
  end

  always #500 clk = ~clk;

  always @(posedge clk) cycles++;
  always @(posedge valid) valid_time = $realtime;

  // bus model: off by glitch for BUS_SETTLE edges after the one that ends valid
  // The comparator fires on the gated clock alone and holds its output between fires.
  always @(posedge clk_cmp) begin
    real level;
    int since_valid;
    since_valid = int'(($realtime - valid_time) / 1000.0) - 1;
    level = 20.3 - dac + response + (since_valid < BUS_SETTLE ? glitch : 0.0);
    #20 cmp <= level > 0;
  end

  // timing monitors
  always @(posedge clk) begin
    #1;
    if (cal_done && done_cycle < 0) done_cycle = cycles;
    if (valid) begin
      if (done_cycle >= 0 && cycles - done_cycle < HOLD) early_valids++;
      if (first_valid < 0) first_valid = cycles;
      else if (pair_cycles < 0) pair_cycles = cycles - last_valid;
      else if (cycles - last_valid != pair_cycles) begin
        $display("FAIL pair of %0d cycles after one of %0d", cycles - last_valid, pair_cycles);
        failures++;
      end
      last_valid = cycles;
    end
    if (pos_step < 0 && last_valid >= 0 && cycles != last_valid && dac != last_dac) pos_step = cycles - last_valid;
    last_dac = dac;
  end

  // Reads the flags on the second valid after the response changes, since the first may close a
  // pair that straddled the change.
  task automatic expect_flags(input real value, input logic pos, input logic neg);
    response = value;
    repeat (2) begin
      @(negedge clk);
      while (!valid) @(negedge clk);
    end
    if (edge_pos !== pos || edge_neg !== neg) begin
      $display("FAIL response %0.1f: edge_pos=%b edge_neg=%b", value, edge_pos, edge_neg);
      failures++;
    end
  endtask

  initial begin
    #3200 rst_n = 1;
    released = cycles;
    wait (cal_done);
    $display("cal_cycles = %0d", cycles - released);
    $display("code = %0d", dut.code);
    glitch = 15.0;
    expect_flags(0.0, 0, 0);
    expect_flags(9.0, 1, 0);
    expect_flags(-9.0, 0, 1);
    expect_flags(3.0, 0, 0);
    glitch = 0.0;

    // either side of the thresholds, code + 6.7 and code - 7.3 in LSB
    expect_flags(7.0, 1, 0);
    expect_flags(6.4, 0, 0);
    expect_flags(-7.6, 0, 1);
    expect_flags(-7.0, 0, 0);

    $display("settle_cycles = %0d", SETTLE);
    $display("hold_cycles = %0d", HOLD);
    $display("first_valid_after_done = %0d", first_valid - done_cycle);
    $display("pair_cycles = %0d", pair_cycles);
    $display("positive_capture = %0d", pos_step);
    $display("early_valids = %0d", early_valids);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
