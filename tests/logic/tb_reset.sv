`timescale 1ps / 1fs

module tb_reset;

  localparam real PERIOD = 5000.0;

  logic clk, reset_n, start;
  logic [11:0] length;
  logic [3:0]  code;
  logic [4:0]  address;
  logic [7:0]  read_data;
  logic        test, busy, done, window, missing_any;
  logic [1:0]  seg;

  escflash_test histogram (
    .clk(clk), .reset_n(reset_n), .start(start), .length(length), .code(code), .address(address),
    .read_data(read_data), .test(test), .seg(seg), .busy(busy), .done(done), .window(window),
    .missing_any(missing_any)
  );

  int checks, failures, unknown_outputs;

  // Every output bit that is X or Z counts as unknown; every known bit must hold its idle value.
  task automatic check_idle(input string when);
    logic [15:0] outputs;
    outputs = {read_data, test, seg, busy, done, window, missing_any};
    checks++;
    for (int i = 0; i < 15; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_outputs++;
    if (outputs[14:0] !== 15'd0) begin
      failures++;
      $display("FAIL: %s: outputs %b (read_data test seg busy done window missing_any)", when, outputs[14:0]);
    end
  endtask

  initial clk = 1'b1;
  always #(PERIOD / 2) clk = ~clk;

  initial begin
    checks = 0;
    failures = 0;
    unknown_outputs = 0;

    // the converter's code is unknown until its first conversion, and the tester's lines are idle
    code = 4'bxxxx;
    start = 1'b0;
    length = 12'd64;
    address = 5'h13;
    reset_n = 1'bx;

    // reset before any clock edge
    #100 reset_n = 1'b0;
    #100 check_idle("reset before the first clock edge");

    // reset held over clock edges
    repeat (3) @(negedge clk);
    check_idle("reset held over three clock edges");

    // release, then every register reads zero
    reset_n = 1'b1;
    repeat (4) @(negedge clk);
    check_idle("four cycles after release");
    for (int a = 0; a < 32; a++) begin
      address = 5'(a);
      @(negedge clk);
      check_idle($sformatf("register %h read after release", a));
    end

    // reset in the middle of a run, with the code still unknown
    start = 1'b1;
    repeat (2) @(negedge clk);
    start = 1'b0;
    checks++;
    if (busy !== 1'b1 || test !== 1'b1) begin
      failures++;
      $display("FAIL: the run did not start (busy %b, TEST %b)", busy, test);
    end
    repeat (40) @(negedge clk);
    #100 reset_n = 1'b0;
    #100 check_idle("reset within a run");
    repeat (2) @(negedge clk);
    reset_n = 1'b1;
    address = 5'h00;
    repeat (4) @(negedge clk);
    check_idle("four cycles after the second release");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
