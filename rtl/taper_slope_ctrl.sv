`timescale 1ns / 1ps

module taper_slope_ctrl (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        START,
  input  logic        RANGE,
  input  logic        CAL,
  input  logic        CMP,
  output logic        RESET,
  output logic        FAST,
  output logic        SLOW,
  output logic        SEL_VIN,
  output logic        SEL_VCM,
  output logic        SEL_REFP,
  output logic        SEL_REFN,
  output logic [19:0] CODE,
  output logic        DONE,
  output logic        OVER,
  output logic        BUSY,
  output logic        CALFAIL
);

  localparam int RESET_CLOCKS = 16;
  localparam int T1_FAST_CLOCKS = 256;
  localparam int T1_HALF_CLOCKS = 128;
  localparam int T1_SLOW_CLOCKS = 65536;
  // The offset's ramp over T1 enters the two forced zero conversions with opposite signs and
  // cancels in their sum, so the lag that they measure does not depend on T1 and a short T1 serves.
  localparam int T1_FORCED_CLOCKS = 16;
  localparam int T2_FAST_LIMIT = 288;
  // the slow limit leaves 704 counts (4.3 mV at the input) above full scale for op-amp
  // and comparator offsets, and 4800 counts still keep the integrator inside 0.35 to
  // 1.45 V at the smallest RC (ff, 70 C), so a clipped integrator still reaches it.
  localparam int T2_SLOW_LIMIT = 4800;
  localparam int SETTLE_CLOCKS = 2;
  localparam int T3_LIMIT = 48;
  // one forced zero conversion of a calibration starts on the wrong side of the threshold,
  // and T3 must return the whole offset plus one count, so those two get 240 clocks (15 counts).
  localparam int T3_FORCED_LIMIT = 240;

  // the REFN-against-REFP difference of 128 counts, in sixteenths
  localparam logic signed [21:0] SLOPE_NOMINAL = 22'sd2048;

  // values from the calibration bench at tt on the extracted core, restored by RST_N
  localparam logic signed [11:0] SLOPE_ERROR_DEFAULT = 12'sd4;
  localparam logic signed [9:0] LAG_DEFAULT = -10'sd1;

  localparam logic signed [21:0] CODE_MAX = 22'sd524287;
  localparam logic signed [21:0] CODE_MIN = -22'sd524288;

  typedef enum logic [2:0] {
    IDLE,
    RESETTING,
    INTEGRATING,    // T1
    SAMPLING,       // polarity
    DEINTEGRATING,  // T2
    SETTLING,
    RESIDUE,        // T3
    STORING
  } state_t;

  // one step of a result or of the calibration
  typedef enum logic [2:0] {
    ZERO,
    SIGNAL,
    CAL_FULL,       // REFN against REFP, T1 of 256 clocks
    CAL_HALF,       // the same with T1 of 128 clocks
    CAL_ZERO_REFP,  // zero conversion deintegrated through REFP
    CAL_ZERO_REFN   // zero conversion deintegrated through REFN
  } step_t;

  typedef struct packed {
    logic reset;
    logic vin;
    logic refp;
    logic refn;
  } paths_t;

  localparam paths_t NO_PATHS = '0;
  localparam paths_t RESET_PATH = 4'b1000;

  state_t             state;
  step_t              step;
  logic               range_slow;
  logic               polarity;
  logic               limit_hit;
  logic               calibration_failed;
  logic [15:0]        phase_count;
  logic [12:0]        deintegrate_count;
  logic [7:0]         residue_count;
  logic signed [21:0] zero_result;
  logic signed [21:0] full_magnitude;
  logic signed [21:0] refp_magnitude;
  logic signed [11:0] slope_error;
  logic signed [11:0] slope_pending;
  logic signed [9:0]  lag;

  logic queued;
  logic queued_range;
  logic queued_cal;
  logic request_cal;
  logic request_slow;

  logic start_meta;
  logic start_sync;
  logic start_previous;
  logic start_edge;
  logic start_request;
  logic queue_request;
  logic [1:0] mode_meta;
  logic [1:0] mode_sync;

  logic        calibrating;
  logic        forced;
  logic [15:0] t1_last;
  logic [12:0] t2_limit;
  logic [12:0] deintegrate_next;
  logic [7:0]  residue_next;
  logic [7:0]  t3_limit;
  logic        crossed;

  logic signed [21:0] deintegrate_value;
  logic signed [21:0] residue_value;
  logic signed [21:0] magnitude;
  logic signed [22:0] lag_wide;
  logic signed [13:0] slope_wide;
  logic signed [22:0] lag_corrected;
  logic signed [13:0] slope_factor;
  logic signed [36:0] product;
  logic signed [21:0] corrected;
  logic signed [21:0] conversion_result;
  logic signed [21:0] difference;
  logic signed [21:0] slope_measured;
  logic signed [21:0] lag_measured;

  // drive paths, grouped by the edges on which they close and open
  paths_t rising_request;  // T1, set on falling edges
  paths_t rising_paths;    // T1, closes and opens on rising edges
  paths_t falling_paths;   // T2, closes and opens on falling edges
  paths_t held_request;    // reset and T3, set on falling edges
  paths_t held_retimed;    // rising-edge copy of held_request
  paths_t closed;
  logic   fast_closed;
  logic   slow_closed;

  function automatic paths_t integrate_path(input step_t kind);
    integrate_path = NO_PATHS;
    integrate_path.vin = kind == SIGNAL;
    integrate_path.refn = kind == CAL_FULL || kind == CAL_HALF;
  endfunction

  // polarity 1 means INT above VCM, which REFP pulls back down
  function automatic paths_t deintegrate_path(input logic above);
    deintegrate_path = NO_PATHS;
    deintegrate_path.refp = above;
    deintegrate_path.refn = !above;
  endfunction

  function automatic paths_t residue_path(input logic above);
    residue_path = NO_PATHS;
    residue_path.refp = !above;
    residue_path.refn = above;
  endfunction

  // start synchroniser
  // The request waits one clock after the START edge, so RANGE and CAL are read from the sample taken
  // one clock after the one that caught START, and a pin that moves together with START is never read stale.
  always_ff @(negedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      start_meta <= 1'b0;
      start_sync <= 1'b0;
      start_previous <= 1'b0;
      start_request <= 1'b0;
      mode_meta <= '0;
      mode_sync <= '0;
    end else begin
      start_meta <= START;
      start_sync <= start_meta;
      start_previous <= start_sync;
      start_request <= start_edge;
      mode_meta <= {CAL, RANGE};
      mode_sync <= mode_meta;
    end
  end

  assign start_edge = start_sync && !start_previous;

  // the request served from IDLE: a queued one first, else the pins; a calibration is always fast
  assign request_cal = queued ? queued_cal : mode_sync[1];
  assign request_slow = !request_cal && (queued ? queued_range : mode_sync[0]);

  // phase limits
  assign calibrating = step != ZERO && step != SIGNAL;
  assign forced = step == CAL_ZERO_REFP || step == CAL_ZERO_REFN;

  always_comb begin
    if (range_slow)
      t1_last = 16'(T1_SLOW_CLOCKS - 1);
    else if (step == CAL_HALF)
      t1_last = 16'(T1_HALF_CLOCKS - 1);
    else if (forced)
      t1_last = 16'(T1_FORCED_CLOCKS - 1);
    else
      t1_last = 16'(T1_FAST_CLOCKS - 1);
  end

  assign t2_limit = range_slow ? 13'(T2_SLOW_LIMIT) : 13'(T2_FAST_LIMIT);
  assign deintegrate_next = deintegrate_count + 13'd1;
  assign t3_limit = forced ? 8'(T3_FORCED_LIMIT) : 8'(T3_LIMIT);
  assign residue_next = residue_count + 8'd1;

  // CMP is sampled by the falling-edge state update itself, so a crossing
  // seen at a rising edge opens the path on the falling edge that follows
  assign crossed = CMP != polarity;

  // magnitude in 32nds of a count, with the mean overshoot of the last quantiser added back.
  // T3 closes on a rising edge and opens on a falling one, so it runs half a clock short of its
  // count and a fast magnitude gets one and a half sixteenths back.
  assign deintegrate_value = $signed({9'd0, deintegrate_count});
  assign residue_value = $signed({14'd0, residue_count});

  always_comb begin
    if (range_slow)
      magnitude = 22'sd32 * (deintegrate_value - 22'sd1);
    else
      magnitude = 22'sd32 * deintegrate_value - 22'sd2 * residue_value + 22'sd3;
  end

  // lag is twice the fast constant in sixteenths. The R_SLOW delay that lengthens the fast T3
  // lengthens the slow T2 instead, so the slow constant is -16 times the fast one in its own counts.
  assign lag_wide = $signed({{13{lag[9]}}, lag});
  assign slope_wide = $signed({{2{slope_error[11]}}, slope_error});
  assign lag_corrected = range_slow ? $signed({magnitude[21], magnitude}) + $signed({lag_wide[18:0], 4'd0})
                                    : $signed({magnitude[21], magnitude}) - lag_wide;
  // REFP magnitudes shrink and REFN magnitudes grow by half the ratio each, which keeps the gain at VREF
  assign slope_factor = polarity ? 14'sd4096 - slope_wide : 14'sd4096 + slope_wide;
  assign product = $signed({{14{lag_corrected[22]}}, lag_corrected}) * $signed({{23{slope_factor[13]}}, slope_factor});
  assign corrected = 22'((product + 37'sd4096) >>> 13);
  assign conversion_result = polarity ? -corrected : corrected;

  assign difference = conversion_result - zero_result;

  // calibration results in sixteenths; both sums of two fast magnitudes are even in 32nds
  assign slope_measured = ((full_magnitude - magnitude) >>> 1) - SLOPE_NOMINAL;
  assign lag_measured = (refp_magnitude + magnitude) >>> 1;

  // a START during the calibration waits for its end
  assign queue_request = start_request && calibrating && state != IDLE;

  // sequencer
  always_ff @(negedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      state <= IDLE;
      step <= ZERO;
      range_slow <= 1'b0;
      polarity <= 1'b0;
      limit_hit <= 1'b0;
      calibration_failed <= 1'b0;
      phase_count <= '0;
      deintegrate_count <= '0;
      residue_count <= '0;
      zero_result <= '0;
      full_magnitude <= '0;
      refp_magnitude <= '0;
      slope_error <= SLOPE_ERROR_DEFAULT;
      slope_pending <= SLOPE_ERROR_DEFAULT;
      lag <= LAG_DEFAULT;
      queued <= 1'b0;
      queued_range <= 1'b0;
      queued_cal <= 1'b0;
      rising_request <= NO_PATHS;
      falling_paths <= NO_PATHS;
      held_request <= RESET_PATH;
      fast_closed <= 1'b1;
      slow_closed <= 1'b0;
      CODE <= '0;
      DONE <= 1'b0;
      OVER <= 1'b0;
      BUSY <= 1'b0;
      CALFAIL <= 1'b0;
    end else begin

      if (queue_request) begin
        queued <= 1'b1;
        queued_range <= mode_sync[0];
        queued_cal <= mode_sync[1];
      end

      case (state)
        IDLE: begin
          if (start_request || queued) begin
            range_slow <= request_slow;
            fast_closed <= !request_slow;
            slow_closed <= request_slow;
            if (request_cal)
              step <= CAL_FULL;
            else
              step <= ZERO;
            queued <= 1'b0;
            limit_hit <= 1'b0;
            calibration_failed <= 1'b0;
            phase_count <= '0;
            held_request <= RESET_PATH;
            DONE <= 1'b0;
            OVER <= 1'b0;
            BUSY <= 1'b1;
            state <= RESETTING;
          end
        end

        RESETTING: begin
          if (phase_count == 16'(RESET_CLOCKS - 1)) begin
            phase_count <= '0;
            held_request <= NO_PATHS;
            rising_request <= integrate_path(step);
            state <= INTEGRATING;
          end else begin
            phase_count <= phase_count + 16'd1;
          end
        end

        INTEGRATING: begin
          if (phase_count == t1_last) begin
            phase_count <= '0;
            rising_request <= NO_PATHS;
            state <= SAMPLING;
          end else begin
            phase_count <= phase_count + 16'd1;
          end
        end

        SAMPLING: begin
          if (step == CAL_ZERO_REFP) begin
            polarity <= 1'b1;
            falling_paths <= deintegrate_path(1'b1);
          end else if (step == CAL_ZERO_REFN) begin
            polarity <= 1'b0;
            falling_paths <= deintegrate_path(1'b0);
          end else begin
            polarity <= CMP;
            falling_paths <= deintegrate_path(CMP);
          end
          deintegrate_count <= '0;
          residue_count <= '0;
          state <= DEINTEGRATING;
        end

        DEINTEGRATING: begin
          deintegrate_count <= deintegrate_next;
          if (crossed || deintegrate_next == t2_limit) begin
            falling_paths <= NO_PATHS;
            phase_count <= '0;
            if (!crossed)
              limit_hit <= 1'b1;
            if (crossed && !range_slow)
              state <= SETTLING;
            else
              state <= STORING;
          end
        end

        // DRIVE rests at VCM while the range switch changes, so its injection is the same for both polarities
        SETTLING: begin
          falling_paths <= NO_PATHS;
          phase_count <= phase_count + 16'd1;
          if (phase_count == 16'd0) begin
            fast_closed <= 1'b0;
            slow_closed <= 1'b1;
          end
          if (phase_count == 16'(SETTLE_CLOCKS - 1)) begin
            phase_count <= '0;
            held_request <= residue_path(polarity);
            state <= RESIDUE;
          end
        end

        RESIDUE: begin
          residue_count <= residue_next;
          if (!crossed || residue_next == t3_limit) begin
            held_request <= NO_PATHS;
            if (crossed)
              limit_hit <= 1'b1;
            state <= STORING;
          end
        end

        STORING: begin
          falling_paths <= NO_PATHS;
          held_request <= RESET_PATH;
          fast_closed <= !range_slow;
          slow_closed <= range_slow;
          state <= RESETTING;

          case (step)
            ZERO: begin
              zero_result <= conversion_result;
              step <= SIGNAL;
            end

            SIGNAL: begin
              if (limit_hit) begin
                CODE <= polarity ? 20'h80000 : 20'h7FFFF;
                OVER <= 1'b1;
              end else if (difference > CODE_MAX) begin
                CODE <= 20'h7FFFF;
                OVER <= 1'b1;
              end else if (difference < CODE_MIN) begin
                CODE <= 20'h80000;
                OVER <= 1'b1;
              end else begin
                CODE <= difference[19:0];
              end
              DONE <= 1'b1;
              BUSY <= 1'b0;
              state <= IDLE;
            end

            CAL_FULL: begin
              full_magnitude <= magnitude;
              calibration_failed <= calibration_failed || limit_hit;
              step <= CAL_HALF;
            end

            CAL_HALF: begin
              calibration_failed <= calibration_failed || limit_hit;
              if (slope_measured > 22'sd2047 || slope_measured < -22'sd2047)
                calibration_failed <= 1'b1;
              else
                slope_pending <= 12'(slope_measured);
              step <= CAL_ZERO_REFP;
            end

            CAL_ZERO_REFP: begin
              refp_magnitude <= magnitude;
              calibration_failed <= calibration_failed || limit_hit;
              step <= CAL_ZERO_REFN;
            end

            CAL_ZERO_REFN: begin
              // a calibration that hit a limit keeps the values it had before
              if (!calibration_failed && !limit_hit && lag_measured <= 22'sd511 && lag_measured >= -22'sd511) begin
                slope_error <= slope_pending;
                lag <= 10'(lag_measured);
                CALFAIL <= 1'b0;
              end else begin
                CALFAIL <= 1'b1;
              end
              BUSY <= queued || queue_request;
              step <= ZERO;
              state <= IDLE;
            end

            default: state <= IDLE;
          endcase
        end

        default: state <= IDLE;
      endcase
    end
  end

  // rising-edge retiming
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      rising_paths <= NO_PATHS;
      held_retimed <= RESET_PATH;
    end else begin
      rising_paths <= rising_request;
      held_retimed <= held_request;
    end
  end

  // The held pair closes on the rising edge and opens on the falling edge.
  // Paths of one output never overlap, and no two drive paths change on the same edge,
  // so neither the OR nor the VCM select can glitch.
  assign closed = rising_paths | falling_paths | (held_request & held_retimed);

  assign RESET = closed.reset;
  assign FAST = fast_closed;
  assign SLOW = slow_closed;
  assign SEL_VIN = closed.vin;
  assign SEL_VCM = !(closed.vin || closed.refp || closed.refn);
  assign SEL_REFP = closed.refp;
  assign SEL_REFN = closed.refn;

endmodule
