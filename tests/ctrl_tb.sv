// Controller testbench with a comparator model: offset of 20.3 LSB, then edge responses.
`timescale 1ns / 1ps

module ctrl_tb;
  logic clk = 0, rst_n = 0, cmp = 0;
  logic [3:0] thr = 4'd7;
  logic [5:0] dac;
  logic cal, cal_done, edge_pos, edge_neg, valid;
  real response = 0.0;
  int cycles = 0, released = 0, failures = 0;

  ocore_ctrl dut (.*);

  always #500 clk = ~clk;
  always @(posedge clk) cycles++;

  // a higher code lowers outp - outn; the latch answers 20 ns after the edge
  always @(posedge clk) #20 cmp <= (20.3 - dac + response) > 0;

  task automatic expect_flags(input real value, input logic pos, input logic neg);
    response = value;
    repeat (8) @(posedge clk);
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
    expect_flags(9.0, 1, 0);
    expect_flags(-9.0, 0, 1);
    expect_flags(3.0, 0, 0);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
