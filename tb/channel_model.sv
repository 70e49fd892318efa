// Read-out, trim DAC and multiplexers of one controller, with the checks on its ports.
`timescale 1ns / 1ps

module channel_model #(
    parameter int HOLD_CYCLES = 1100,
    parameter NAME = "channel",
    parameter int SEED = 1
) (
    input  logic       clk,
    input  logic       clk_cmp,
    output logic       rst_n,
    output logic       cmp,
    output logic [3:0] thr,
    input  logic [5:0] dac,
    input  logic       run,
    input  logic       cal,
    input  logic       search,
    input  logic       cal_done,
    input  logic       edge_pos,
    input  logic       edge_neg,
    input  logic       valid,
    input  logic [3:0] addr,
    input  logic       frame,
    input  logic [15:0] edge_pos_map,
    input  logic [15:0] edge_neg_map
);

  // product figures
  localparam int SETTLE_CYCLES = 6;
  localparam int PAIR_CYCLES = 4 + SETTLE_CYCLES;
  localparam int CAL_LIMIT = 100;
  localparam int RELEASE_CYCLES = 16;
  localparam int WAIT_CYCLES = 40;
  localparam logic [5:0] MID_CODE = 6'b100000;
  localparam real LSB_MV = 0.8;
  localparam real LATCH_DELAY_NS = 20.0;

  // The buses were measured within 0.1 mV of the new pixel 5.2 us after an address change
  // (fast corner). Before that the model gives the opposite decision, the worst case, so that
  // any compare taken on an unsettled bus shows in the flags.
  localparam real BUS_SETTLE_NS = 5200.0;

  int failures = 0;
  int calibrations = 0;
  int pairs = 0;
  int fires = 0;
  int reads = 0;
  int longest_calibration = 0;
  int frames = 0;

  real offset_mv = 0.0;
  real response_mv[16];
  realtime address_time = -1.0e9;
  realtime clock_time = 0.0;
  realtime clock_period = 1000.0;
  int seed = SEED;
  int expected_code = 32;
  logic [15:0] pixels_judged = '0;

  // light pattern: responses drawn again at each frame, or one edge moved on by a pixel
  bit moving_edge = 0;
  int edge_pixel = 0;

  // maps as the flags on each valid leave them, cleared by reset
  logic [15:0] expected_pos_map = '0;
  logic [15:0] expected_neg_map = '0;
  bit map_wrong = 0;
  logic [3:0] address_before = '0;

  int cycle = 0;
  int release_cycle = 0;
  int done_cycle = -1;
  int last_valid = -1;
  bit valid_before = 0;
  bit search_seen = 0;
  logic [5:0] search_start;
  bit search_moved = 0;
  bit reported_reset = 0, reported_release = 0, reported_hold_flags = 0, reported_dac = 0;
  bit reported_run = 0, reported_search = 0, reported_address = 0;
  int run_cycle = -1;

  // fire and DAC times, for the decisions that the controller reads
  realtime fire_time = -1.0;
  realtime dac_time = 0.0;
  realtime sampled_fire_time = -1.0;
  realtime sampled_dac_time = 0.0;
  realtime read_fire_time = -1.0;
  logic [5:0] dac_before;
  logic cal_before = 1'b0, done_before = 1'b0;

  initial begin
    rst_n = 1'b0;
    cmp = 1'b0;
    thr = 4'd0;
    for (int pixel = 0; pixel < 16; pixel++) response_mv[pixel] = 0.0;
  end

  // Each check prints its first ten failures, and the summary gives the count of the rest.
  localparam int PRINTED = 10;
  string check_names[32];
  int check_failures[32];
  int checks_failed = 0;

  function automatic void fail(input string check, input string detail);
    int index;
    index = checks_failed;
    for (int known = 0; known < checks_failed; known++) if (check_names[known] == check) index = known;
    if (index == checks_failed) begin
      check_names[index] = check;
      check_failures[index] = 0;
      checks_failed++;
    end
    check_failures[index]++;
    failures++;
    if (check_failures[index] <= PRINTED) $display("FAIL %s %s: %s", NAME, check, detail);
  endfunction

  function automatic void summary();
    for (int index = 0; index < checks_failed; index++)
      if (check_failures[index] > PRINTED)
        $display("FAIL %s %s: %0d failures in all, the first %0d printed", NAME, check_names[index],
                 check_failures[index], PRINTED);
  endfunction

  function automatic int saturate(input int code);
    return code < 0 ? 0 : (code > 63 ? 63 : code);
  endfunction

  // uniform in [0, 1) from the bench's own seed
  function automatic real uniform();
    int draw;
    draw = $random(seed);
    return ((draw & 32'h7fffffff) % 1000000 + 0.37) / 1000000.0;
  endfunction

  // comparator and trim DAC
  // cal shorts the read-out inputs, and search adds half a DAC unit, so the search ends on the
  // code nearest the offset.
  function automatic bit decide(input real response, input int code, input bit shorted, input bit half_unit);
    real level;
    level = offset_mv - LSB_MV * (code - 32);
    if (!shorted) level += response;
    if (half_unit) level += 0.5 * LSB_MV;
    return level > 0.0;
  endfunction

  // the code within half an LSB of the offset, saturated at both ends
  function automatic int nearest_code(input real offset);
    return saturate(32 + int'($ceil(offset / LSB_MV - 0.5)));
  endfunction

  always @(posedge clk) begin
    cycle++;
    clock_period = $realtime - clock_time;
    clock_time = $realtime;
  end

  // StrongARM, fired by the gated clock alone
  // The SR latch holds cmp between fires, so a decision read without a fresh fire is the old one.
  // The multiplexers pass the pixel on addr, and a compare on the buses within BUS_SETTLE_NS of
  // an address move gives the opposite decision.
  always @(posedge clk_cmp) begin
    bit decision;
    int settled;
    fires++;
    fire_time = $realtime;
    decision = decide(response_mv[addr], dac, cal === 1'b1, search === 1'b1);
    if (cal !== 1'b1 && $realtime - address_time < BUS_SETTLE_NS) decision = !decision;
    cmp <= #(LATCH_DELAY_NS) decision;

    settled = int'(($realtime - address_time) / clock_period);
    if (cal_done === 1'b1 && settled < SETTLE_CYCLES + 1)
      fail("address_settle", $sformatf("compare %0d clock periods after addr moved to %0d in cycle %0d", settled,
                                       addr, cycle));
  end

  always @(dac) dac_time = $realtime;
  always @(addr) address_time = $realtime;

  // Responses straddle both compare levels, four pixels on each side of each level, each 0.05
  // to 0.95 LSB away from it. With a moving edge, edge_pixel lies above code + thr and the pixel
  // after it below code - thr, and every other pixel sits midway between the two levels.
  task automatic set_responses();
    real high_level, low_level, level, distance;
    high_level = LSB_MV * (saturate(expected_code + thr) - 32) - offset_mv;
    low_level = LSB_MV * (saturate(expected_code - thr) - 32) - offset_mv;
    for (int pixel = 0; pixel < 16; pixel++) begin
      distance = LSB_MV * (0.05 + 0.9 * uniform());
      if (moving_edge) begin
        if (pixel == edge_pixel) response_mv[pixel] = high_level + distance;
        else if (pixel == edge_pixel + 1) response_mv[pixel] = low_level - distance;
        else response_mv[pixel] = 0.5 * (high_level + low_level);
      end else begin
        level = pixel % 2 == 0 ? high_level : low_level;
        response_mv[pixel] = (pixel / 2) % 2 == 0 ? level + distance : level - distance;
      end
    end
  endtask

  function automatic void check_reset_state(input string when);
    if (dac !== MID_CODE || run !== 1'b0 || cal !== 1'b0 || search !== 1'b0 || cal_done !== 1'b0 || valid !== 1'b0 ||
        addr !== 4'd0 || frame !== 1'b0 || edge_pos_map !== '0 || edge_neg_map !== '0) begin
      fail("reset_state", $sformatf("%s: dac %b run %b cal %b search %b cal_done %b valid %b addr %b frame %b maps %h %h",
                                    when, dac, run, cal, search, cal_done, valid, addr, frame, edge_pos_map,
                                    edge_neg_map));
      reported_reset = 1;
    end
  endfunction

  // Asserts reset a given time after a rising edge, sets the new offset and threshold while it is
  // low, and releases it three cycles later, between clock edges.
  task automatic start(input real offset_lsb, input logic [3:0] threshold, input real assert_ns);
    @(posedge clk);
    #(assert_ns);
    rst_n = 1'b0;
    expected_pos_map = '0;
    expected_neg_map = '0;
    #1;
    reported_reset = 0;
    check_reset_state("at the assertion");

    offset_mv = offset_lsb * LSB_MV;
    thr = threshold;
    expected_code = nearest_code(offset_mv);
    edge_pixel = 0;
    set_responses();
    repeat (3) @(posedge clk);

    #300;
    rst_n = 1'b1;
    release_cycle = cycle;
    done_cycle = -1;
    last_valid = -1;
    search_seen = 0;
    search_moved = 0;
    reported_release = 0;
    reported_hold_flags = 0;
    reported_dac = 0;
    reported_run = 0;
    reported_search = 0;
    reported_address = 0;
    run_cycle = -1;
    calibrations++;
  endtask

  task automatic wait_calibrated();
    bit done = 0;
    for (int count = 0; count < CAL_LIMIT + 20 && !done; count++) begin
      @(negedge clk);
      done = cal_done === 1'b1;
    end
    if (!done) fail("cal_time", $sformatf("no cal_done within %0d cycles of the release", CAL_LIMIT + 20));
  endtask

  task automatic calibrate(input real offset_lsb, input logic [3:0] threshold);
    start(offset_lsb, threshold, 100.0 + 800.0 * uniform());
    wait_calibrated();
  endtask

  task automatic run_pairs(input int count);
    int seen = 0;
    int limit;
    limit = HOLD_CYCLES + PAIR_CYCLES * (count + 2);
    pixels_judged = '0;
    for (int step = 0; step < limit && seen < count; step++) begin
      @(negedge clk);
      if (valid === 1'b1) seen++;
    end
    if (seen < count) fail("no_valid", $sformatf("%0d of %0d valid pulses within %0d cycles", seen, count, limit));
    if (count >= 16 && pixels_judged !== '1)
      fail("pixel_coverage", $sformatf("pixels judged %b in %0d pairs", pixels_judged, count));
  endtask

  // checks on every cycle
  always @(negedge clk) begin
    if (rst_n !== 1'b1) begin
      if (!reported_reset) check_reset_state($sformatf("cycle %0d with rst_n low", cycle));
      valid_before = 0;
    end else begin
      check_run();
      check_calibration();
      check_address();
      check_pair();
      check_scan_levels();
      check_fire();
      valid_before = valid === 1'b1;
    end
    check_maps();

    // The next frame's light arrives after the last pixel's valid, six cycles before pixel 0's
    // first compare.
    if (rst_n === 1'b1 && frame === 1'b1) begin
      frames++;
      if (moving_edge) edge_pixel = (edge_pixel + 1) % 15;
      set_responses();
    end
    address_before = addr;

    // what the controller samples on this edge, for its read on the next rising edge
    sampled_fire_time = fire_time;
    sampled_dac_time = dac_time;
    dac_before = dac;
    cal_before = cal === 1'b1;
    done_before = cal_done === 1'b1;
  end

  // cal rises within three cycles of the release, the synchroniser's two and one more, and stays
  // high until cal_done. run stays low for the bias boost's RELEASE_CYCLES, rises within three
  // more and stays high, and the search's first compare (the cycle before the code first moves)
  // comes at least the rest of the wait after run.
  function automatic void check_run();
    if (run === 1'b1 && run_cycle < 0) run_cycle = cycle;
    if (reported_run) return;
    if (run_cycle >= 0 && run_cycle - release_cycle < RELEASE_CYCLES) begin
      fail("run_early", $sformatf("run high %0d cycles after the release, boost of %0d", run_cycle - release_cycle,
                                  RELEASE_CYCLES));
      reported_run = 1;
    end
    if (run !== 1'b1 && (run_cycle >= 0 || cycle - release_cycle > RELEASE_CYCLES + 3)) begin
      fail("run_release", $sformatf("run %b %0d cycles after the release", run, cycle - release_cycle));
      reported_run = 1;
    end
    if (cal_done !== 1'b1 && cal !== 1'b1 && cycle - release_cycle > 3) begin
      fail("cal_lead", $sformatf("cal %b in cycle %0d, released in cycle %0d", cal, cycle, release_cycle));
      reported_run = 1;
    end
    if (cal === 1'b1 && !search_moved && dac !== MID_CODE &&
        (run_cycle < 0 || cycle - 1 - run_cycle < WAIT_CYCLES - RELEASE_CYCLES)) begin
      fail("run_wait", $sformatf("first compare in cycle %0d, run high since cycle %0d", cycle - 1, run_cycle));
      reported_run = 1;
    end
  endfunction

  function automatic void check_calibration();
    if (search !== (cal === 1'b1 && cal_done !== 1'b1) && !reported_search) begin
      fail("search_line", $sformatf("search %b with cal %b and cal_done %b in cycle %0d", search, cal, cal_done, cycle));
      reported_search = 1;
    end
    if (cal === 1'b1 && !search_seen) begin
      search_seen = 1;
      search_start = dac;
    end
    if (cal === 1'b1 && dac !== MID_CODE) search_moved = 1;
    if (cal_done === 1'b1 && cal === 1'b1 && !reported_release) begin
      fail("cal_release", $sformatf("cal still high with cal_done in cycle %0d", cycle));
      reported_release = 1;
    end
    if (cal_done !== 1'b1 && done_cycle >= 0) begin
      fail("cal_done_held", $sformatf("cal_done fell in cycle %0d without a reset", cycle));
      done_cycle = -1;
    end
    if (cal_done !== 1'b1 || done_cycle >= 0) return;

    done_cycle = cycle;
    if (cycle - release_cycle > longest_calibration) longest_calibration = cycle - release_cycle;
    if (cycle - release_cycle > CAL_LIMIT)
      fail("cal_time", $sformatf("cal_done %0d cycles after the release", cycle - release_cycle));
    if (!search_seen || search_start !== MID_CODE)
      fail("search_start", $sformatf("cal seen %0d, first search code %b", search_seen, search_start));
    if (dac !== 6'(saturate(expected_code + thr)))
      fail("search_code", $sformatf("offset %0.2f LSB, thr %0d: dac %0d at cal_done, %0d expected (code %0d)",
                                    offset_mv / LSB_MV, thr, dac, saturate(expected_code + thr), expected_code));
  endfunction

  // addr stays 0 until the first valid, then steps by one on each valid and on no other edge
  function automatic void check_address();
    if (last_valid < 0 && valid !== 1'b1 && addr !== 4'd0 && !reported_address) begin
      fail("address_idle", $sformatf("addr %b in cycle %0d, %0d cycles after the release", addr, cycle,
                                     cycle - release_cycle));
      reported_address = 1;
    end
    if (valid === 1'b1 ? addr !== address_before + 4'd1 : addr !== address_before)
      fail("address_step", $sformatf("addr from %0d to %0d in cycle %0d, valid %b", address_before, addr, cycle,
                                     valid));
  endfunction

  // The maps must match the flags of every pixel's last valid, and may change only on a valid.
  // A wrong map counts once when it goes wrong and again on each valid that leaves it wrong.
  function automatic void check_maps();
    bit wrong;
    wrong = edge_pos_map !== expected_pos_map || edge_neg_map !== expected_neg_map;
    if (wrong && (!map_wrong || valid === 1'b1))
      fail("edge_map", $sformatf("maps %b %b in cycle %0d, %b %b expected", edge_pos_map, edge_neg_map, cycle,
                                 expected_pos_map, expected_neg_map));
    map_wrong = wrong;
  endfunction

  // the flags on valid belong to the pixel addressed in the cycle before
  function automatic void check_pair();
    bit high, low;
    int pixel;
    pixel = address_before;
    if (frame !== (valid === 1'b1 && pixel == 15))
      fail("frame_pulse", $sformatf("frame %b with valid %b after pixel %0d in cycle %0d", frame, valid, pixel, cycle));
    if (valid !== 1'b1) return;

    if (valid_before) fail("valid_pulse", $sformatf("valid high for a second cycle in cycle %0d", cycle));
    if (done_cycle < 0) begin
      fail("valid_before_cal_done", $sformatf("valid in cycle %0d", cycle));
    end else if (cycle - done_cycle <= HOLD_CYCLES) begin
      fail("hold_valid", $sformatf("valid %0d cycles after cal_done, hold of %0d", cycle - done_cycle, HOLD_CYCLES));
    end else if (last_valid < 0 && cycle - done_cycle != HOLD_CYCLES + PAIR_CYCLES) begin
      fail("first_pair", $sformatf("first valid %0d cycles after cal_done, %0d expected",
                                   cycle - done_cycle, HOLD_CYCLES + PAIR_CYCLES));
    end else if (last_valid >= 0 && cycle - last_valid != PAIR_CYCLES) begin
      fail("pair_period", $sformatf("valid %0d cycles after the last one", cycle - last_valid));
    end
    last_valid = cycle;

    high = decide(response_mv[pixel], saturate(expected_code + thr), 0, 0);
    low = decide(response_mv[pixel], saturate(expected_code - thr), 0, 0);
    if (edge_pos !== high || edge_neg !== !low)
      fail("edge_flags", $sformatf("thr %0d, code %0d, pixel %0d, response %0.2f LSB: pos %b neg %b, %b %b expected",
                                   thr, expected_code, pixel, response_mv[pixel] / LSB_MV,
                                   edge_pos, edge_neg, high, !low));
    expected_pos_map[pixel] = high;
    expected_neg_map[pixel] = !low;
    pixels_judged[pixel] = 1'b1;
    pairs++;
  endfunction

  // DAC at code + thr from cal_done and from each valid, at code - thr for the last two cycles
  // of each pair, and flags low through the hold
  function automatic void check_scan_levels();
    int since, expected;
    if (done_cycle < 0) return;

    if (cycle - done_cycle <= HOLD_CYCLES && (edge_pos !== 1'b0 || edge_neg !== 1'b0) && !reported_hold_flags) begin
      fail("hold_flags", $sformatf("edge_pos %b edge_neg %b %0d cycles after cal_done", edge_pos, edge_neg,
                                   cycle - done_cycle));
      reported_hold_flags = 1;
    end

    since = cycle - (last_valid >= 0 ? last_valid : done_cycle + HOLD_CYCLES);
    if (since >= PAIR_CYCLES || reported_dac) return;
    expected = saturate(since <= SETTLE_CYCLES + 1 ? expected_code + thr : expected_code - thr);
    if (dac !== 6'(expected)) begin
      fail("scan_dac", $sformatf("dac %0d %0d cycles after cal_done, %0d expected (code %0d, thr %0d)",
                                 dac, cycle - done_cycle, expected, expected_code, thr));
      reported_dac = 1;
    end
  endfunction

  // The controller reads a decision on the rising edge after the falling edge that sampled it.
  // Reads are known from the ports: in the search each one moves the DAC or raises cal_done, and
  // in the scan they are the edge_pos capture (SETTLE_CYCLES + 2 edges into the pair) and valid.
  // Each read needs its own fire, taken after the DAC last moved.
  function automatic void check_fire();
    bit search_read, scan_read;
    int since;
    search_read = cal_before && (dac !== dac_before || (cal_done === 1'b1 && !done_before));
    since = cycle - (last_valid >= 0 ? last_valid : done_cycle + HOLD_CYCLES);
    scan_read = done_cycle >= 0 && cycle - done_cycle > HOLD_CYCLES && (valid === 1'b1 || since == SETTLE_CYCLES + 2);
    if (!search_read && !scan_read) return;

    reads++;
    if (sampled_fire_time <= sampled_dac_time || sampled_fire_time <= read_fire_time)
      fail("read_without_fire", $sformatf("%s decision read in cycle %0d: last fire at %0.0f ns, DAC moved at %0.0f ns",
                                          search_read ? "search" : "scan", cycle, sampled_fire_time, sampled_dac_time));
    read_fire_time = sampled_fire_time;
  endfunction

endmodule
