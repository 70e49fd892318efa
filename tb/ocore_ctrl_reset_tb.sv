// Reset test: unknown inputs before and during reset, known outputs from then on, and the
// comparator's gated clock.
`timescale 1ns / 1ps

module ocore_ctrl_reset_tb;
  // hold cut from 1100 cycles to keep the run short
  localparam int HOLD = 20;
  localparam int RUN_CYCLES = 300;
  localparam logic [5:0] TRIP_CODE = 6'd21;
  localparam int PAIR_CYCLES = 10;

  logic clk = 1'bx, rst_n = 1'bx, cmp = 1'bx;
  logic [3:0] thr = 4'bxxxx;
  logic [5:0] dac;
  logic run, cal, cal_done, edge_pos, edge_neg, valid, clk_cmp;

  ocore_ctrl #(.HOLD_CYCLES(HOLD)) dut (.*);

  int failures = 0;
  bit inputs_known = 0;
  bit checking = 0;
  int unknown_cycles[8];
  int first_unknown[8];
  int checked_cycles = 0, done_seen = 0, valids_seen = 0;
  string names[8] = '{"dac", "cal", "cal_done", "edge_pos", "edge_neg", "valid", "run", "clk_cmp"};

  // comparator: outp above outn below the trip code, fired by the gated clock alone
  always @(posedge clk_cmp) if (inputs_known) cmp <= #20 dac < TRIP_CODE;

  always @(negedge clk) begin
    logic unknown[8];
    if (checking) begin
      unknown = '{$isunknown(dac), $isunknown(cal), $isunknown(cal_done), $isunknown(edge_pos),
                  $isunknown(edge_neg), $isunknown(valid), $isunknown(run), $isunknown(clk_cmp)};
      for (int output_index = 0; output_index < 8; output_index++) begin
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

  // gated clock in the high phase
  // clk_cmp is sampled a quarter period after each rising edge of clk. A fire is wanted only in a
  // cycle whose decision the next rising edge reads. With thr above 0 and the trip code far from
  // both ends, those are exactly the edges that move the DAC or raise cal_done, outside reset.
  localparam realtime QUARTER_NS = 250.0;
  localparam realtime HIGH_NS = 500.0;
  bit clock_running = 0;
  bit fired_before = 0, reset_since = 1;
  logic [5:0] dac_before;
  logic done_before;
  int fires = 0, pulses_in_reset = 0;
  realtime fire_start = -1.0;

  // The first 20 are printed, and every one is counted.
  int fire_failures = 0;

  task automatic fire_failure(input string check, input string detail);
    if (fire_failures < 20) $display("FAIL %s: %s", check, detail);
    fire_failures++;
    failures++;
  endtask

  always @(negedge rst_n) reset_since = 1;

  always @(posedge clk) begin
    logic reset_at_edge;
    bit fired, read;
    reset_at_edge = rst_n;
    #(QUARTER_NS);
    if (clock_running) begin
      if ($isunknown(clk_cmp) && checking) begin
        if (unknown_cycles[7] == 0) first_unknown[7] = checked_cycles;
        unknown_cycles[7]++;
      end
      fired = clk_cmp === 1'b1;
      if (fired) fires++;
      read = !reset_since && (dac !== dac_before || (cal_done === 1'b1 && done_before !== 1'b1));
      if (fired && reset_at_edge !== 1'b1)
        fire_failure("stray_fire", $sformatf("clk_cmp high at %0.0f ns with rst_n %b at the rising edge", $realtime,
                                             reset_at_edge));
      if (fired_before && !reset_since && !read)
        fire_failure("stray_fire", $sformatf("fire before %0.0f ns read by no edge", $realtime - QUARTER_NS));
      if (read && !fired_before)
        fire_failure("unfired_read", $sformatf("decision read at %0.0f ns with no fire in the cycle before",
                                               $realtime - QUARTER_NS));
      fired_before = fired;
      dac_before = dac;
      done_before = cal_done;
      reset_since = rst_n !== 1'b1;
    end
  end

  // Every pulse must rise and fall with clk, including one that reset cuts into.
  always @(clk_cmp) begin
    if (clk_cmp === 1'b1) begin
      fire_start = $realtime;
    end else if (clk_cmp === 1'b0 && fire_start >= 0.0) begin
      if ($realtime - fire_start != HIGH_NS || clk !== 1'b0) begin
        fire_failure("fire_width", $sformatf("clk_cmp high for %0.1f ns from %0.1f ns, clk %b at its fall",
                                             $realtime - fire_start, fire_start, clk));
      end
      if (rst_n !== 1'b1) pulses_in_reset++;
      fire_start = -1.0;
    end
  end

  // reset asserted, thr and cmp unknown again while it is low
  task automatic assert_reset();
    rst_n = 1'b0;
    inputs_known = 0;
    cmp = 1'bx;
    thr = 4'bxxxx;
  endtask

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
    for (int output_index = 0; output_index < 8; output_index++) unknown_cycles[output_index] = 0;

    // power-up: reset asserted while clock and inputs are unknown
    #2000 rst_n = 1'b0;
    #1300 clk = 1'b0;
    forever #500 clk = ~clk;
  end

  initial begin
    wait (clk === 1'b0);
    clock_running = 1;
    repeat (4) @(posedge clk);
    run_released(4'd7);

    // reset in the middle of a scan, inputs unknown again while it is low
    #137;
    assert_reset();
    repeat (3) @(posedge clk);
    run_released(4'd3);

    // reset in a fire's high phase, which must leave that pulse whole
    fork
      begin
        @(posedge clk_cmp);
        #200;
        assert_reset();
      end
      begin
        repeat (2 * PAIR_CYCLES) @(posedge clk);
      end
    join_any
    disable fork;
    if (rst_n !== 1'b0) begin
      $display("FAIL reset_in_fire: no fire within %0d cycles of the scan", 2 * PAIR_CYCLES);
      failures++;
    end
    repeat (3) @(posedge clk);
    if (pulses_in_reset == 0) begin
      $display("FAIL reset_in_fire: no pulse ended with rst_n low");
      failures++;
    end
    run_released(4'd5);

    // Reset in the low phase after the enable for a pair's second compare was set. The rising edge
    // that follows must not fire.
    fork
      begin
        @(posedge valid);
        @(posedge clk_cmp);
        repeat (2) @(negedge clk);
        #200;
        assert_reset();
      end
      begin
        repeat (2 * PAIR_CYCLES) @(posedge clk);
      end
    join_any
    disable fork;
    if (rst_n !== 1'b0) begin
      $display("FAIL reset_before_fire: no pair within %0d cycles of the scan", 2 * PAIR_CYCLES);
      failures++;
    end
    repeat (3) @(posedge clk);
    run_released(4'd3);

    for (int output_index = 0; output_index < 8; output_index++) begin
      if (unknown_cycles[output_index] > 0) begin
        $display("FAIL unknown_output %s: X or Z on %0d checked cycles, first at cycle %0d", names[output_index],
                 unknown_cycles[output_index], first_unknown[output_index]);
        failures++;
      end
    end
    $display("checked_cycles = %0d", checked_cycles);
    $display("fires = %0d", fires);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
