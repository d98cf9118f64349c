// Testbench driving the escflash model with the converter benches' ramp or sine and writing one code a conversion.
`timescale 1ps / 1fs

module escflash_tb;

  real  vdd, vss, vrefh, vrefl, vin;
  logic clk, test, seg1, seg0;
  logic d3, d2, d1, d0;

  escflash dut (
    .VDD(vdd), .VSS(vss), .VREFH(vrefh), .VREFL(vrefl), .VIN(vin),
    .CLK(clk), .TEST(test), .SEG1(seg1), .SEG0(seg0),
    .D3(d3), .D2(d2), .D1(d1), .D0(d0)
  );

  // STIMULUS
  // ramp: conversion n samples vrefl + (n - lead + 0.5) LSB/16, as benches/ramp.sp
  // sine: amplitude 0.2 * 10^(-0.5/20) V about the range's middle at cycles/conversions of fclk
  string stimulus, codes_file;
  real   fclk, period, lsb, amplitude, middle, frequency;
  int    lead, conversions, cycles, fd;
  localparam real VIN_STEP = 5e-12;
  localparam real PI = 3.141592653589793;

  function automatic real input_at(input real t);
    if (stimulus == "ramp")
      return vrefl + (vrefh - vrefl) / 256.0 * (t / period - lead);
    return middle + amplitude * $sin(2.0 * PI * frequency * (t - (lead + 0.5) * period));
  endfunction

  initial begin
    real t;
    int n;
    if (!$value$plusargs("stimulus=%s", stimulus)) $fatal(1, "testbench: no +stimulus=ramp|sine");
    if (!$value$plusargs("codes=%s", codes_file)) $fatal(1, "testbench: no +codes=FILE");
    if (!$value$plusargs("fclk=%g", fclk)) $fatal(1, "testbench: no +fclk=");
    if (!$value$plusargs("vrefl=%g", vrefl)) $fatal(1, "testbench: no +vrefl=");
    if (!$value$plusargs("vrefh=%g", vrefh)) $fatal(1, "testbench: no +vrefh=");
    if (!$value$plusargs("vdd=%g", vdd)) $fatal(1, "testbench: no +vdd=");
    if (stimulus == "ramp") begin
      lead = 8;
      conversions = 256;
    end else if (stimulus == "sine") begin
      lead = 8;
      if (!$value$plusargs("conversions=%d", conversions)) conversions = 1024;
      if (!$value$plusargs("cycles=%d", cycles)) cycles = 497;
    end else $fatal(1, "testbench: unknown stimulus %s", stimulus);
    period = 1.0 / fclk;
    lsb = (vrefh - vrefl) / 16.0;
    amplitude = 0.2 * $pow(10.0, -0.5 / 20.0);
    middle = (vrefh + vrefl) / 2.0;
    frequency = cycles * fclk / conversions;
    vss = 0.0;
    test = 1'b0;
    seg1 = 1'b0;
    seg0 = 1'b0;
    fd = $fopen(codes_file, "w");
    if (fd == 0) $fatal(1, "testbench: can't write %s", codes_file);
    vin = input_at(0.0);
    clk = 1'b1;
    fork
      // clock: high first (track), falls at T/2 + n T
      forever begin
        #(period * 0.5e12) clk = 1'b0;
        #(period * 0.5e12) clk = 1'b1;
      end
      // input on a fine grid, offset from the clock's edges
      forever begin
        #(VIN_STEP * 1e12);
        vin = input_at($realtime * 1e-12);
      end
      // codes read halfway between rising edges: conversion n at (n + 1.5) T
      begin
        #(1.5 * period * 1e12);
        for (n = 0; n < lead + conversions; n++) begin
          if (n >= lead) $fdisplay(fd, "%0d", {d3, d2, d1, d0});
          #(period * 1e12);
        end
        $fclose(fd);
        $finish;
      end
    join
  end

endmodule
