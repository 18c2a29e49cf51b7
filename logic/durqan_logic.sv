// Durqan calibration logic

module durqan_logic #(
  // clocks a rotation at 4.092 MHz, in 1/256 clock (30.547)
  parameter int TARGET_CLOCKS = 7820,
  parameter int TARGET_FRACTION = 8,
  parameter int MIN_QUADRANTS = 67,
  parameter int START_CLOCKS = 1266,
  parameter int KICK_CLOCKS = 2,
  parameter int KICK_WAIT_CLOCKS = 64,
  parameter int SETTLE_CLOCKS = 32,
  parameter int WINDOW_CLOCKS = 2048,
  parameter int FLUSH_CLOCKS = 512
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cal_bypass,
  input  logic [4:0] trim_in,
  input  logic       qi,
  input  logic       qq,
  output logic       dout_i,
  output logic       dout_q,
  output logic       hold,
  output logic       cal,
  output logic       kick,
  output logic       cal_done,
  output logic       cal_error,
  output logic [4:0] code
);

  localparam int COUNT_WIDTH = 11;
  localparam int QUADRANT_WIDTH = 13;
  localparam int SPAN_T_WIDTH = 25;
  localparam int RATE_WIDTH = 26;
  localparam int PAIR_WIDTH = 38;
  localparam int SLOPE_WIDTH = RATE_WIDTH + 1;
  localparam logic signed [QUADRANT_WIDTH-1:0] MIN_NET = QUADRANT_WIDTH'(MIN_QUADRANTS);
  localparam logic [4:0] MIDDLE_CODE = 5'd16;

  typedef enum logic [2:0] {
    RELEASE,
    START,
    KICK,
    KICK_WAIT,
    SETTLE,
    WINDOW,
    FLUSH,
    DONE
  } state_t;

  // The sixth window times the final code's upper neighbour, or code 0 when no bit was kept.
  typedef enum logic [1:0] {
    SEARCH,
    NEIGHBOUR,
    ZERO
  } pass_t;

  logic [1:0] reset_sync;
  logic reset_n;
  state_t state;
  pass_t pass;
  logic bypass;
  logic [COUNT_WIDTH-1:0] count;
  logic decide;
  logic [4:0] trial_bit;
  logic [4:0] kept;

  // quadrant count
  logic [1:0] quadrant;
  logic signed [QUADRANT_WIDTH-1:0] net;
  logic signed [QUADRANT_WIDTH-1:0] high_mark;
  logic timing;

  // running sums since the first rising I crossing, and their values at the last one
  logic [COUNT_WIDTH-1:0] span_run;
  logic [COUNT_WIDTH-1:0] span;
  logic [SPAN_T_WIDTH-1:0] span_t_run;
  logic [SPAN_T_WIDTH-1:0] span_t;
  logic signed [RATE_WIDTH-1:0] rate_run;
  logic signed [RATE_WIDTH-1:0] rate;
  logic signed [PAIR_WIDTH-1:0] pair_run;
  logic signed [PAIR_WIDTH-1:0] pair;

  // reference window: the last kept code
  logic signed [SLOPE_WIDTH-1:0] reference_slope;
  logic [SPAN_T_WIDTH-1:0] reference_span_t;

  logic [1:0] quadrant_next;
  logic [1:0] quadrant_step;
  logic signed [QUADRANT_WIDTH-1:0] net_next;
  logic crossing;
  logic window_fails;
  logic rate_at_target;
  logic pair_past_target;
  logic [4:0] kept_next;
  logic [COUNT_WIDTH-1:0] span_next;
  logic [SPAN_T_WIDTH-1:0] span_t_next;
  logic signed [RATE_WIDTH-1:0] rate_next;
  logic signed [PAIR_WIDTH-1:0] pair_next;

  // step the quadrant of (sign I, sign Q), counter-clockwise forward
  assign quadrant_next = {~dout_q, dout_i ^ dout_q};
  assign quadrant_step = quadrant_next - quadrant;
  always_comb begin
    net_next = net;
    if (quadrant_step == 2'd1) net_next = net + 1'b1;
    else if (quadrant_step == 2'd3) net_next = net - 1'b1;
  end

  // A rising I crossing is a forward step into (+, -) that takes the net count to a new high, so
  // comparator chatter at a crossing is counted once.
  assign crossing = state == WINDOW && quadrant_step == 2'd1 && quadrant_next == 2'd3
                    && net_next > high_mark;

  // judge the window
  // rate = rotations x target - span, so the rotation is at or above the target when rate >= 0.
  // pair = target (rotations x reference span + reference rotations x span) - 2 span x reference span,
  // positive when the two codes' rates average above the target and the slower code is nearer.
  assign window_fails = net < MIN_NET;
  assign rate_at_target = !rate[RATE_WIDTH-1];
  assign pair_past_target = !pair[PAIR_WIDTH-1] && pair != '0;
  assign kept_next = rate_at_target ? code : kept;

  // add one clock, and one rotation at each later crossing
  always_comb begin
    span_next = span_run + 1'b1;
    span_t_next = span_t_run + SPAN_T_WIDTH'(TARGET_CLOCKS);
    rate_next = rate_run - RATE_WIDTH'(1 << TARGET_FRACTION);
    pair_next = pair_run + PAIR_WIDTH'(reference_slope);
    if (crossing) begin
      rate_next = rate_next + RATE_WIDTH'(TARGET_CLOCKS);
      pair_next = pair_next + PAIR_WIDTH'(reference_span_t);
    end
  end

  // synchronise the reset's release, so that every register leaves reset on the same edge
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else reset_sync <= {reset_sync[0], 1'b1};
  assign reset_n = reset_sync[1];

  // sample the bits
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      dout_i <= 1'b0;
      dout_q <= 1'b0;
    end else begin
      dout_i <= qi;
      dout_q <= qq;
    end

  // count quadrants and sum over the window
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      quadrant <= '0;
      net <= '0;
      high_mark <= '0;
      timing <= 1'b0;
      span_run <= '0;
      span <= '0;
      span_t_run <= '0;
      span_t <= '0;
      rate_run <= '0;
      rate <= '0;
      pair_run <= '0;
      pair <= '0;
    end else begin
      quadrant <= quadrant_next;

      // clear ahead of each window
      if (state != WINDOW) begin
        net <= '0;
        high_mark <= '0;
        timing <= 1'b0;
        if (state == SETTLE && count == COUNT_WIDTH'(1)) begin
          span_run <= '0;
          span <= '0;
          span_t_run <= '0;
          span_t <= '0;
          rate_run <= '0;
          rate <= '0;
          pair_run <= '0;
          pair <= '0;
        end
      end else begin
        net <= net_next;
        if (net_next > high_mark) high_mark <= net_next;

        // start timing at the first crossing
        if (crossing && !timing) timing <= 1'b1;

        // latch the sums at each later crossing
        if (timing) begin
          if (crossing) begin
            span <= span_next;
            span_t <= span_t_next;
            rate <= rate_next;
            pair <= pair_next;
          end
          span_run <= span_next;
          span_t_run <= span_t_next;
          rate_run <= rate_next;
          pair_run <= pair_next;
        end
      end
    end

  // run the sequence and the search
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state <= RELEASE;
      pass <= SEARCH;
      bypass <= 1'b0;
      count <= '0;
      decide <= 1'b0;
      trial_bit <= 5'b10000;
      kept <= '0;
      reference_slope <= '0;
      reference_span_t <= '0;
      hold <= 1'b1;
      cal <= 1'b0;
      kick <= 1'b0;
      cal_done <= 1'b0;
      cal_error <= 1'b0;
      code <= MIDDLE_CODE;
    end else begin
      count <= count - 1'b1;

      case (state)
        // release hold, and enter calibration unless bypassed
        RELEASE: begin
          hold <= 1'b0;
          if (cal_bypass) begin
            bypass <= 1'b1;
            code <= trim_in;
            cal_done <= 1'b1;
            state <= DONE;
          end else begin
            cal <= 1'b1;
            count <= COUNT_WIDTH'(START_CLOCKS - 1);
            state <= START;
          end
        end

        START:
          if (count == '0) begin
            kick <= 1'b1;
            count <= COUNT_WIDTH'(KICK_CLOCKS - 1);
            state <= KICK;
          end

        KICK:
          if (count == '0) begin
            kick <= 1'b0;
            count <= COUNT_WIDTH'(KICK_WAIT_CLOCKS - 1);
            state <= KICK_WAIT;
          end

        KICK_WAIT:
          if (count == '0) begin
            count <= COUNT_WIDTH'(SETTLE_CLOCKS - 1);
            state <= SETTLE;
          end

        // take the last window's decision on the first settling clock
        SETTLE: begin
          decide <= 1'b0;
          if (decide) begin
            if (window_fails) begin
              code <= MIDDLE_CODE;
              cal_error <= 1'b1;
              cal <= 1'b0;
              count <= COUNT_WIDTH'(FLUSH_CLOCKS - 2);
              state <= FLUSH;
            end else
              case (pass)
                SEARCH: begin
                  kept <= kept_next;
                  if (rate_at_target || trial_bit[0] && kept == '0) begin
                    reference_slope <= SLOPE_WIDTH'(rate) - (SLOPE_WIDTH'(span) << TARGET_FRACTION);
                    reference_span_t <= span_t;
                  end

                  // trial of the next bit
                  if (!trial_bit[0]) begin
                    trial_bit <= trial_bit >> 1;
                    code <= kept_next | (trial_bit >> 1);
                  end

                  // all bits kept: the target lies beyond code 31
                  else if (rate_at_target && code == 5'd31) begin
                    cal_error <= rate != '0;
                    cal <= 1'b0;
                    count <= COUNT_WIDTH'(FLUSH_CLOCKS - 2);
                    state <= FLUSH;
                  end

                  // last bit kept: time the upper neighbour
                  else if (rate_at_target) begin
                    code <= code + 1'b1;
                    pass <= NEIGHBOUR;
                  end

                  // no bit kept: time code 0
                  else if (kept == '0) begin
                    code <= '0;
                    pass <= ZERO;
                  end

                  // last bit dropped: this window timed the neighbour against the kept code
                  else begin
                    if (!pair_past_target) code <= kept;
                    cal <= 1'b0;
                    count <= COUNT_WIDTH'(FLUSH_CLOCKS - 2);
                    state <= FLUSH;
                  end
                end

                NEIGHBOUR: begin
                  if (!pair_past_target) code <= code - 1'b1;
                  cal <= 1'b0;
                  count <= COUNT_WIDTH'(FLUSH_CLOCKS - 2);
                  state <= FLUSH;
                end

                // code 0 below the target: the target lies beyond code 0
                default: begin
                  if (!rate_at_target) cal_error <= 1'b1;
                  else if (pair_past_target) code <= 5'd1;
                  cal <= 1'b0;
                  count <= COUNT_WIDTH'(FLUSH_CLOCKS - 2);
                  state <= FLUSH;
                end
              endcase
          end else if (count == '0) begin
            count <= COUNT_WIDTH'(WINDOW_CLOCKS - 1);
            state <= WINDOW;
          end
        end

        WINDOW:
          if (count == '0) begin
            decide <= 1'b1;
            count <= COUNT_WIDTH'(SETTLE_CLOCKS - 1);
            state <= SETTLE;
          end

        FLUSH:
          if (count == '0) begin
            cal_done <= 1'b1;
            state <= DONE;
          end

        // conversion; a bypassed code follows trim_in
        default: begin
          count <= count;
          if (bypass) code <= trim_in;
        end
      endcase
    end

endmodule
