// Reset test: unknown inputs before and during reset, reset values at once, known outputs from then
// on, and the comparator's gated clock.
`timescale 1ns / 1ps

module ocore_ctrl_reset_tb;
  // hold cut from 1100 cycles to keep the run short
  localparam int HOLD = 20;
  localparam int RUN_CYCLES = 300;
  localparam logic [5:0] TRIP_CODE = 6'd21;
  localparam int PAIR_CYCLES = 10;
  localparam int OUTPUTS = 13;

  logic clk = 1'bx, rst_n = 1'bx, cmp = 1'bx;
  logic [3:0] thr = 4'bxxxx;
  logic [5:0] dac;
  logic run, cal, search, cal_done, edge_pos, edge_neg, valid, frame, clk_cmp;
  logic [3:0] addr;
  logic [15:0] edge_pos_map, edge_neg_map;

  ocore_ctrl #(.HOLD_CYCLES(HOLD)) dut (.*);

  int failures = 0;
  bit inputs_known = 0;
  bit checking = 0;
  int unknown_cycles[OUTPUTS];
  int first_unknown[OUTPUTS];
  int checked_cycles = 0, done_seen = 0, valids_seen = 0, frames_seen = 0;
  string names[OUTPUTS] = '{"dac", "cal", "cal_done", "edge_pos", "edge_neg", "valid", "run", "clk_cmp", "search",
                            "addr", "frame", "edge_pos_map", "edge_neg_map"};

  // comparator, fired by the gated clock alone
  // outp is above outn below the trip code. In the scan the trip code moves with the pixel, 12
  // codes up on pixels 1, 5, 9 and 13 and down on pixels 3, 7, 11 and 15, so those pixels set
  // the maps' bits. Pixel 0 keeps the trip code of the search.
  function automatic int trip_code(input logic [3:0] pixel);
    return TRIP_CODE + (pixel[0] ? (pixel[1] ? -12 : 12) : 0);
  endfunction

  always @(posedge clk_cmp) if (inputs_known) cmp <= #20 dac < trip_code(addr);

  always @(negedge clk) begin
    logic unknown[OUTPUTS];
    if (checking) begin
      unknown = '{$isunknown(dac), $isunknown(cal), $isunknown(cal_done), $isunknown(edge_pos),
                  $isunknown(edge_neg), $isunknown(valid), $isunknown(run), $isunknown(clk_cmp),
                  $isunknown(search), $isunknown(addr), $isunknown(frame), $isunknown(edge_pos_map),
                  $isunknown(edge_neg_map)};
      for (int output_index = 0; output_index < OUTPUTS; output_index++) begin
        if (unknown[output_index]) begin
          if (unknown_cycles[output_index] == 0) first_unknown[output_index] = checked_cycles;
          unknown_cycles[output_index]++;
        end
      end
      checked_cycles++;
      if (cal_done === 1'b1) done_seen++;
      if (valid === 1'b1) valids_seen++;
      if (frame === 1'b1) frames_seen++;
    end
  end

  // reset values, 1 ns after every assertion of reset and on each falling edge while it is low
  // clk_cmp is left out, since a fire under way must finish.
  int reset_checks = 0, reset_failures = 0;

  function automatic void check_reset_values(input string when);
    reset_checks++;
    if (dac !== 6'd32 || {run, cal, search, cal_done, edge_pos, edge_neg, valid, frame} !== '0 || addr !== '0 ||
        edge_pos_map !== '0 || edge_neg_map !== '0) begin
      if (reset_failures < 20)
        $display("FAIL reset_value: %s, dac %b run %b cal %b search %b cal_done %b flags %b%b valid %b addr %b frame %b maps %h %h",
                 when, dac, run, cal, search, cal_done, edge_pos, edge_neg, valid, addr, frame, edge_pos_map,
                 edge_neg_map);
      reset_failures++;
      failures++;
    end
  endfunction

  always @(negedge rst_n) begin
    #1;
    if (rst_n === 1'b0) check_reset_values($sformatf("%0.0f ns, 1 ns after the assertion", $realtime));
  end

  always @(negedge clk) if (rst_n === 1'b0) check_reset_values($sformatf("falling edge at %0.0f ns in reset", $realtime));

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
    frames_seen = 0;
    repeat (RUN_CYCLES) @(posedge clk);
    if (done_seen == 0) begin
      $display("FAIL reset_run: no cal_done within %0d cycles of the release", RUN_CYCLES);
      failures++;
    end
    if (valids_seen < 4) begin
      $display("FAIL reset_run: %0d valid pulses within %0d cycles of the release", valids_seen, RUN_CYCLES);
      failures++;
    end
    if (frames_seen == 0) begin
      $display("FAIL reset_run: no frame within %0d cycles of the release", RUN_CYCLES);
      failures++;
    end
  endtask

  // Reset asserted once in each cycle from the release to the end of the second frame, at a point
  // in the cycle that moves by 137 ns each time. The maps are full from the first frame on.
  localparam int SWEEP_CYCLES = 400;
  int sweep_resets = 0, resets_on_maps = 0;

  task automatic reset_sweep(input logic [3:0] threshold);
    for (int cycle = 0; cycle < SWEEP_CYCLES; cycle++) begin
      #300;
      thr = threshold;
      inputs_known = 1;
      rst_n = 1'b1;
      repeat (cycle + 1) @(posedge clk);
      #((137 * cycle) % 1000);
      if (edge_pos_map !== '0 && edge_neg_map !== '0) resets_on_maps++;
      assert_reset();
      sweep_resets++;
      repeat (3) @(posedge clk);
    end
    if (resets_on_maps == 0) begin
      $display("FAIL reset_sweep: no reset found both maps set");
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

    assert_reset();
    repeat (3) @(posedge clk);
    reset_sweep(4'd6);
    run_released(4'd6);

    for (int output_index = 0; output_index < OUTPUTS; output_index++) begin
      if (unknown_cycles[output_index] > 0) begin
        $display("FAIL unknown_output %s: X or Z on %0d checked cycles, first at cycle %0d", names[output_index],
                 unknown_cycles[output_index], first_unknown[output_index]);
        failures++;
      end
    end
    $display("checked_cycles = %0d", checked_cycles);
    $display("fires = %0d", fires);
    $display("sweep_resets = %0d", sweep_resets);
    $display("resets_on_maps = %0d", resets_on_maps);
    $display("reset_checks = %0d", reset_checks);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
