`timescale 1ns / 1fs

module taper_slope_ctrl_tb;

  localparam real PERIOD = 1.0e9 / 3.2768e6;
  localparam real VCM = 0.9;
  localparam real VREF = 0.4;
  localparam real C_INT = 100.0e-12;
  localparam real R_FAST = 1.0e6;
  localparam real R_SLOW = 16.0e6;

  // input volts of one count, and the integrator step of one fast count
  localparam real FAST_COUNT = VREF / 256.0;
  localparam real SLOW_COUNT = VREF / 65536.0;
  localparam real INT_FAST_COUNT = VREF * PERIOD * 1.0e-9 / (R_FAST * C_INT);

  // controller figures
  localparam int ACCEPT_CLOCKS = 3;
  localparam int RESET_RISES = 16;
  localparam int T1_FAST = 256;
  localparam int T1_HALF = 128;
  localparam int T1_FORCED = 16;
  localparam int T1_SLOW = 65536;
  localparam int T2_FAST_LIMIT = 288;
  localparam int T2_SLOW_LIMIT = 4800;
  localparam int T3_LIMIT = 48;
  localparam int T3_FORCED_LIMIT = 240;
  localparam int SLOPE_ERROR_DEFAULT = 4;
  localparam int LAG_DEFAULT = -1;
  localparam int CODE_MAX = 524287;
  localparam int CODE_MIN = -524288;

  logic CLK = 1'b0;
  logic RST_N = 1'b0;
  logic START = 1'b0;
  logic RANGE = 1'b0;
  logic CAL = 1'b0;
  logic CMP = 1'b0;
  wire RESET, FAST, SLOW, SEL_VIN, SEL_VCM, SEL_REFP, SEL_REFN;
  wire [19:0] CODE;
  wire DONE, OVER, BUSY, CALFAIL;

  taper_slope_ctrl dut (
    .CLK(CLK),
    .RST_N(RST_N),
    .START(START),
    .RANGE(RANGE),
    .CAL(CAL),
    .CMP(CMP),
    .RESET(RESET),
    .FAST(FAST),
    .SLOW(SLOW),
    .SEL_VIN(SEL_VIN),
    .SEL_VCM(SEL_VCM),
    .SEL_REFP(SEL_REFP),
    .SEL_REFN(SEL_REFN),
    .CODE(CODE),
    .DONE(DONE),
    .OVER(OVER),
    .BUSY(BUSY),
    .CALFAIL(CALFAIL)
  );

  // check bookkeeping
  int failures = 0;
  int checks = 0;

  task automatic fail(input string message);
    failures++;
    $display("failure: %s (at %0.1f ns)", message, $realtime);
  endtask

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition)
      fail(message);
  endtask

  // clock, with the edges counted so that every phase is measured in half periods
  longint edges = 0;

  always begin
    #(PERIOD / 2.0);
    edges++;
    CLK = !CLK;
  end

  // analog model
  real vin = VCM;
  real opamp_offset = 0.0;       // volts, applied to the two reference paths
  real comparator_lag = 0.0;     // clock periods
  real comparator_offset = 0.0;  // volts at INT
  int model_revision = 0;

  localparam int HISTORY = 256;
  real segment_time [0:HISTORY-1];
  real segment_value [0:HISTORY-1];
  real segment_slope [0:HISTORY-1];
  int segment_last = 0;

  initial begin
    for (int index = 0; index < HISTORY; index++) begin
      segment_time[index] = 0.0;
      segment_value[index] = VCM;
      segment_slope[index] = 0.0;
    end
  end

  function automatic real integrator_at(input real moment);
    int index;
    int steps;
    index = segment_last;
    steps = 0;
    while (segment_time[index] > moment && steps < HISTORY - 1) begin
      index = (index + HISTORY - 1) % HISTORY;
      steps++;
    end
    return segment_value[index] + segment_slope[index] * (moment - segment_time[index]);
  endfunction

  // slope in volts per ns
  function automatic real drive_slope();
    real conductance;
    real drive;
    conductance = 0.0;
    if (FAST === 1'b1)
      conductance += 1.0 / R_FAST;
    if (SLOW === 1'b1)
      conductance += 1.0 / R_SLOW;
    drive = 0.0;
    if (SEL_VIN === 1'b1)
      drive += vin - VCM;
    if (SEL_REFP === 1'b1)
      drive += VREF - opamp_offset;
    if (SEL_REFN === 1'b1)
      drive -= VREF + opamp_offset;
    return -drive * conductance / C_INT * 1.0e-9;
  endfunction

  task automatic integrator_update();
    real moment;
    real value;
    moment = $realtime;
    value = integrator_at(moment);
    segment_last = (segment_last + 1) % HISTORY;
    segment_time[segment_last] = moment;
    if (RESET !== 1'b0) begin
      segment_value[segment_last] = VCM;
      segment_slope[segment_last] = 0.0;
    end else begin
      segment_value[segment_last] = value;
      segment_slope[segment_last] = drive_slope();
    end
  endtask

  always @(RESET or FAST or SLOW or SEL_VIN or SEL_VCM or SEL_REFP or SEL_REFN or model_revision)
    integrator_update();

  // the comparator decides on rising edges, from INT as it was one lag earlier
  always @(posedge CLK)
    CMP = integrator_at($realtime - comparator_lag * PERIOD) > VCM + comparator_offset;

  // reference model of the controller arithmetic
  typedef enum int {
    STEP_NONE,
    STEP_ZERO,
    STEP_SIGNAL,
    STEP_CAL_FULL,
    STEP_CAL_HALF,
    STEP_CAL_ZERO_REFP,
    STEP_CAL_ZERO_REFN
  } step_t;

  function automatic string step_name(input step_t step);
    case (step)
      STEP_ZERO: return "zero conversion";
      STEP_SIGNAL: return "signal conversion";
      STEP_CAL_FULL: return "calibration T1 256";
      STEP_CAL_HALF: return "calibration T1 128";
      STEP_CAL_ZERO_REFP: return "calibration zero through REFP";
      STEP_CAL_ZERO_REFN: return "calibration zero through REFN";
      default: return "no step";
    endcase
  endfunction

  function automatic longint floor_divide(input longint numerator, input longint denominator);
    longint quotient;
    quotient = numerator / denominator;
    if (numerator % denominator != 0 && ((numerator < 0) != (denominator < 0)))
      quotient = quotient - 1;
    return quotient;
  endfunction

  // magnitude in 32nds of a count, T3 read back at one sixteenth of the T2 slope. T3 is closed
  // for half a clock less than its count, so the centred fast quantiser adds one and a half sixteenths.
  function automatic longint reference_magnitude(input bit slow, input int deintegrate, input int residue);
    if (slow)
      return 32 * (longint'(deintegrate) - 1);
    return 32 * longint'(deintegrate) - 2 * residue + 3;
  endfunction

  // the lag holds twice the fast constant in sixteenths, and the slow constant is -16 times the
  // fast one, so half the lag comes off a fast magnitude and eight lags go onto a slow one
  function automatic longint reference_result(input bit slow, input bit polarity, input longint magnitude,
                                              input int slope_error, input int lag);
    longint doubled;
    longint factor;
    longint corrected;
    doubled = slow ? magnitude + 16 * longint'(lag) : magnitude - longint'(lag);
    factor = polarity ? 4096 - slope_error : 4096 + slope_error;
    corrected = floor_divide(doubled * factor + 4096, 8192);
    return polarity ? -corrected : corrected;
  endfunction

  int model_slope_error = SLOPE_ERROR_DEFAULT;
  int model_lag = LAG_DEFAULT;
  int model_pending = SLOPE_ERROR_DEFAULT;
  longint model_zero = 0;
  longint model_full = 0;
  longint model_refp = 0;
  bit model_limit = 0;
  bit model_failed = 0;
  bit sequence_slow = 0;
  step_t next_step = STEP_NONE;
  step_t current_step = STEP_NONE;

  string case_label = "power-up";
  int conversions = 0;
  int results = 0;
  int calibrations = 0;
  bit calibration_applied = 0;

  // what the last records showed, by step
  int seen_t1 [0:6];
  int seen_t2 [0:6];
  int seen_t3 [0:6];
  bit seen_t2_limit [0:6];
  bit seen_t3_limit [0:6];
  bit seen_polarity [0:6];
  bit seen_slow [0:6];
  longint seen_reset_open [0:6];
  longint seen_end [0:6];
  int expected_code = 0;
  bit expected_over = 0;

  // conversion record, built from the switch outputs
  typedef enum int {
    WATCH_RESET,
    WATCH_T1,
    IN_T1,
    WATCH_T2,
    IN_T2,
    IN_SETTLE,
    IN_T3,
    WATCH_END
  } watch_t;

  watch_t watch = WATCH_RESET;
  int reset_rises = 0;
  bit record_slow;
  longint record_reset_open;
  int record_t1_kind;  // 0 none (VCM), 1 VIN, 2 REFN
  longint record_t1_close;
  longint record_t1_open;
  int record_t1;
  longint record_t2_close;
  longint record_t2_open;
  bit record_polarity;
  logic record_polarity_sample;
  int record_t2;
  bit record_t2_crossed;
  longint record_range_change;
  longint record_t3_close;
  int record_t3;
  bit record_t3_crossed;
  bit record_has_t3;
  longint record_last_open;

  logic [6:0] previous_switches = 'x;
  logic previous_done = 'x;
  logic previous_over = 'x;
  logic previous_busy = 'x;
  logic previous_calfail = 'x;
  logic [19:0] previous_code = 'x;
  longint done_rise = -1;
  longint done_fall = -1;
  longint busy_fall = -1;
  longint sequence_end = -1;

  // request bookkeeping: the edge that sampled the last START, the edge that accepted the request,
  // and the half periods that the plan gives the request so far
  longint start_sample = -1;
  longint request_sample = -1;
  longint request_accept = -1;
  longint request_half_periods = 0;
  bit request_from_pins = 0;
  bit request_open = 0;
  bit busy_reported = 0;
  bit queued_expected = 0;
  int last_latency = -1;
  int last_calibration_clocks = -1;

  always @(posedge START)
    start_sample = edges + (CLK === 1'b1 ? 1 : 2);

  function automatic bit t1_path_closed();
    return record_t1_kind == 1 ? SEL_VIN === 1'b1 : SEL_REFN === 1'b1;
  endfunction

  function automatic bit t2_path_closed();
    return record_polarity ? SEL_REFP === 1'b1 : SEL_REFN === 1'b1;
  endfunction

  function automatic bit t3_path_closed();
    return record_polarity ? SEL_REFN === 1'b1 : SEL_REFP === 1'b1;
  endfunction

  function automatic bit any_path_closed();
    return SEL_VIN === 1'b1 || SEL_REFP === 1'b1 || SEL_REFN === 1'b1;
  endfunction

  task automatic abandon(input string message);
    fail(message);
    watch = WATCH_RESET;
    next_step = STEP_NONE;
    reset_rises = 0;
  endtask

  task automatic determine_step();
    if (next_step == STEP_NONE)
      current_step = record_t1_kind == 0 ? STEP_ZERO : STEP_CAL_FULL;
    else
      current_step = next_step;
  endtask

  task automatic begin_t2(input longint slot, input bit rising);
    record_t2_close = slot;
    record_polarity = SEL_REFP === 1'b1;
    record_polarity_sample = CMP;
    check(!rising, $sformatf("%s: T2 starts on a falling edge", step_name(current_step)));
    check(SEL_REFP === 1'b1 || SEL_REFN === 1'b1,
          $sformatf("%s: T2 drives a reference", step_name(current_step)));
    watch = IN_T2;
  endtask

  task automatic start_record(input longint slot, input bit rising);
    record_slow = SLOW === 1'b1;
    record_reset_open = slot;
    record_t1_kind = 0;
    record_t1 = -1;
    record_t2 = -1;
    record_t3 = 0;
    record_has_t3 = 0;
    record_t2_crossed = 0;
    record_t3_crossed = 0;
    record_range_change = -1;
    check(!rising, "RESET opens on a falling edge");
    if (next_step == STEP_NONE) begin
      check(reset_rises >= RESET_RISES,
            $sformatf("first reset of a request holds %0d rising edges, at least %0d expected", reset_rises, RESET_RISES));
      check(DONE === 1'b0 && OVER === 1'b0, "DONE and OVER low once a request runs");
      check(request_open && slot - request_accept == 2 * RESET_RISES,
            $sformatf("RESET opens %0d half periods after the request was taken, %0d expected",
                      slot - request_accept, 2 * RESET_RISES));
      request_half_periods = 0;
      if (done_fall > sequence_end)
        check(slot - done_fall == 2 * RESET_RISES,
              $sformatf("DONE falls %0d half periods before RESET opens, %0d expected", slot - done_fall, 2 * RESET_RISES));
      sequence_slow = record_slow;
    end else begin
      check(reset_rises == RESET_RISES,
            $sformatf("reset phase holds %0d rising edges, %0d expected", reset_rises, RESET_RISES));
      check(record_slow == sequence_slow, "range held through a request");
    end
  endtask

  task automatic observe_slot();
    longint slot;
    bit rising;
    logic [6:0] switches;
    int paths;

    slot = edges;
    rising = CLK;
    switches = {RESET, FAST, SLOW, SEL_VIN, SEL_VCM, SEL_REFP, SEL_REFN};

    // switch invariants, which can only change when a switch does
    if (switches !== previous_switches) begin
      paths = 0;
      if (SEL_VIN === 1'b1) paths++;
      if (SEL_VCM === 1'b1) paths++;
      if (SEL_REFP === 1'b1) paths++;
      if (SEL_REFN === 1'b1) paths++;
      check(paths == 1 && (^{SEL_VIN, SEL_VCM, SEL_REFP, SEL_REFN}) !== 1'bx,
            $sformatf("exactly one drive path closed, selects %b", switches[3:0]));
      check((FAST ^ SLOW) === 1'b1, $sformatf("exactly one range resistor closed, FAST %b SLOW %b", FAST, SLOW));
    end

    // results
    if (DONE === 1'b1 && previous_done !== 1'b1) begin
      done_rise = slot;
      check(watch == WATCH_END && current_step == STEP_SIGNAL && slot == record_last_open + 2,
            "DONE rises only on the clock after a signal conversion");
    end
    if (DONE !== 1'b1 && previous_done === 1'b1)
      done_fall = slot;
    if (DONE === 1'b1 && previous_done === 1'b1 && (CODE !== previous_code || OVER !== previous_over))
      fail("CODE or OVER changed while DONE was high");

    // BUSY rises three clocks after the edge that samples START, and falls with DONE or at the end of a calibration
    if (BUSY === 1'b1 && previous_busy === 1'b0) begin
      check(!request_open && slot - start_sample == 2 * ACCEPT_CLOCKS,
            $sformatf("BUSY rises %0d half periods after the edge that sampled START, %0d expected",
                      slot - start_sample, 2 * ACCEPT_CLOCKS));
      request_open = 1;
      request_from_pins = 1;
      request_sample = start_sample;
      request_accept = slot;
      busy_reported = 0;
    end
    if (BUSY !== 1'b1 && previous_busy === 1'b1) begin
      busy_fall = slot;
      check(watch == WATCH_END && slot == record_last_open + 2 &&
            (current_step == STEP_SIGNAL || current_step == STEP_CAL_ZERO_REFN),
            "BUSY falls only with DONE or at the end of a calibration");
    end
    if (CALFAIL !== previous_calfail && previous_calfail !== 1'bx)
      check(watch == WATCH_END && current_step == STEP_CAL_ZERO_REFN && slot == record_last_open + 2,
            $sformatf("CALFAIL changed to %b outside the end of a calibration", CALFAIL));

    case (watch)
      WATCH_RESET: begin
        if (RESET === 1'b1) begin
          if (rising)
            reset_rises++;
          if (any_path_closed())
            abandon("a drive path closed during reset");
        end else begin
          start_record(slot, rising);
          watch = WATCH_T1;
        end
      end

      WATCH_T1: begin
        if (RESET === 1'b1) begin
          abandon("RESET closed again before any drive phase");
        end else if (any_path_closed()) begin
          if (slot == record_reset_open + 1 && (SEL_VIN === 1'b1 || SEL_REFN === 1'b1)) begin
            record_t1_kind = SEL_VIN === 1'b1 ? 1 : 2;
            record_t1_close = slot;
            determine_step();
            watch = IN_T1;
          end else begin
            // T1 of a zero conversion drives VCM, so only T2 shows where it ended
            record_t1_kind = 0;
            record_t1 = int'((slot - record_reset_open - 2) / 2);
            check((slot - record_reset_open) % 2 == 0, "T1 at VCM lasts whole clocks");
            determine_step();
            begin_t2(slot, rising);
          end
        end
      end

      IN_T1: begin
        if (RESET === 1'b1) begin
          abandon("RESET closed during T1");
        end else if (!t1_path_closed()) begin
          record_t1_open = slot;
          record_t1 = int'((slot - record_t1_close) / 2);
          check(rising, $sformatf("%s: T1 opens on a rising edge", step_name(current_step)));
          check(!any_path_closed(), $sformatf("%s: DRIVE returns to VCM after T1", step_name(current_step)));
          watch = WATCH_T2;
        end
      end

      WATCH_T2: begin
        if (RESET === 1'b1) begin
          abandon("RESET closed between T1 and T2");
        end else if (SEL_REFP === 1'b1 || SEL_REFN === 1'b1) begin
          check(slot == record_t1_open + 1,
                $sformatf("%s: T2 starts %0d half periods after T1, 1 expected", step_name(current_step), slot - record_t1_open));
          begin_t2(slot, rising);
        end else if (SEL_VIN === 1'b1) begin
          abandon("VIN closed between T1 and T2");
        end else if (slot == record_t1_open + 2) begin
          fail($sformatf("%s: T2 did not start half a period after T1", step_name(current_step)));
        end
      end

      IN_T2: begin
        if (RESET === 1'b1) begin
          abandon("RESET closed during T2");
        end else if (!t2_path_closed()) begin
          record_t2_open = slot;
          record_last_open = slot;
          record_t2 = int'((slot - record_t2_close) / 2);
          record_t2_crossed = CMP !== record_polarity;
          check(!rising, $sformatf("%s: T2 ends on a falling edge", step_name(current_step)));
          check(!any_path_closed(), $sformatf("%s: DRIVE returns to VCM after T2", step_name(current_step)));
          if (!record_slow && record_t2_crossed)
            watch = IN_SETTLE;
          else
            watch = WATCH_END;
        end
      end

      IN_SETTLE: begin
        if (SLOW === 1'b1 && record_range_change < 0) begin
          record_range_change = slot;
          check(slot == record_t2_open + 2,
                $sformatf("%s: range switch changes %0d half periods after T2, 2 expected",
                          step_name(current_step), slot - record_t2_open));
        end
        if (RESET === 1'b1) begin
          abandon("RESET closed during the settle phase");
        end else if (SEL_VIN === 1'b1) begin
          abandon("VIN closed during the settle phase");
        end else if (SEL_REFP === 1'b1 || SEL_REFN === 1'b1) begin
          record_t3_close = slot;
          check(slot == record_t2_open + 5,
                $sformatf("%s: T3 starts %0d half periods after T2, a settle of 2 clocks and a rising edge expected",
                          step_name(current_step), slot - record_t2_open));
          check(t3_path_closed(), $sformatf("%s: T3 drives the other reference", step_name(current_step)));
          check(SLOW === 1'b1 && FAST === 1'b0, $sformatf("%s: T3 runs through R_SLOW", step_name(current_step)));
          watch = IN_T3;
        end else if (slot == record_t2_open + 6) begin
          fail($sformatf("%s: no T3 after the settle phase", step_name(current_step)));
        end
      end

      IN_T3: begin
        if (RESET === 1'b1) begin
          abandon("RESET closed during T3");
        end else if (!t3_path_closed()) begin
          record_has_t3 = 1;
          record_last_open = slot;
          record_t3 = int'((slot - record_t3_close + 1) / 2);
          record_t3_crossed = CMP !== record_polarity;
          check(!rising, $sformatf("%s: T3 ends on a falling edge", step_name(current_step)));
          check(!any_path_closed(), $sformatf("%s: DRIVE returns to VCM after T3", step_name(current_step)));
          watch = WATCH_END;
        end
      end

      WATCH_END: begin
        if (slot == record_last_open + 2) begin
          check(FAST === !record_slow && SLOW === record_slow,
                $sformatf("%s: range switches restored on the clock after the last phase", step_name(current_step)));
          if (current_step == STEP_SIGNAL || (current_step == STEP_CAL_ZERO_REFN && !queued_expected))
            request_open = 0;
        end
        if (any_path_closed()) begin
          abandon("a drive path closed before the reset that ends a conversion");
        end else if (RESET === 1'b1) begin
          check(slot == record_last_open + 3,
                $sformatf("%s: RESET closes %0d half periods after the last phase, 3 expected",
                          step_name(current_step), slot - record_last_open));
          complete_record(slot);
          watch = WATCH_RESET;
          reset_rises = rising ? 1 : 0;
        end
      end

      default: watch = WATCH_RESET;
    endcase

    if (BUSY !== request_open && !busy_reported) begin
      fail($sformatf("BUSY %b while a request is %s", BUSY, request_open ? "open" : "not open"));
      busy_reported = 1;
    end

    previous_switches = switches;
    previous_done = DONE;
    previous_over = OVER;
    previous_busy = BUSY;
    previous_calfail = CALFAIL;
    previous_code = CODE;
  endtask

  // half periods from the edge that opens RESET to the end of the last drive phase, from the plan
  function automatic longint conversion_half_periods(input int t1, input int t2, input bit has_t3, input int t3);
    return 2 * longint'(t1) + 2 * longint'(t2) + 2 + (has_t3 ? 2 * longint'(t3) + 4 : 0);
  endfunction

  task automatic complete_record(input longint slot);
    int t1_expected;
    int kind_expected;
    int t2_limit;
    int t3_limit;
    bit t2_limit_hit;
    bit t3_limit_hit;
    bit limit;
    bit forced;
    longint magnitude;
    longint result;
    longint difference;
    longint slope_measured;
    longint lag_measured;
    string name;

    conversions++;
    name = {case_label, ", ", step_name(current_step)};
    forced = current_step == STEP_CAL_ZERO_REFP || current_step == STEP_CAL_ZERO_REFN;

    // phase structure of the step
    case (current_step)
      STEP_SIGNAL: kind_expected = 1;
      STEP_CAL_FULL, STEP_CAL_HALF: kind_expected = 2;
      default: kind_expected = 0;
    endcase
    if (current_step == STEP_CAL_HALF)
      t1_expected = T1_HALF;
    else if (forced)
      t1_expected = T1_FORCED;
    else if (record_slow)
      t1_expected = T1_SLOW;
    else
      t1_expected = T1_FAST;
    check(record_t1_kind == kind_expected, $sformatf("%s: T1 drive path %0d, %0d expected", name, record_t1_kind, kind_expected));
    check(record_t1 == t1_expected, $sformatf("%s: T1 of %0d clocks, %0d expected", name, record_t1, t1_expected));
    if (current_step != STEP_ZERO && current_step != STEP_SIGNAL)
      check(!record_slow, $sformatf("%s: a calibration runs in the fast range", name));
    if (current_step == STEP_CAL_ZERO_REFP)
      check(record_polarity, $sformatf("%s: T2 forced through REFP", name));
    if (current_step == STEP_CAL_ZERO_REFN)
      check(!record_polarity, $sformatf("%s: T2 forced through REFN", name));
    if (!forced)
      check(record_polarity_sample === record_polarity,
            $sformatf("%s: T2 through %s after a polarity sample of %b", name, record_polarity ? "REFP" : "REFN",
                      record_polarity_sample));

    // limits
    t2_limit = record_slow ? T2_SLOW_LIMIT : T2_FAST_LIMIT;
    t3_limit = forced ? T3_FORCED_LIMIT : T3_LIMIT;
    t2_limit_hit = !record_t2_crossed;
    t3_limit_hit = record_has_t3 && record_t3_crossed;
    check(record_t2 >= 1 && record_t2 <= t2_limit, $sformatf("%s: T2 of %0d clocks within 1 to %0d", name, record_t2, t2_limit));
    if (t2_limit_hit)
      check(record_t2 == t2_limit, $sformatf("%s: T2 ended after %0d clocks without a crossing", name, record_t2));
    if (record_has_t3) begin
      check(record_t3 >= 1 && record_t3 <= t3_limit, $sformatf("%s: T3 count %0d within 1 to %0d", name, record_t3, t3_limit));
      if (t3_limit_hit)
        check(record_t3 == t3_limit, $sformatf("%s: T3 ended at count %0d without a crossing", name, record_t3));
    end
    check(DONE === (current_step == STEP_SIGNAL ? 1'b1 : 1'b0), $sformatf("%s: DONE %b", name, DONE));
    limit = t2_limit_hit || t3_limit_hit;

    magnitude = reference_magnitude(record_slow, record_t2, record_has_t3 ? record_t3 : 0);
    result = reference_result(record_slow, record_polarity, magnitude, model_slope_error, model_lag);

    seen_t1[current_step] = record_t1;
    seen_t2[current_step] = record_t2;
    seen_t3[current_step] = record_t3;
    seen_t2_limit[current_step] = t2_limit_hit;
    seen_t3_limit[current_step] = t3_limit_hit;
    seen_polarity[current_step] = record_polarity;
    seen_slow[current_step] = record_slow;
    seen_reset_open[current_step] = record_reset_open;
    seen_end[current_step] = slot;

    $display("record: %s slow %0d T1 %0d polarity %0d T2 %0d crossed %0d T3 %0d limit %0d magnitude %0d",
             name, record_slow, record_t1, record_polarity, record_t2, record_t2_crossed,
             record_t3, limit, magnitude);

    // each conversion adds its reset, its phases and the edge that stores it
    request_half_periods += 2 * RESET_RISES + conversion_half_periods(t1_expected, record_t2, record_has_t3, record_t3) + 2;

    case (current_step)
      STEP_ZERO: begin
        model_zero = result;
        model_limit = limit;
        next_step = STEP_SIGNAL;
      end

      STEP_SIGNAL: begin
        model_limit = model_limit || limit;
        difference = result - model_zero;
        expected_over = 1'b0;
        if (model_limit) begin
          expected_code = record_polarity ? CODE_MIN : CODE_MAX;
          expected_over = 1'b1;
        end else if (difference > CODE_MAX) begin
          expected_code = CODE_MAX;
          expected_over = 1'b1;
        end else if (difference < CODE_MIN) begin
          expected_code = CODE_MIN;
          expected_over = 1'b1;
        end else begin
          expected_code = int'(difference);
        end
        check(done_rise == record_last_open + 2, $sformatf("%s: DONE rises on the clock after the signal conversion", case_label));
        check(BUSY === 1'b0 && busy_fall == done_rise, $sformatf("%s: BUSY falls with DONE", case_label));
        check(done_rise - request_accept == request_half_periods,
              $sformatf("%s: DONE rises %0d half periods after the request was taken, %0d expected",
                        case_label, done_rise - request_accept, request_half_periods));
        if (request_from_pins) begin
          last_latency = int'((done_rise - request_sample) / 2);
          $display("latency: %s, %s range, %0d clocks from the edge that sampled START to DONE",
                   case_label, record_slow ? "slow" : "fast", last_latency);
        end
        check($signed(CODE) === expected_code,
              $sformatf("%s: CODE %0d, reference %0d", case_label, $signed(CODE), expected_code));
        check(OVER === expected_over,
              $sformatf("%s: OVER %b, reference %b (code %0d)", case_label, OVER, expected_over, expected_code));
        results++;
        sequence_end = slot;
        next_step = STEP_NONE;
      end

      STEP_CAL_FULL: begin
        model_full = magnitude;
        model_failed = limit;
        next_step = STEP_CAL_HALF;
      end

      STEP_CAL_HALF: begin
        model_failed = model_failed || limit;
        slope_measured = floor_divide(model_full - magnitude, 2) - 2048;
        if (slope_measured > 2047 || slope_measured < -2047)
          model_failed = 1;
        else
          model_pending = int'(slope_measured);
        next_step = STEP_CAL_ZERO_REFP;
      end

      STEP_CAL_ZERO_REFP: begin
        model_refp = magnitude;
        model_failed = model_failed || limit;
        next_step = STEP_CAL_ZERO_REFN;
      end

      STEP_CAL_ZERO_REFN: begin
        lag_measured = floor_divide(model_refp + magnitude, 2);
        calibration_applied = !model_failed && !limit && lag_measured <= 511 && lag_measured >= -511;
        if (calibration_applied) begin
          model_slope_error = model_pending;
          model_lag = int'(lag_measured);
        end
        check($signed(dut.slope_error) == model_slope_error,
              $sformatf("%s: stored slope error %0d, reference %0d", case_label, $signed(dut.slope_error), model_slope_error));
        check($signed(dut.lag) == model_lag,
              $sformatf("%s: stored lag %0d, reference %0d", case_label, $signed(dut.lag), model_lag));
        check(CALFAIL === !calibration_applied,
              $sformatf("%s: CALFAIL %b after a calibration that %s its values", case_label, CALFAIL,
                        calibration_applied ? "took" : "kept"));
        check(BUSY === queued_expected,
              $sformatf("%s: BUSY %b at the end of the calibration, %b expected", case_label, BUSY, queued_expected));
        if (queued_expected) begin
          request_accept = record_last_open + 4;
          request_from_pins = 0;
          queued_expected = 0;
        end else begin
          check(busy_fall - request_accept == request_half_periods,
                $sformatf("%s: BUSY falls %0d half periods after the calibration was taken, %0d expected",
                          case_label, busy_fall - request_accept, request_half_periods));
          if (request_from_pins) begin
            last_calibration_clocks = int'((busy_fall - request_sample) / 2);
            $display("latency: %s, %0d clocks from the edge that sampled START to the fall of BUSY",
                     case_label, last_calibration_clocks);
          end
        end
        calibrations++;
        sequence_end = slot;
        next_step = STEP_NONE;
      end

      default: fail("conversion outside any request");
    endcase
  endtask

  always @(CLK) begin
    #(PERIOD / 4.0);
    if (RST_N === 1'b1)
      observe_slot();
  end

  // RST_N abandons the conversion and restores the defaults
  always @(negedge RST_N) begin
    watch = WATCH_RESET;
    next_step = STEP_NONE;
    current_step = STEP_NONE;
    reset_rises = 0;
    model_slope_error = SLOPE_ERROR_DEFAULT;
    model_lag = LAG_DEFAULT;
    model_pending = SLOPE_ERROR_DEFAULT;
    done_rise = -1;
    done_fall = -1;
    request_open = 0;
    busy_reported = 0;
    queued_expected = 0;
    previous_switches = 'x;
    previous_done = 'x;
    previous_busy = 'x;
    previous_calfail = 'x;
  end

  // stimulus helpers
  task automatic set_input(input real volts);
    vin = VCM + volts;
    model_revision++;
  endtask

  task automatic set_model(input real offset, input real lag, input real threshold);
    opamp_offset = offset;
    comparator_lag = lag;
    comparator_offset = threshold;
    model_revision++;
  endtask

  task automatic request(input bit slow, input bit calibration);
    @(posedge CLK);
    #(PERIOD / 4.0);
    RANGE = slow;
    CAL = calibration;
    START = 1'b1;
    repeat (3) @(posedge CLK);
    #(PERIOD / 4.0);
    START = 1'b0;
    CAL = 1'b0;
  endtask

  // START and the mode pins placed about the falling edge that samples START, in ns from that edge
  task automatic request_timed(input bit range_value, input bit cal_value,
                               input real start_at, input real range_at, input real cal_at);
    @(posedge CLK);
    fork
      begin
        #(PERIOD / 2.0 + start_at);
        START = 1'b1;
      end
      begin
        #(PERIOD / 2.0 + range_at);
        RANGE = range_value;
      end
      begin
        #(PERIOD / 2.0 + cal_at);
        CAL = cal_value;
      end
    join
    repeat (4) @(posedge CLK);
    #(PERIOD / 4.0);
    START = 1'b0;
    CAL = 1'b0;
  endtask

  task automatic recover(input string message);
    fail(message);
    RST_N = 1'b0;
    repeat (2) @(posedge CLK);
    #(PERIOD / 4.0);
    RST_N = 1'b1;
  endtask

  task automatic wait_results(input int target, input int clocks, input string label);
    int waited;
    waited = 0;
    while (results < target && waited < clocks) begin
      @(negedge CLK);
      waited++;
    end
    if (results < target)
      recover($sformatf("%s: no result within %0d clocks", label, clocks));
  endtask

  task automatic wait_calibrations(input int target, input int clocks, input string label);
    int waited;
    waited = 0;
    while (calibrations < target && waited < clocks) begin
      @(negedge CLK);
      waited++;
    end
    if (calibrations < target)
      recover($sformatf("%s: calibration did not finish within %0d clocks", label, clocks));
  endtask

  task automatic convert(input bit slow, input real volts, input string label);
    case_label = label;
    set_input(volts);
    request(slow, 1'b0);
    wait_results(results + 1, slow ? 150000 : 3000, label);
  endtask

  task automatic calibrate(input string label);
    int results_before;
    case_label = label;
    results_before = results;
    request(1'b0, 1'b1);
    wait_calibrations(calibrations + 1, 6000, label);
    repeat (40) @(negedge CLK);
    check(results == results_before && DONE === 1'b0, $sformatf("%s: no DONE after a calibration alone", label));
  endtask

  // a request whose mode pins move from their first values near START, which must run the mode that they settle to
  task automatic mode_case(input string label, input bit range_first, input bit cal_first,
                           input bit range_value, input bit cal_value,
                           input real start_at, input real range_at, input real cal_at);
    int results_before;
    int calibrations_before;
    case_label = label;
    RANGE = range_first;
    CAL = cal_first;
    repeat (4) @(negedge CLK);
    results_before = results;
    calibrations_before = calibrations;
    request_timed(range_value, cal_value, start_at, range_at, cal_at);
    if (cal_value) begin
      wait_calibrations(calibrations_before + 1, 6000, label);
      repeat (40) @(negedge CLK);
      check(results == results_before && calibrations == calibrations_before + 1,
            $sformatf("%s: %0d calibrations and %0d results, one calibration expected",
                      label, calibrations - calibrations_before, results - results_before));
    end else begin
      wait_results(results_before + 1, range_value ? 150000 : 3000, label);
      check(calibrations == calibrations_before && results == results_before + 1 && seen_slow[STEP_SIGNAL] == range_value,
            $sformatf("%s: %0d results (slow %b) and %0d calibrations, one %s result expected", label,
                      results - results_before, seen_slow[STEP_SIGNAL], calibrations - calibrations_before,
                      range_value ? "slow" : "fast"));
    end
  endtask

  // RST_N a third of a clock after some clocks of a phase, then the idle outputs and the defaults
  task automatic reset_in(input string label, input watch_t phase, input step_t step, input int clocks);
    int waited;
    case_label = label;
    waited = 0;
    while (!(watch == phase && current_step == step) && waited < 3000) begin
      @(negedge CLK);
      waited++;
    end
    if (watch == phase && current_step == step) begin
      repeat (clocks) @(negedge CLK);
      #(PERIOD / 3.0);
      RST_N = 1'b0;
      #(PERIOD / 8.0);
      check_idle(label);
      repeat (3) @(posedge CLK);
      #(PERIOD / 3.0);
      RST_N = 1'b1;
      repeat (20) @(negedge CLK);
      check_idle({label, ", after the release"});
    end else begin
      recover($sformatf("%s: the phase never came", label));
    end
  endtask

  function automatic real ideal_code(input bit slow, input real volts);
    return 16.0 * volts / (slow ? SLOW_COUNT : FAST_COUNT);
  endfunction

  task automatic check_near(input string label, input real expected, input real tolerance);
    real error;
    error = $itor($signed(CODE)) - expected;
    $display("accuracy: %s code %0d ideal %0.2f error %0.2f sixteenths", label, $signed(CODE), expected, error);
    check(error <= tolerance && error >= -tolerance,
          $sformatf("%s: code %0d is %0.2f sixteenths from %0.2f, within %0.2f expected",
                    label, $signed(CODE), error, expected, tolerance));
  endtask

  // quantisation of both conversions, the default slope error and the default lag, which
  // doubles when the zero and signal conversions differ in polarity
  function automatic real default_tolerance(input bit slow, input real expected);
    real magnitude;
    magnitude = expected < 0.0 ? -expected : expected;
    return (slow ? 16.0 : 2.0) + magnitude * SLOPE_ERROR_DEFAULT / 4096.0 + (slow ? 16.0 : 1.0) * -LAG_DEFAULT;
  endfunction

  task automatic check_idle(input string label);
    check(RESET === 1'b1 && FAST === 1'b1 && SLOW === 1'b0 && SEL_VCM === 1'b1 &&
          SEL_VIN === 1'b0 && SEL_REFP === 1'b0 && SEL_REFN === 1'b0,
          $sformatf("%s: switches at reset, RESET FAST SLOW VIN VCM REFP REFN %b%b%b%b%b%b%b",
                    label, RESET, FAST, SLOW, SEL_VIN, SEL_VCM, SEL_REFP, SEL_REFN));
    check(CODE === 20'd0 && DONE === 1'b0 && OVER === 1'b0 && BUSY === 1'b0 && CALFAIL === 1'b0,
          $sformatf("%s: CODE %h DONE %b OVER %b BUSY %b CALFAIL %b after reset", label, CODE, DONE, OVER, BUSY, CALFAIL));
    check($signed(dut.slope_error) == SLOPE_ERROR_DEFAULT && $signed(dut.lag) == LAG_DEFAULT,
          $sformatf("%s: stored slope error %0d and lag %0d, defaults %0d and %0d",
                    label, $signed(dut.slope_error), $signed(dut.lag), SLOPE_ERROR_DEFAULT, LAG_DEFAULT));
  endtask

  // signal-conversion cases
  task automatic expect_t2(input string label, input int count, input bit limit_hit);
    check(seen_t2[STEP_SIGNAL] == count && seen_t2_limit[STEP_SIGNAL] == limit_hit,
          $sformatf("%s: signal T2 %0d (limit %0d), %0d (limit %0d) intended",
                    label, seen_t2[STEP_SIGNAL], seen_t2_limit[STEP_SIGNAL], count, limit_hit));
  endtask

  task automatic expect_result(input string label, input int code, input bit over);
    check($signed(CODE) === code && OVER === over && DONE === 1'b1,
          $sformatf("%s: CODE %0d OVER %b DONE %b, %0d and %b expected", label, $signed(CODE), OVER, DONE, code, over));
  endtask

  real ratio;
  real lag_sum;
  real slope_sum;
  int code_positive;
  int code_negative;
  int before_conversions;
  int before_results;
  int before_calibrations;
  int kept_slope_error;
  int kept_lag;

  initial begin
    set_model(0.0, 0.0, 0.0);
    set_input(0.0);
    RST_N = 1'b0;
    repeat (4) @(posedge CLK);
    #(PERIOD / 4.0);
    check_idle("power-up reset");
    RST_N = 1'b1;
    repeat (8) @(posedge CLK);

    // fast range
    convert(1'b0, 0.35, "fast +0.35 V");
    check_near("fast +0.35 V", ideal_code(0, 0.35), default_tolerance(0, ideal_code(0, 0.35)));
    convert(1'b0, -0.35, "fast -0.35 V");
    check_near("fast -0.35 V", ideal_code(0, -0.35), default_tolerance(0, ideal_code(0, -0.35)));
    convert(1'b0, 0.02, "fast +0.02 V");
    check_near("fast +0.02 V", ideal_code(0, 0.02), default_tolerance(0, ideal_code(0, 0.02)));
    convert(1'b0, -0.02, "fast -0.02 V");
    check_near("fast -0.02 V", ideal_code(0, -0.02), default_tolerance(0, ideal_code(0, -0.02)));
    convert(1'b0, 0.0, "fast 0 V");
    check_near("fast 0 V", 0.0, default_tolerance(0, 0.0));
    convert(1'b0, 0.1234, "fast +0.1234 V");
    check_near("fast +0.1234 V", ideal_code(0, 0.1234), default_tolerance(0, ideal_code(0, 0.1234)));

    // fast T2 at its limit and just below it, at both ends
    convert(1'b0, 288.2 * FAST_COUNT, "fast T2 over the limit");
    expect_t2("fast T2 over the limit", T2_FAST_LIMIT, 1'b1);
    expect_result("fast T2 over the limit", CODE_MAX, 1'b1);
    convert(1'b0, -288.2 * FAST_COUNT, "fast T2 under the limit");
    expect_t2("fast T2 under the limit", T2_FAST_LIMIT, 1'b1);
    expect_result("fast T2 under the limit", CODE_MIN, 1'b1);
    convert(1'b0, 287.2 * FAST_COUNT, "fast T2 crossing at the limit");
    expect_t2("fast T2 crossing at the limit", T2_FAST_LIMIT, 1'b0);
    check(OVER === 1'b0, "fast T2 crossing at the limit: OVER low");
    convert(1'b0, -287.2 * FAST_COUNT, "fast T2 crossing at the negative limit");
    expect_t2("fast T2 crossing at the negative limit", T2_FAST_LIMIT, 1'b0);
    check(OVER === 1'b0, "fast T2 crossing at the negative limit: OVER low");
    convert(1'b0, 286.3 * FAST_COUNT, "fast T2 one below the limit");
    expect_t2("fast T2 one below the limit", T2_FAST_LIMIT - 1, 1'b0);
    check(OVER === 1'b0, "fast T2 one below the limit: OVER low");

    // T3 up to its limit, with a comparator lag that lengthens the T2 overshoot
    set_model(0.0, 1.45, 0.0);
    convert(1'b0, 100.1 * FAST_COUNT, "T3 at its limit");
    check(seen_t3[STEP_SIGNAL] == T3_LIMIT && seen_t3_limit[STEP_SIGNAL],
          $sformatf("T3 at its limit: T3 count %0d (limit %0d), %0d at the limit intended",
                    seen_t3[STEP_SIGNAL], seen_t3_limit[STEP_SIGNAL], T3_LIMIT));
    expect_result("T3 at its limit", CODE_MAX, 1'b1);
    convert(1'b0, -100.1 * FAST_COUNT, "T3 at its limit, negative");
    check(seen_t3[STEP_SIGNAL] == T3_LIMIT && seen_t3_limit[STEP_SIGNAL] && seen_polarity[STEP_SIGNAL],
          $sformatf("T3 at its limit, negative: T3 count %0d (limit %0d), %0d at the limit intended",
                    seen_t3[STEP_SIGNAL], seen_t3_limit[STEP_SIGNAL], T3_LIMIT));
    expect_result("T3 at its limit, negative", CODE_MIN, 1'b1);
    convert(1'b0, 100.2 * FAST_COUNT, "T3 crossing at the limit");
    check(seen_t3[STEP_SIGNAL] == T3_LIMIT && !seen_t3_limit[STEP_SIGNAL],
          $sformatf("T3 crossing at the limit: T3 count %0d (limit %0d), %0d with a crossing intended",
                    seen_t3[STEP_SIGNAL], seen_t3_limit[STEP_SIGNAL], T3_LIMIT));
    check(OVER === 1'b0, "T3 crossing at the limit: OVER low");
    convert(1'b0, 100.3 * FAST_COUNT, "T3 below the limit");
    check(seen_t3[STEP_SIGNAL] < T3_LIMIT && !seen_t3_limit[STEP_SIGNAL],
          $sformatf("T3 below the limit: T3 count %0d", seen_t3[STEP_SIGNAL]));
    check(OVER === 1'b0, "T3 below the limit: OVER low");
    set_model(0.0, 0.0, 0.0);

    // slow range
    convert(1'b1, 0.010, "slow +10 mV");
    check_near("slow +10 mV", ideal_code(1, 0.010), default_tolerance(1, ideal_code(1, 0.010)));
    convert(1'b1, -0.010, "slow -10 mV");
    check_near("slow -10 mV", ideal_code(1, -0.010), default_tolerance(1, ideal_code(1, -0.010)));
    convert(1'b1, 4800.3 * SLOW_COUNT, "slow T2 over the limit");
    expect_t2("slow T2 over the limit", T2_SLOW_LIMIT, 1'b1);
    expect_result("slow T2 over the limit", CODE_MAX, 1'b1);
    convert(1'b1, -4800.3 * SLOW_COUNT, "slow T2 under the limit");
    expect_t2("slow T2 under the limit", T2_SLOW_LIMIT, 1'b1);
    expect_result("slow T2 under the limit", CODE_MIN, 1'b1);
    convert(1'b1, 4799.2 * SLOW_COUNT, "slow T2 crossing at the limit");
    expect_t2("slow T2 crossing at the limit", T2_SLOW_LIMIT, 1'b0);
    check(OVER === 1'b0, "slow T2 crossing at the limit: OVER low");
    convert(1'b1, 4798.3 * SLOW_COUNT, "slow T2 one below the limit");
    expect_t2("slow T2 one below the limit", T2_SLOW_LIMIT - 1, 1'b0);
    check(OVER === 1'b0, "slow T2 one below the limit: OVER low");

    // mode pins that move with START, on either side of the edge that samples it or one clock behind
    set_input(0.01);
    mode_case("RANGE rises 0.5 ns after the edge that samples START", 1'b0, 1'b0, 1'b1, 1'b0, -0.5, 0.5, -0.5);
    mode_case("RANGE rises 0.5 ns before the edge that samples START", 1'b0, 1'b0, 1'b1, 1'b0, 0.5, -0.5, 0.5);
    mode_case("RANGE rises one clock after START, before an edge", 1'b0, 1'b0, 1'b1, 1'b0, -0.5, PERIOD - 0.5, -0.5);
    mode_case("RANGE rises one clock after START, after an edge", 1'b0, 1'b0, 1'b1, 1'b0, 0.5, PERIOD + 0.5, 0.5);
    mode_case("RANGE falls 0.5 ns after the edge that samples START", 1'b1, 1'b0, 1'b0, 1'b0, -0.5, 0.5, -0.5);
    mode_case("RANGE falls one clock after START", 1'b1, 1'b0, 1'b0, 1'b0, 0.5, PERIOD + 0.5, 0.5);
    mode_case("CAL rises 0.5 ns after the edge that samples START", 1'b0, 1'b0, 1'b0, 1'b1, -0.5, -0.5, 0.5);
    mode_case("CAL rises 0.5 ns before the edge that samples START", 1'b0, 1'b0, 1'b0, 1'b1, 0.5, 0.5, -0.5);
    mode_case("CAL rises one clock after START, before an edge", 1'b0, 1'b0, 1'b0, 1'b1, -0.5, -0.5, PERIOD - 0.5);
    mode_case("CAL rises one clock after START, after an edge", 1'b0, 1'b0, 1'b0, 1'b1, 0.5, 0.5, PERIOD + 0.5);
    mode_case("CAL falls 0.5 ns after the edge that samples START", 1'b0, 1'b1, 1'b0, 1'b0, -0.5, -0.5, 0.5);
    mode_case("CAL falls one clock after START", 1'b0, 1'b1, 1'b0, 1'b0, 0.5, 0.5, PERIOD + 0.5);

    // a calibration always runs in the fast range
    case_label = "calibration requested with RANGE at 1";
    before_results = results;
    before_calibrations = calibrations;
    request(1'b1, 1'b1);
    wait_calibrations(before_calibrations + 1, 6000, case_label);
    check(results == before_results && !seen_slow[STEP_CAL_FULL] && !seen_slow[STEP_CAL_HALF] &&
          !seen_slow[STEP_CAL_ZERO_REFP] && !seen_slow[STEP_CAL_ZERO_REFN],
          "calibration requested with RANGE at 1: four fast steps and no result");
    RANGE = 1'b0;

    // a zero conversion at its T2 limit saturates the result, whatever the signal conversion reads
    set_model(0.0, 0.0, 300.0 * INT_FAST_COUNT);
    convert(1'b0, -0.2, "zero conversion at its T2 limit");
    check(seen_t2_limit[STEP_ZERO] && !seen_t2_limit[STEP_SIGNAL] && !seen_t3_limit[STEP_SIGNAL],
          "zero conversion at its T2 limit: the zero conversion at its limit and the signal conversion inside its own");
    expect_result("zero conversion at its T2 limit", CODE_MAX, 1'b1);
    set_model(0.0, 0.0, -300.0 * INT_FAST_COUNT);
    convert(1'b0, 0.2, "zero conversion at its T2 limit, negative");
    check(seen_t2_limit[STEP_ZERO] && !seen_t2_limit[STEP_SIGNAL] && !seen_t3_limit[STEP_SIGNAL],
          "zero conversion at its T2 limit, negative: the zero conversion at its limit and the signal conversion inside its own");
    expect_result("zero conversion at its T2 limit, negative", CODE_MIN, 1'b1);
    set_model(0.0, 0.0, 0.0);

    // a START during a result is ignored, and RANGE is taken at START
    case_label = "START during a result";
    set_input(0.1);
    before_conversions = conversions;
    before_results = results;
    before_calibrations = calibrations;
    request(1'b0, 1'b0);
    repeat (300) @(negedge CLK);
    request(1'b1, 1'b1);
    check(BUSY === 1'b1, "START during a result: BUSY high at the second START");
    repeat (300) @(negedge CLK);
    request(1'b1, 1'b0);
    check(BUSY === 1'b1, "START during a result: BUSY high at the third START");
    wait_results(before_results + 1, 3000, "START during a result");
    repeat (600) @(negedge CLK);
    check(results == before_results + 1 && conversions == before_conversions + 2 && calibrations == before_calibrations,
          $sformatf("START during a result: %0d results and %0d conversions, 1 and 2 expected",
                    results - before_results, conversions - before_conversions));
    check(!seen_slow[STEP_SIGNAL], "START during a result: the result stays in the fast range");
    check(RESET === 1'b1 && DONE === 1'b1, "START during a result: idle with DONE high afterwards");
    RANGE = 1'b0;

    // a calibration at the typical figures, which must read about the defaults
    set_model(0.4 * SLOPE_ERROR_DEFAULT / 4096.0, -LAG_DEFAULT / 2.0, 0.0);
    calibrate("calibration at the typical figures");
    check(calibration_applied && CALFAIL === 1'b0, "calibration at the typical figures: values taken");
    check(seen_t1[STEP_CAL_ZERO_REFP] == T1_FORCED && seen_t1[STEP_CAL_ZERO_REFN] == T1_FORCED,
          $sformatf("calibration at the typical figures: forced T1 of %0d and %0d clocks, %0d expected",
                    seen_t1[STEP_CAL_ZERO_REFP], seen_t1[STEP_CAL_ZERO_REFN], T1_FORCED));
    check(model_slope_error >= SLOPE_ERROR_DEFAULT - 1 && model_slope_error <= SLOPE_ERROR_DEFAULT + 1 &&
          model_lag >= LAG_DEFAULT - 1 && model_lag <= LAG_DEFAULT + 1,
          $sformatf("calibration at the typical figures: slope error %0d and lag %0d, within one of %0d and %0d expected",
                    model_slope_error, model_lag, SLOPE_ERROR_DEFAULT, LAG_DEFAULT));
    $display("calibration at the typical figures: %0d clocks", last_calibration_clocks);

    // calibration on a known ratio and lag, and its effect on later codes
    set_model(0.002, 0.37, 0.0);
    ratio = (VREF + 0.002) / (VREF - 0.002);
    convert(1'b0, 0.35, "before calibration +0.35 V");
    code_positive = $signed(CODE);
    convert(1'b0, -0.35, "before calibration -0.35 V");
    code_negative = $signed(CODE);
    check(code_positive + code_negative > 16 || code_positive + code_negative < -16,
          $sformatf("the op-amp offset shows before calibration: +0.35 V and -0.35 V give %0d and %0d",
                    code_positive, code_negative));
    calibrate("calibration, ratio 1.01");
    check(calibration_applied, "calibration, ratio 1.01: values taken");
    check(seen_t1[STEP_CAL_FULL] == T1_FAST && seen_t1[STEP_CAL_HALF] == T1_HALF,
          "calibration, ratio 1.01: T1 of 256 and 128 clocks");
    check(model_slope_error > 2048.0 * (ratio - 1.0) - 1.5 && model_slope_error < 2048.0 * (ratio - 1.0) + 1.5,
          $sformatf("calibration, ratio 1.01: slope error %0d, %0.2f expected within 1.5", model_slope_error, 2048.0 * (ratio - 1.0)));
    check(model_lag > -2.0 * 0.37 - 2.0 && model_lag < -2.0 * 0.37 + 2.0,
          $sformatf("calibration, ratio 1.01: lag %0d, %0.2f expected within 2", model_lag, -2.0 * 0.37));
    convert(1'b0, 0.35, "after calibration +0.35 V");
    check_near("after calibration +0.35 V", ideal_code(0, 0.35), 2.0);
    code_positive = $signed(CODE);
    convert(1'b0, -0.35, "after calibration -0.35 V");
    check_near("after calibration -0.35 V", ideal_code(0, -0.35), 2.0);
    code_negative = $signed(CODE);
    check(code_positive + code_negative <= 2 && code_positive + code_negative >= -2,
          $sformatf("after calibration +0.35 V and -0.35 V give %0d and %0d", code_positive, code_negative));

    // the slope error over crossing phases, on a ratio below one
    ratio = (VREF - 0.0015) / (VREF + 0.0015);
    slope_sum = 0.0;
    for (int phase = 0; phase < 8; phase++) begin
      set_model(-0.0015, 0.8, -(0.2 + phase / 8.0 + phase / 128.0) * INT_FAST_COUNT);
      calibrate($sformatf("slope calibration phase %0d", phase));
      check(calibration_applied, $sformatf("slope calibration phase %0d: values taken", phase));
      slope_sum += model_slope_error;
    end
    $display("calibration: mean slope error %0.3f", slope_sum / 8.0);
    check(slope_sum / 8.0 > 2048.0 * (ratio - 1.0) - 0.5 && slope_sum / 8.0 < 2048.0 * (ratio - 1.0) + 0.5,
          $sformatf("mean slope error %0.3f over 8 phases, %0.3f expected within 0.5", slope_sum / 8.0, 2048.0 * (ratio - 1.0)));

    // every clock of comparator lag adds 16 sixteenths to a slow magnitude, and the slow range
    // takes eight stored lags off it, so the stored lag must average twice the comparator lag.
    // The comparator offsets spread the crossings over one T2 count and one T3 count.
    lag_sum = 0.0;
    for (int phase = 0; phase < 16; phase++) begin
      set_model(0.0, 1.3, -(0.2 + phase / 16.0 + phase / 256.0) * INT_FAST_COUNT);
      calibrate($sformatf("lag calibration phase %0d", phase));
      check(calibration_applied, $sformatf("lag calibration phase %0d: values taken", phase));
      lag_sum += model_lag;
    end
    $display("calibration: mean lag %0.3f", lag_sum / 16.0);
    check(lag_sum / 16.0 > -2.0 * 1.3 - 0.3 && lag_sum / 16.0 < -2.0 * 1.3 + 0.3,
          $sformatf("mean stored lag %0.3f over 16 phases, %0.3f (twice the comparator lag) expected within 0.3",
                    lag_sum / 16.0, -2.0 * 1.3));

    // a START during a calibration is served after it, and the slow result uses the new lag
    case_label = "START during a calibration";
    set_model(-0.0015, 1.3, 0.0);
    set_input(-0.003);
    before_results = results;
    before_calibrations = calibrations;
    request(1'b0, 1'b1);
    repeat (400) @(negedge CLK);
    queued_expected = 1;
    request(1'b1, 1'b0);
    RANGE = 1'b0;
    wait_calibrations(before_calibrations + 1, 6000, "START during a calibration");
    check(results == before_results && DONE === 1'b0, "START during a calibration: no DONE at the end of the calibration");
    check(BUSY === 1'b1, "START during a calibration: BUSY stays high after the calibration");
    wait_results(before_results + 1, 150000, "START during a calibration");
    check(seen_slow[STEP_SIGNAL] && seen_slow[STEP_ZERO], "START during a calibration: the queued result runs in the slow range");
    check(seen_reset_open[STEP_ZERO] - seen_end[STEP_CAL_ZERO_REFN] == 33,
          $sformatf("START during a calibration: the result starts %0d half periods after it, 33 expected",
                    seen_reset_open[STEP_ZERO] - seen_end[STEP_CAL_ZERO_REFN]));
    // two slow counts, for the quantisers and the lag correction of both conversions
    check_near("queued slow -3 mV", ideal_code(1, -0.003), 32.0);

    // forced steps may run T3 beyond 48 and stop at 240
    set_model(0.0, 0.0, -5.45 * INT_FAST_COUNT);
    calibrate("calibration with a large comparator offset");
    check(seen_t3[STEP_CAL_ZERO_REFN] > T3_LIMIT && !seen_t3_limit[STEP_CAL_ZERO_REFN] && calibration_applied,
          $sformatf("forced T3 count %0d beyond %0d without reaching its limit, and values taken",
                    seen_t3[STEP_CAL_ZERO_REFN], T3_LIMIT));
    set_model(0.0, 0.0, -7.2 * INT_FAST_COUNT);
    calibrate("calibration with an offset beyond 112 clocks of T3");
    check(seen_t3[STEP_CAL_ZERO_REFN] > 112 && !seen_t3_limit[STEP_CAL_ZERO_REFN] && calibration_applied,
          $sformatf("calibration with an offset beyond 112 clocks of T3: forced T3 count %0d, values taken %b",
                    seen_t3[STEP_CAL_ZERO_REFN], calibration_applied));
    set_model(0.0, 0.0, -13.6 * INT_FAST_COUNT);
    calibrate("calibration near the forced T3 limit");
    check(seen_t3[STEP_CAL_ZERO_REFN] > T3_FORCED_LIMIT - 16 && !seen_t3_limit[STEP_CAL_ZERO_REFN] && calibration_applied,
          $sformatf("calibration near the forced T3 limit: forced T3 count %0d, values taken %b",
                    seen_t3[STEP_CAL_ZERO_REFN], calibration_applied));
    kept_slope_error = model_slope_error;
    kept_lag = model_lag;
    set_model(0.0, 0.0, -14.4 * INT_FAST_COUNT);
    calibrate("calibration at the forced T3 limit");
    check(seen_t3[STEP_CAL_ZERO_REFN] == T3_FORCED_LIMIT && seen_t3_limit[STEP_CAL_ZERO_REFN],
          $sformatf("forced T3 count %0d at the limit %0d", seen_t3[STEP_CAL_ZERO_REFN], T3_FORCED_LIMIT));
    check(!calibration_applied && model_slope_error == kept_slope_error && model_lag == kept_lag,
          "calibration at the forced T3 limit keeps the values it had");
    check(CALFAIL === 1'b1, "calibration at the forced T3 limit: CALFAIL high");

    // a T2 limit in the calibration keeps the values too
    set_model(0.03, 0.0, 0.0);
    calibrate("calibration at the T2 limit");
    check(seen_t2_limit[STEP_CAL_FULL], "calibration at the T2 limit: T2 of the first step at its limit");
    check(!calibration_applied && model_slope_error == kept_slope_error && model_lag == kept_lag,
          "calibration at the T2 limit keeps the values it had");
    check(CALFAIL === 1'b1, "calibration at the T2 limit: CALFAIL high");
    convert(1'b0, 0.2, "after a failed calibration");
    check(CALFAIL === 1'b1, "after a failed calibration: CALFAIL held through a result");

    // RST_N restores the defaults, also in the middle of a conversion
    set_model(0.002, 0.0, 0.0);
    calibrate("calibration before RST_N");
    check(model_slope_error != SLOPE_ERROR_DEFAULT || model_lag != LAG_DEFAULT,
          "calibration before RST_N: values differ from the defaults");
    check(CALFAIL === 1'b0, "calibration before RST_N: a good calibration clears CALFAIL");
    case_label = "RST_N during a conversion";
    set_model(0.0, 0.0, 0.0);
    set_input(0.2);
    request(1'b0, 1'b0);
    repeat (200) @(negedge CLK);
    #(PERIOD / 3.0);
    RST_N = 1'b0;
    #(PERIOD / 8.0);
    check_idle("RST_N during a conversion");
    repeat (3) @(posedge CLK);
    #(PERIOD / 3.0);
    RST_N = 1'b1;
    repeat (20) @(negedge CLK);
    check_idle("after RST_N");
    convert(1'b0, 0.2, "after RST_N");
    convert(1'b0, -0.2, "after RST_N, negative");

    // RST_N in T2 and in T3 of a signal conversion, each after a calibration away from the defaults
    set_model(0.002, 0.0, 0.0);
    calibrate("calibration before RST_N in T2");
    set_model(0.0, 0.0, 0.0);
    set_input(0.2);
    request(1'b0, 1'b0);
    reset_in("RST_N during T2", IN_T2, STEP_SIGNAL, 40);
    convert(1'b0, 0.2, "after RST_N during T2");
    check_near("after RST_N during T2", ideal_code(0, 0.2), default_tolerance(0, ideal_code(0, 0.2)));
    set_model(-0.002, 0.0, 0.0);
    calibrate("calibration before RST_N in T3");
    set_model(0.0, 0.0, 0.0);
    set_input(-0.2);
    request(1'b0, 1'b0);
    reset_in("RST_N during T3", IN_T3, STEP_SIGNAL, 5);
    convert(1'b0, -0.2, "after RST_N during T3");
    check_near("after RST_N during T3", ideal_code(0, -0.2), default_tolerance(0, ideal_code(0, -0.2)));

    // RST_N in a calibration, with CALFAIL high from the one before
    set_model(0.002, 0.0, 0.0);
    calibrate("calibration before a failed one");
    set_model(0.0, 0.0, -14.4 * INT_FAST_COUNT);
    calibrate("failed calibration before RST_N");
    check(CALFAIL === 1'b1 && (model_slope_error != SLOPE_ERROR_DEFAULT || model_lag != LAG_DEFAULT),
          "failed calibration before RST_N: CALFAIL high and values away from the defaults");
    set_model(0.0, 0.0, 0.0);
    request(1'b0, 1'b1);
    reset_in("RST_N during a calibration", IN_T1, STEP_CAL_HALF, 30);
    convert(1'b0, 0.3, "after RST_N during a calibration");
    check_near("after RST_N during a calibration", ideal_code(0, 0.3), default_tolerance(0, ideal_code(0, 0.3)));

    check(results > 0 && checks > 0, "the bench made its checks");
    $display("summary: %0d results, %0d calibrations, %0d conversions, %0d checks", results, calibrations, conversions, checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
