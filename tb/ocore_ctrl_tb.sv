// Self-checking controller bench: trim search, edge flags and maps, scan timing, power-up hold, resets.
`timescale 1ns / 1ps

module ocore_ctrl_tb;
  // Most power-ups use a hold of 20 cycles instead of 1100 to keep the run short. The product
  // controller below keeps the RTL's own hold and is checked against 1100.
  localparam int SHORT_HOLD = 20;
  localparam int PRODUCT_HOLD = 1100;

  logic clk = 1'b0;
  always #500 clk = ~clk;

  // short hold
  logic short_rst_n, short_cmp, short_run, short_cal, short_search, short_done, short_pos, short_neg, short_valid;
  logic short_frame, short_clk_cmp;
  logic [3:0] short_thr, short_addr;
  logic [5:0] short_dac;
  logic [15:0] short_pos_map, short_neg_map;

  ocore_ctrl #(.HOLD_CYCLES(SHORT_HOLD)) short_ctrl (
      .clk(clk), .rst_n(short_rst_n), .cmp(short_cmp), .thr(short_thr), .dac(short_dac), .run(short_run), .cal(short_cal),
      .search(short_search), .cal_done(short_done), .edge_pos(short_pos), .edge_neg(short_neg), .valid(short_valid),
      .addr(short_addr), .frame(short_frame), .edge_pos_map(short_pos_map), .edge_neg_map(short_neg_map),
      .clk_cmp(short_clk_cmp)
  );

  channel_model #(.HOLD_CYCLES(SHORT_HOLD), .NAME("short_hold"), .SEED(1)) short_hold (
      .clk(clk), .rst_n(short_rst_n), .cmp(short_cmp), .thr(short_thr), .dac(short_dac), .run(short_run), .cal(short_cal),
      .search(short_search), .cal_done(short_done), .edge_pos(short_pos), .edge_neg(short_neg), .valid(short_valid),
      .addr(short_addr), .frame(short_frame), .edge_pos_map(short_pos_map), .edge_neg_map(short_neg_map),
      .clk_cmp(short_clk_cmp)
  );

  // product hold
  logic product_rst_n, product_cmp, product_run, product_cal, product_search, product_done, product_pos, product_neg;
  logic product_valid, product_frame, product_clk_cmp;
  logic [3:0] product_thr, product_addr;
  logic [5:0] product_dac;
  logic [15:0] product_pos_map, product_neg_map;

  ocore_ctrl product_ctrl (
      .clk(clk), .rst_n(product_rst_n), .cmp(product_cmp), .thr(product_thr), .dac(product_dac), .run(product_run),
      .cal(product_cal), .search(product_search), .cal_done(product_done), .edge_pos(product_pos),
      .edge_neg(product_neg), .valid(product_valid), .addr(product_addr), .frame(product_frame),
      .edge_pos_map(product_pos_map), .edge_neg_map(product_neg_map), .clk_cmp(product_clk_cmp)
  );

  channel_model #(.HOLD_CYCLES(PRODUCT_HOLD), .NAME("product"), .SEED(2)) product (
      .clk(clk), .rst_n(product_rst_n), .cmp(product_cmp), .thr(product_thr), .dac(product_dac), .run(product_run),
      .cal(product_cal), .search(product_search), .cal_done(product_done), .edge_pos(product_pos),
      .edge_neg(product_neg), .valid(product_valid), .addr(product_addr), .frame(product_frame),
      .edge_pos_map(product_pos_map), .edge_neg_map(product_neg_map), .clk_cmp(product_clk_cmp)
  );

  int seed = 3;

  function automatic real uniform();
    int draw;
    draw = $random(seed);
    return ((draw & 32'h7fffffff) % 1000000 + 0.37) / 1000000.0;
  endfunction

  // Offsets in LSB from mid code. The sweep steps by a quarter LSB from 0.1, so no offset falls
  // on a decision level of the search.
  task automatic search_sweep();
    for (int step = 0; step < 288; step++) short_hold.calibrate(-36.0 + 0.1 + 0.25 * step, 4'd0);
    for (int trial = 0; trial < 64; trial++) short_hold.calibrate(-36.0 + 72.0 * uniform(), 4'd0);
  endtask

  // mid range, then near each end so that code + thr and code - thr saturate, two frames each
  task automatic threshold_sweep();
    for (int threshold = 0; threshold < 16; threshold++) begin
      short_hold.calibrate(-24.0 + 48.0 * uniform(), threshold);
      short_hold.run_pairs(32);
      short_hold.calibrate(-31.4 + 2.0 * uniform(), threshold);
      short_hold.run_pairs(32);
      short_hold.calibrate(29.4 + 2.0 * uniform(), threshold);
      short_hold.run_pairs(32);
    end
  endtask

  // one edge, a pixel further on in each of 16 frames
  task automatic moving_edge();
    short_hold.moving_edge = 1;
    short_hold.calibrate(-6.8, 4'd4);
    short_hold.run_pairs(16 * 16);
    short_hold.moving_edge = 0;
  endtask

  // Each new offset lies at least 20 LSB from the old one, so a search that does not start afresh
  // ends on the wrong code. Each reset comes 1 to 15 pairs into the second frame, with both maps
  // filled by the first.
  task automatic reset_trials();
    real first, second, swap;
    for (int trial = 0; trial < 8; trial++) begin
      first = -25.0 + 10.0 * uniform();
      second = 5.0 + 20.0 * uniform();
      if (trial % 2 == 1) begin
        swap = first;
        first = second;
        second = swap;
      end
      short_hold.calibrate(first, 4'(2 * trial + 1));
      short_hold.run_pairs(17 + 2 * trial);
      short_hold.calibrate(second, 4'(2 * trial + 1));
      short_hold.run_pairs(16);
    end

    // in the middle of the search
    short_hold.start(-12.3, 4'd5, 250.0);
    repeat (48) @(posedge clk);
    short_hold.calibrate(17.6, 4'd5);
    short_hold.run_pairs(16);

    // in the bias boost, with run still low
    short_hold.start(21.7, 4'd3, 250.0);
    repeat (9) @(posedge clk);
    short_hold.calibrate(-14.2, 4'd3);
    short_hold.run_pairs(16);
  endtask

  task automatic product_power_up();
    product.calibrate(4.3, 4'd7);
    product.run_pairs(32);
  endtask

  initial begin
    fork
      begin
        search_sweep();
        threshold_sweep();
        moving_edge();
        reset_trials();
      end
      product_power_up();
    join

    short_hold.summary();
    product.summary();
    $display("calibrations = %0d", short_hold.calibrations + product.calibrations);
    $display("pairs = %0d", short_hold.pairs + product.pairs);
    $display("frames = %0d", short_hold.frames + product.frames);
    $display("fires = %0d", short_hold.fires + product.fires);
    $display("reads = %0d", short_hold.reads + product.reads);
    $display("cal_cycles = %0d", short_hold.longest_calibration > product.longest_calibration ?
             short_hold.longest_calibration : product.longest_calibration);
    $display("failures = %0d", short_hold.failures + product.failures);
    $finish;
  end
endmodule
