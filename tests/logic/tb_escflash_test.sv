`timescale 1ps / 1fs

module tb_escflash_test;

  localparam real PERIOD = 5000.0;              // ps, 200 MS/s
  localparam int  WATCHDOG = 20000;             // clock cycles for one run

  // CONVERTER AND TEST LOGIC
  real  vdd, vss, vrefh, vrefl, vin;
  logic clk;
  logic d3, d2, d1, d0;
  logic reset_n, start;
  logic [11:0] length;
  logic [4:0]  address;
  logic [7:0]  read_data;
  logic        test, busy, done, window, missing_any;
  logic [1:0]  seg;

  escflash adc (
    .VDD(vdd), .VSS(vss), .VREFH(vrefh), .VREFL(vrefl), .VIN(vin),
    .CLK(clk), .TEST(test), .SEG1(seg[1]), .SEG0(seg[0]),
    .D3(d3), .D2(d2), .D1(d1), .D0(d0)
  );

  escflash_test histogram (
    .clk(clk), .reset_n(reset_n), .start(start), .length(length), .code({d3, d2, d1, d0}),
    .address(address), .read_data(read_data), .test(test), .seg(seg), .busy(busy), .done(done),
    .window(window), .missing_any(missing_any)
  );

  // CHECKS
  int checks, failures;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL: %s", what);
    end
  endtask

  // PARAMETERS
  // The bench reads the model's own parameter file to predict each fine decision.
  string parameter_name [64];
  real   parameter_value [64];
  int    parameters;

  task automatic read_params(input string file);
    int fd, fields;
    string line, name;
    real value;
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "testbench: can't open %s", file);
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          line = line.substr(0, i - 1);
          break;
        end
      name = "";
      fields = $sscanf(line, "%s %g", name, value);
      if (fields == 2 && parameters < 64) begin
        parameter_name[parameters] = name;
        parameter_value[parameters] = value;
        parameters++;
      end
    end
    $fclose(fd);
  endtask

  function automatic real param(input string name);
    for (int i = 0; i < parameters; i++) if (parameter_name[i] == name) return parameter_value[i];
    $fatal(1, "testbench: the parameter file gives no %s", name);
    return 0.0;
  endfunction

  function automatic real tap(input int k);
    real total, below;
    total = 2.0 * param("rs_ref");
    below = param("rs_ref");
    for (int i = 1; i <= 16; i++) begin
      total += param($sformatf("r_seg%0d", i));
      if (i <= k) below += param($sformatf("r_seg%0d", i));
    end
    return vrefl + (vrefh - vrefl) * below / total;
  endfunction

  // Fine decision in test mode at input v: held input with pedestal against the mux output, which starts from
  // VIN and settles towards its tap from SEL to CKBF. Returns +1 high, -1 low, 0 within the margin.
  function automatic int fine_decision(input real v, input int j, input real margin);
    real held, y, overdrive;
    held = v + param("th_ped0") + param("th_ped1") * v + param("th_ped2") * v * v;
    y = tap(j) + (v - tap(j)) * $exp(-(param("t_ckbf") - param("t_sel")) / param("mux_tau"));
    overdrive = held - (y + param($sformatf("vos%0d", j)));
    if (overdrive > margin) return 1;
    if (overdrive < -margin) return -1;
    return 0;
  endfunction

  // STIMULUS
  // Conversion i of segment s's window samples the ramp at vrefl + 4 s LSB + (i + 0.5) LSB/16; the conversions
  // after the window keep the ramp going. A dc case holds VIN.
  string stimulus;
  real   dc, lsb;
  int    index;
  logic  window_last;
  logic [1:0] seg_last;

  function automatic real ramp_point(input int s, input int i);
    return vrefl + 4 * s * lsb + (i + 0.5) * lsb / 16.0;
  endfunction

  function automatic real input_at(input int s, input int i);
    return (stimulus == "dc") ? dc : ramp_point(s, i);
  endfunction

  initial clk = 1'b1;
  always #(PERIOD / 2) clk = ~clk;

  always @(posedge clk) begin
    #10;
    if (window && (!window_last || seg != seg_last)) index = 0;
    if (busy) begin
      vin = input_at(seg, index);
      index++;
    end
    window_last = window;
    seg_last = seg;
  end

  // REFERENCE FROM THE CONVERTER'S OUTPUTS
  // Each conversion is tagged at its sampling fall with the pins in force there, and its code is read at the
  // next fall, halfway between the two rises.
  int  reference_hits [16];
  int  reference_stray;
  int  window_count [4];
  int  dropped_count [4];
  int  dropped_wrong;
  int  window_wrong;
  bit  tag_valid, tag_window, tag_test;
  logic [1:0] tag_seg;
  int  run_segment;
  bit  counting;

  always @(negedge clk) begin
    logic [3:0] code;
    code = {d3, d2, d1, d0};
    if (counting && tag_valid) begin
      if (tag_window) begin
        if (!tag_test || tag_seg != 2'(run_segment)) window_wrong++;
        window_count[tag_seg]++;
        if (code[3:2] == tag_seg) reference_hits[code]++;
        else reference_stray++;
      end else if (tag_test && busy) begin
        dropped_count[tag_seg]++;
      end
    end
    if (window && tag_valid && (!tag_window || tag_seg != seg)) begin
      run_segment = seg;
      // the first window conversion of a segment follows exactly the conversions in flight at its change
      if (seg != 2'd0 && dropped_count[seg - 2'd1] != 2) dropped_wrong++;
    end
    tag_valid = 1'b1;
    tag_window = window;
    tag_test = test;
    tag_seg = seg;
  end

  // REGISTER READS
  task automatic read_register(input logic [4:0] where, output logic [7:0] value);
    @(negedge clk) address = where;
    @(posedge clk);
    @(negedge clk) value = read_data;
  endtask

  // ONE RUN
  task automatic run(input int conversions, input logic [15:0] missing_expected, input real margin);
    logic [7:0] hits [16];
    logic [7:0] value, stray, status;
    logic [15:0] missing;
    int cycles, expected, lowest, highest, below, highs, sure;
    bit saturated_expected, any_saturated;

    for (int k = 0; k < 16; k++) reference_hits[k] = 0;
    for (int s = 0; s < 4; s++) begin
      window_count[s] = 0;
      dropped_count[s] = 0;
    end
    reference_stray = 0;
    dropped_wrong = 0;
    window_wrong = 0;
    run_segment = 0;

    @(negedge clk);
    length = 12'(conversions);
    start = 1'b1;
    counting = 1'b1;
    @(negedge clk) start = 1'b0;
    check(busy && test, "busy and TEST rise after start");
    cycles = 0;
    while (!done && cycles < WATCHDOG) begin
      @(negedge clk);
      cycles++;
    end
    check(done, $sformatf("run of %0d conversions a segment ends within %0d cycles", conversions, WATCHDOG));
    repeat (3) @(negedge clk);
    counting = 1'b0;
    check(!busy && !test && !window, "busy, TEST and window fall at the end");

    // every segment: its window, the conversions dropped, the setting they carried
    for (int s = 0; s < 4; s++)
      check(window_count[s] == conversions, $sformatf("segment %0d: %0d window conversions, %0d expected", s,
            window_count[s], conversions));
    check(window_wrong == 0, $sformatf("%0d window conversions sampled with a wrong TEST or SEG", window_wrong));
    check(dropped_wrong == 0, $sformatf("%0d segment changes not preceded by exactly 2 dropped conversions",
          dropped_wrong));

    // hits against the converter's own codes
    any_saturated = 1'b0;
    saturated_expected = (reference_stray > 255);
    for (int k = 0; k < 16; k++) begin
      read_register(5'(k), value);
      hits[k] = value;
      expected = (reference_hits[k] > 255) ? 255 : reference_hits[k];
      if (reference_hits[k] > 255) saturated_expected = 1'b1;
      if (hits[k] == 8'hff) any_saturated = 1'b1;
      check(hits[k] === 8'(expected), $sformatf("code %0d: %0d hits read, %0d from the converter's outputs", k,
            hits[k], reference_hits[k]));
    end
    read_register(5'h12, stray);
    check(stray === 8'((reference_stray > 255) ? 255 : reference_stray),
          $sformatf("stray %0d, %0d from the converter's outputs", stray, reference_stray));
    check(stray === 8'd0, $sformatf("stray %0d: a conversion outside its segment was counted", stray));

    // missing codes against the known answer
    read_register(5'h10, value);
    missing[7:0] = value;
    read_register(5'h11, value);
    missing[15:8] = value;
    check(missing === missing_expected, $sformatf("missing codes %h, %h expected", missing, missing_expected));
    for (int k = 0; k < 16; k++)
      check(missing[k] === (reference_hits[k] == 0), $sformatf("code %0d: missing flag against its hits", k));
    check(missing_any === (missing_expected != 0), "missing_any");

    read_register(5'h13, status);
    check(status === {2'b00, 2'b00, saturated_expected, missing_expected != 0, 1'b1, 1'b0},
          $sformatf("status %b", status));

    // hits against the thresholds that the parameters give: for each fine threshold, the conversions below it
    for (int s = 0; s < 4; s++)
      for (int i = 1; i <= 3; i++) begin
        lowest = 0;
        highest = 0;
        for (int n = 0; n < conversions; n++) begin
          highs = 0;
          sure = 0;
          for (int k = 1; k <= 3; k++) begin
            case (fine_decision(input_at(s, n), 4 * s + k, margin))
              1:  begin highs++; sure++; end
              0:  highs++;
              default: ;
            endcase
          end
          if (highs < i) lowest++;
          if (sure < i) highest++;
        end
        below = 0;
        for (int k = 4 * s; k < 4 * s + i; k++) below += any_saturated ? reference_hits[k] : hits[k];
        check(below >= lowest && below <= highest, $sformatf("segment %0d: %0d conversions below code %0d, %0d to %0d from the parameters",
              s, below, 4 * s + i, lowest, highest));
      end
  endtask

  // SEQUENCE
  initial begin
    string file;
    int conversions, conversions_again;
    logic [15:0] missing_expected;
    real margin;

    checks = 0;
    failures = 0;
    parameters = 0;
    if (!$value$plusargs("params=%s", file)) $fatal(1, "testbench: no +params=FILE");
    read_params(file);
    if (!$value$plusargs("stimulus=%s", stimulus)) $fatal(1, "testbench: no +stimulus=ramp|dc");
    if (!$value$plusargs("length=%d", conversions)) $fatal(1, "testbench: no +length=");
    if (!$value$plusargs("missing=%h", missing_expected)) $fatal(1, "testbench: no +missing=MASK");
    if (!$value$plusargs("again=%d", conversions_again)) conversions_again = 0;
    if (stimulus == "dc" && !$value$plusargs("dc=%g", dc)) $fatal(1, "testbench: no +dc=");
    if (stimulus != "dc" && stimulus != "ramp") $fatal(1, "testbench: stimulus %s", stimulus);

    vdd = 1.2;
    vss = 0.0;
    vrefl = 0.05;
    vrefh = 0.45;
    lsb = (vrefh - vrefl) / 16.0;
    vin = vrefl + 0.5 * lsb;
    // the decision margin covers the ramp grid's own rounding and five sigma of the comparator noise
    margin = 0.04 * lsb + 5.0 * param("cmp_noise_rms");

    reset_n = 1'b0;
    start = 1'b0;
    length = 12'd0;
    address = 5'd0;
    counting = 1'b0;
    tag_valid = 1'b0;
    index = 0;
    window_last = 1'b0;
    seg_last = 2'd0;
    repeat (4) @(negedge clk);
    reset_n = 1'b1;
    repeat (8) @(negedge clk);

    run(conversions, missing_expected, margin);
    if (conversions_again > 0) run(conversions_again, (stimulus == "dc") ? missing_expected : 16'h0000, margin);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
