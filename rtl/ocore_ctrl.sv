// Trim search and edge decisions of the OCORE read-out.
// After reset release the controller raises cal, which ties the read-out inputs to vref, and keeps
// run low for RELEASE_CYCLES while the channel boosts its bias lines with the level replica parked.
// It then raises run, waits for the lines and the replica to settle, and finds the 6-bit trim code
// MSB first. After cal_done it holds valid low while the row settles from power-up, then compares the
// addressed pixel at code + thr and at code - thr, pair after pair, with a valid pulse once both
// flags of a pair are fresh. The address steps through the row at each valid, the flags of the whole
// row are kept in two maps, and frame comes with the last pixel's valid. The StrongARM's clock
// (clk_cmp) is clk gated down to the rising edges whose decision the logic reads, the search's
// trials and the two compares of each pair.
`timescale 1ns / 1ps

module ocore_ctrl #(
    // Reset may be released as the supply arrives, so the bias boost gets its own 16 cycles
    // after the release. The replica, released at run, settles within about 10 cycles on its 3 nA,
    // and the boosted lines come back to their own diodes within about 20, so the search starts
    // 24 cycles after run.
    parameter int RELEASE_CYCLES = 16,
    parameter int WAIT_CYCLES = 40,
    parameter int SETTLE_CYCLES = 6,
    parameter int HOLD_CYCLES = 1100
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cmp,
    input  logic [3:0]  thr,
    output logic [5:0]  dac,
    output logic        run,
    output logic        cal,
    output logic        search,
    output logic        cal_done,
    output logic        edge_pos,
    output logic        edge_neg,
    output logic        valid,
    output logic [3:0]  addr,
    output logic        frame,
    output logic [15:0] edge_pos_map,
    output logic [15:0] edge_neg_map,
    output logic        clk_cmp
);

  localparam logic [5:0] MID_CODE = 6'b100000;
  localparam int PAIR_CYCLES = 4 + SETTLE_CYCLES;
  localparam int COUNT_BITS = $clog2(WAIT_CYCLES > HOLD_CYCLES ? WAIT_CYCLES + 1 : HOLD_CYCLES + 1);
  localparam int PHASE_BITS = $clog2(PAIR_CYCLES);

  typedef enum logic [1:0] {
    WAIT,
    SEARCH,
    HOLD,
    SCAN
  } state_t;

  state_t state;
  logic [1:0] reset_sync;
  logic reset_n;
  logic [COUNT_BITS-1:0] count;
  logic [5:0] code;
  logic [2:0] bit_index;
  logic [PHASE_BITS-1:0] phase;
  logic cmp_sampled;
  logic cmp_enable;

  // reset: asserted at once, released on the clock
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end
  assign reset_n = reset_sync[1];


  // The StrongARM fires on the rising edge and its SR latch holds through the low phase,
  // so the decision is taken on the falling edge, well clear of the latch delay.
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) cmp_sampled <= 1'b0;
    else cmp_sampled <= cmp;
  end

  // comparator clock gate
  // The enable is set on the falling edge for the rising edge whose decision the next rising
  // edge reads. The kit cell is instantiated by name, since the flow's own clock-gate wrapper is
  // a plain wire unless the flow defines it. Its latch holds the enable through the high phase,
  // so a reset asserted during a fire leaves that pulse whole.
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) cmp_enable <= 1'b0;
    else
      cmp_enable <= (state == SEARCH && phase == '0) ||
                    (state == SCAN && (phase == PHASE_BITS'(SETTLE_CYCLES) || phase == PHASE_BITS'(PAIR_CYCLES - 2)));
  end

  sky130_fd_sc_hd__dlclkp_1 cmp_clock_gate (
      .CLK (clk),
      .GATE(cmp_enable),
      .GCLK(clk_cmp)
  );

  function automatic logic [5:0] offset_code(input logic [5:0] base, input logic [3:0] step, input logic up);
    logic [6:0] sum;
    if (up) begin
      sum = {1'b0, base} + {3'b000, step};
      return sum[6] ? 6'd63 : sum[5:0];
    end
    return (base < {2'b00, step}) ? 6'd0 : base - {2'b00, step};
  endfunction

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state     <= WAIT;
      count     <= '0;
      code      <= '0;
      bit_index <= 3'd5;
      phase     <= '0;
      dac       <= MID_CODE;
      run       <= 1'b0;
      cal       <= 1'b0;
      search    <= 1'b0;
      cal_done  <= 1'b0;
      edge_pos  <= 1'b0;
      edge_neg  <= 1'b0;
      valid     <= 1'b0;
      addr      <= '0;
      frame     <= 1'b0;
      edge_pos_map <= '0;
      edge_neg_map <= '0;
    end else begin
      valid <= 1'b0;
      frame <= 1'b0;
      case (state)

        // bias boost, then settling, with the read-out inputs already on vref
        // The pair's gates come from the parked row's level, about 0.9 V below vref, and the
        // charge that they take from vref upsets the replica for about 10 us. cal rises at the
        // start of the wait, so the replica has made it up by the first compare.
        // search switches the trim DAC's half unit. It follows cal here but stays a register of its
        // own, because a per-pixel search will run with cal low.
        WAIT: begin
          count  <= count + 1'b1;
          cal    <= 1'b1;
          search <= 1'b1;
          if (count == COUNT_BITS'(RELEASE_CYCLES - 1)) run <= 1'b1;
          if (count == COUNT_BITS'(WAIT_CYCLES - 1)) begin
            state     <= SEARCH;
            code      <= '0;
            bit_index <= 3'd5;
            phase     <= '0;
            dac       <= MID_CODE;
          end
        end

        // binary search, two cycles a bit
        SEARCH: begin
          phase <= phase + 1'b1;
          if (phase[0]) begin
            logic [5:0] kept;
            kept = cmp_sampled ? dac : code;
            code  <= kept;
            phase <= '0;
            if (bit_index == 0) begin
              state    <= HOLD;
              count    <= '0;
              cal      <= 1'b0;
              search   <= 1'b0;
              cal_done <= 1'b1;
              dac      <= offset_code(kept, thr, 1'b1);
            end else begin
              bit_index <= bit_index - 1'b1;
              dac       <= kept | (6'b000001 << (bit_index - 1'b1));
            end
          end
        end

        // The receptors settle from the start-up only after cal_done releases them, so no
        // compare counts until the row has had HOLD_CYCLES to get there.
        HOLD: begin
          count <= count + 1'b1;
          if (count == COUNT_BITS'(HOLD_CYCLES - 1)) begin
            state <= SCAN;
            phase <= '0;
          end
        end

        // edge compares: settling, code + thr, then code - thr
        // The address moves on the edge that raises valid, so the next pixel settles from there
        // and the flags on valid belong to the pixel addressed before it.
        SCAN: begin
          phase <= phase + 1'b1;
          if (phase == PHASE_BITS'(SETTLE_CYCLES + 1)) begin
            edge_pos <= cmp_sampled;
            dac      <= offset_code(code, thr, 1'b0);
          end
          if (phase == PHASE_BITS'(PAIR_CYCLES - 1)) begin
            edge_neg <= !cmp_sampled;
            valid    <= 1'b1;
            dac      <= offset_code(code, thr, 1'b1);
            phase    <= '0;
            edge_pos_map[addr] <= edge_pos;
            edge_neg_map[addr] <= !cmp_sampled;
            frame    <= addr == 4'd15;
            addr     <= addr + 1'b1;
          end
        end

        default: state <= WAIT;
      endcase
    end
  end

endmodule
