`timescale 1ns / 1ps

module taper_slope_ctrl (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        START,
  input  logic        RANGE,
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
  output logic        OVER
);

  localparam int RESET_CLOCKS = 16;
  localparam int T1_FAST_CLOCKS = 256;
  localparam int T1_SLOW_CLOCKS = 65536;
  localparam int T2_FAST_LIMIT = 288;
  // the slow limit leaves 704 counts (4.3 mV at the input) above full scale for op-amp
  // and comparator offsets, and 4800 counts still keep the integrator inside 0.35 to
  // 1.45 V at the smallest RC (ff, 70 C), so a clipped integrator still reaches it.
  localparam int T2_SLOW_LIMIT = 4800;
  localparam int T3_LIMIT = 48;

  localparam logic signed [21:0] CODE_MAX = 22'sd524287;
  localparam logic signed [21:0] CODE_MIN = -22'sd524288;

  typedef enum logic [2:0] {
    IDLE,
    RESETTING,
    INTEGRATING,    // T1
    SAMPLING,       // polarity
    DEINTEGRATING,  // T2
    RESIDUE,        // T3
    STORING
  } state_t;

  typedef struct packed {
    logic reset;
    logic fast;
    logic slow;
    logic vin;
    logic vcm;
    logic refp;
    logic refn;
  } switches_t;

  localparam switches_t NO_SWITCHES = '0;

  state_t             state;
  logic               range_slow;
  logic               measuring_signal;
  logic               polarity;
  logic               limit_hit;
  logic [15:0]        phase_count;
  logic [12:0]        deintegrate_count;
  logic [5:0]         residue_count;
  logic signed [21:0] zero_result;

  logic start_meta;
  logic start_sync;
  logic start_previous;
  logic start_edge;

  logic [15:0] t1_last;
  logic [12:0] t2_limit;
  logic [12:0] deintegrate_next;
  logic [5:0]  residue_next;
  logic        crossed;

  logic signed [21:0] deintegrate_value;
  logic signed [21:0] residue_value;
  logic signed [21:0] magnitude;
  logic signed [21:0] conversion_result;
  logic signed [21:0] difference;

  // switch paths, grouped by the edges on which they close and open
  switches_t rising_request;  // T1, set on falling edges
  switches_t rising_paths;    // T1, closes and opens on rising edges
  switches_t falling_paths;   // T2, closes and opens on falling edges
  switches_t held_request;    // reset and T3, set on falling edges
  switches_t held_retimed;    // rising-edge copy of held_request
  switches_t closed;

  function automatic switches_t range_path(input logic slow);
    range_path = NO_SWITCHES;
    range_path.fast = !slow;
    range_path.slow = slow;
  endfunction

  function automatic switches_t reset_path(input logic slow);
    reset_path = range_path(slow);
    reset_path.reset = 1'b1;
    reset_path.vcm = 1'b1;
  endfunction

  function automatic switches_t integrate_path(input logic slow, input logic signal);
    integrate_path = range_path(slow);
    integrate_path.vin = signal;
    integrate_path.vcm = !signal;
  endfunction

  // polarity 1 means INT above VCM, which REFP pulls back down
  function automatic switches_t deintegrate_path(input logic slow, input logic above);
    deintegrate_path = range_path(slow);
    deintegrate_path.refp = above;
    deintegrate_path.refn = !above;
  endfunction

  function automatic switches_t residue_path(input logic above);
    residue_path = range_path(1'b1);
    residue_path.refp = !above;
    residue_path.refn = above;
  endfunction

  // start synchroniser
  always_ff @(negedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      start_meta <= 1'b0;
      start_sync <= 1'b0;
      start_previous <= 1'b0;
    end else begin
      start_meta <= START;
      start_sync <= start_meta;
      start_previous <= start_sync;
    end
  end

  assign start_edge = start_sync && !start_previous;

  // phase limits
  assign t1_last = range_slow ? 16'(T1_SLOW_CLOCKS - 1) : 16'(T1_FAST_CLOCKS - 1);
  assign t2_limit = range_slow ? 13'(T2_SLOW_LIMIT) : 13'(T2_FAST_LIMIT);
  assign deintegrate_next = deintegrate_count + 13'd1;
  assign residue_next = residue_count + 6'd1;

  // CMP is sampled by the falling-edge state update itself, so a crossing
  // seen at a rising edge opens the path on the falling edge that follows
  assign crossed = CMP != polarity;

  // conversion result in sixteenths of a count
  assign deintegrate_value = $signed({9'd0, deintegrate_count});
  assign residue_value = $signed({16'd0, residue_count});

  // each range adds back the mean overshoot of its last quantiser
  always_comb begin
    if (range_slow)
      magnitude = 22'sd16 * (deintegrate_value - 22'sd1);
    else
      magnitude = 22'sd16 * deintegrate_value - residue_value + 22'sd1;
    conversion_result = polarity ? -magnitude : magnitude;
  end

  assign difference = conversion_result - zero_result;

  // sequencer
  always_ff @(negedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      state <= IDLE;
      range_slow <= 1'b0;
      measuring_signal <= 1'b0;
      polarity <= 1'b0;
      limit_hit <= 1'b0;
      phase_count <= '0;
      deintegrate_count <= '0;
      residue_count <= '0;
      zero_result <= '0;
      rising_request <= NO_SWITCHES;
      falling_paths <= NO_SWITCHES;
      held_request <= reset_path(1'b0);
      CODE <= '0;
      DONE <= 1'b0;
      OVER <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          if (start_edge) begin
            range_slow <= RANGE;
            measuring_signal <= 1'b0;
            limit_hit <= 1'b0;
            phase_count <= '0;
            held_request <= reset_path(RANGE);
            DONE <= 1'b0;
            OVER <= 1'b0;
            state <= RESETTING;
          end
        end

        RESETTING: begin
          if (phase_count == 16'(RESET_CLOCKS - 1)) begin
            phase_count <= '0;
            held_request <= NO_SWITCHES;
            rising_request <= integrate_path(range_slow, measuring_signal);
            state <= INTEGRATING;
          end else begin
            phase_count <= phase_count + 16'd1;
          end
        end

        INTEGRATING: begin
          if (phase_count == t1_last) begin
            phase_count <= '0;
            rising_request <= NO_SWITCHES;
            state <= SAMPLING;
          end else begin
            phase_count <= phase_count + 16'd1;
          end
        end

        SAMPLING: begin
          polarity <= CMP;
          deintegrate_count <= '0;
          residue_count <= '0;
          falling_paths <= deintegrate_path(range_slow, CMP);
          state <= DEINTEGRATING;
        end

        DEINTEGRATING: begin
          deintegrate_count <= deintegrate_next;
          if (crossed || deintegrate_next == t2_limit) begin
            falling_paths <= NO_SWITCHES;
            if (!crossed)
              limit_hit <= 1'b1;
            if (crossed && !range_slow) begin
              held_request <= residue_path(polarity);
              state <= RESIDUE;
            end else begin
              state <= STORING;
            end
          end
        end

        RESIDUE: begin
          residue_count <= residue_next;
          if (!crossed || residue_next == 6'(T3_LIMIT)) begin
            held_request <= NO_SWITCHES;
            if (crossed)
              limit_hit <= 1'b1;
            state <= STORING;
          end
        end

        STORING: begin
          held_request <= reset_path(range_slow);
          if (!measuring_signal) begin
            zero_result <= conversion_result;
            measuring_signal <= 1'b1;
            state <= RESETTING;
          end else begin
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
            state <= IDLE;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

  // rising-edge retiming
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      rising_paths <= NO_SWITCHES;
      held_retimed <= reset_path(1'b0);
    end else begin
      rising_paths <= rising_request;
      held_retimed <= held_request;
    end
  end

  // The held pair closes on the rising edge and opens on the falling edge.
  // Paths of one output never overlap, so the OR cannot glitch.
  assign closed = rising_paths | falling_paths | (held_request & held_retimed);

  assign RESET = closed.reset;
  assign FAST = closed.fast;
  assign SLOW = closed.slow;
  assign SEL_VIN = closed.vin;
  assign SEL_VCM = closed.vcm;
  assign SEL_REFP = closed.refp;
  assign SEL_REFN = closed.refn;

endmodule
