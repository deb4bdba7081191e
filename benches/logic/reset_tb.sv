`timescale 1ns / 1ps

module reset_tb;

  localparam real PERIOD = 1.0e9 / 3.2768e6;
  localparam int OUTPUT_BITS = 31;

  logic CLK = 1'b0;
  logic RST_N = 1'b1;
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

  wire [OUTPUT_BITS-1:0] outputs = {CODE, CALFAIL, BUSY, DONE, OVER, RESET, FAST, SLOW, SEL_VIN, SEL_VCM, SEL_REFP, SEL_REFN};

  always #(PERIOD / 2.0) CLK = !CLK;

  // comparator stand-in, a pseudo-random sequence on rising edges, or held high to fail a calibration
  logic [15:0] sequence_state = 16'hACE1;
  bit comparator_stuck = 0;

  always @(posedge CLK) begin
    sequence_state = {sequence_state[14:0], sequence_state[15] ^ sequence_state[13] ^ sequence_state[12] ^ sequence_state[10]};
    CMP = comparator_stuck || (sequence_state[0] & sequence_state[3]);
  end

  logic [OUTPUT_BITS-1:0] unknown_seen = '0;
  bit watching = 0;
  int samples = 0;
  int results = 0;
  int requests = 0;
  int calibration_ends = 0;
  int calibration_failures = 0;

  task automatic sample(input string moment);
    for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
        if (!unknown_seen[bit_index])
          $display("unknown: output bit %0d is %b %s at %0.1f ns", bit_index, outputs[bit_index], moment, $realtime);
        unknown_seen[bit_index] = 1'b1;
      end
    samples++;
  endtask

  // every edge, as the edge sees the outputs and once they have settled
  always @(CLK)
    if (watching) begin
      sample("at a clock edge");
      #1;
      sample("after a clock edge");
    end

  always @(posedge DONE)
    if (watching)
      results++;

  always @(posedge BUSY)
    if (watching)
      requests++;

  always @(posedge CALFAIL)
    if (watching)
      calibration_failures++;

  // A fall of BUSY without DONE ends a calibration. DONE rises on the same edge, so it is read a nanosecond later.
  always @(negedge BUSY)
    if (watching && RST_N === 1'b1) begin
      #1;
      if (DONE !== 1'b1)
        calibration_ends++;
    end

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

  task automatic assert_reset();
    RST_N = 1'b0;
    #1;
    sample("after RST_N falls");
    repeat (5) @(posedge CLK);
    #(PERIOD / 3.0);
    RST_N = 1'b1;
  endtask

  int count_unknown;

  initial begin
    #(PERIOD / 8.0);
    watching = 1;
    assert_reset();
    repeat (20) @(posedge CLK);

    request(1'b0, 1'b0);
    repeat (2000) @(posedge CLK);
    request(1'b0, 1'b1);
    repeat (3000) @(posedge CLK);
    request(1'b0, 1'b0);
    repeat (2000) @(posedge CLK);

    // reset in the middle of a slow conversion
    request(1'b1, 1'b0);
    repeat (3000) @(posedge CLK);
    #(PERIOD / 5.0);
    assert_reset();
    repeat (20) @(posedge CLK);
    request(1'b0, 1'b0);
    repeat (2000) @(posedge CLK);

    // a failed calibration, a reset in the middle of the next, then a calibration alone and one with a START queued behind it
    comparator_stuck = 1;
    request(1'b0, 1'b1);
    repeat (3000) @(posedge CLK);
    comparator_stuck = 0;
    request(1'b0, 1'b1);
    repeat (200) @(posedge CLK);
    #(PERIOD / 7.0);
    assert_reset();
    repeat (20) @(posedge CLK);
    request(1'b0, 1'b1);
    repeat (3000) @(posedge CLK);
    request(1'b0, 1'b1);
    repeat (100) @(posedge CLK);
    request(1'b0, 1'b0);
    repeat (4000) @(posedge CLK);

    count_unknown = 0;
    for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
      if (unknown_seen[bit_index])
        count_unknown++;
    $display("reset test: %0d samples, %0d results, %0d requests taken, %0d calibrations ended, %0d failed",
             samples, results, requests, calibration_ends, calibration_failures);
    if (results < 4 || requests < 9 || calibration_ends < 3 || calibration_failures < 1)
      $fatal(1, "reset test: %0d results, %0d requests, %0d calibration ends and %0d failed calibrations, too few to drive every output",
             results, requests, calibration_ends, calibration_failures);
    $display("unknown_outputs = %0d", count_unknown);
    $finish;
  end

endmodule
