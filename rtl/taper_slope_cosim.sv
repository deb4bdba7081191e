`timescale 1ns / 1ps

// ngspice d_cosim maps element 0 of an XSPICE vector to the most
// significant bit, so each concatenation lists its pins in element order
module taper_slope_cosim (
  input  wire [5:0]  inputs,   // CLK RST_N START RANGE CAL CMP
  output wire [30:0] outputs   // RESET FAST SLOW SEL_VIN SEL_VCM SEL_REFP SEL_REFN DONE OVER BUSY CALFAIL CODE[19:0]
);

  wire        clk;
  wire        rst_n;
  wire        start;
  wire        range_slow;
  wire        cal;
  wire        cmp;
  wire        reset;
  wire        fast;
  wire        slow;
  wire        sel_vin;
  wire        sel_vcm;
  wire        sel_refp;
  wire        sel_refn;
  wire        done;
  wire        over;
  wire        busy;
  wire        calfail;
  wire [19:0] code;

  assign {clk, rst_n, start, range_slow, cal, cmp} = inputs;
  assign outputs = {reset, fast, slow, sel_vin, sel_vcm, sel_refp, sel_refn, done, over, busy, calfail, code};

  taper_slope_ctrl controller (
    .CLK      (clk),
    .RST_N    (rst_n),
    .START    (start),
    .RANGE    (range_slow),
    .CAL      (cal),
    .CMP      (cmp),
    .RESET    (reset),
    .FAST     (fast),
    .SLOW     (slow),
    .SEL_VIN  (sel_vin),
    .SEL_VCM  (sel_vcm),
    .SEL_REFP (sel_refp),
    .SEL_REFN (sel_refn),
    .CODE     (code),
    .DONE     (done),
    .OVER     (over),
    .BUSY     (busy),
    .CALFAIL  (calfail)
  );

endmodule
