// Test-mode histogram logic that forces each segment of the escflash converter in turn and counts hits per code.
module escflash_test #(
  parameter int LENGTH_BITS = 12
) (
  input  logic                   clk,          // converter CLK
  input  logic                   reset_n,      // asynchronous, active low
  input  logic                   start,        // a rising edge starts a run
  input  logic [LENGTH_BITS-1:0] length,       // conversions counted per segment
  input  logic [3:0]             code,         // converter D3..D0
  input  logic [4:0]             address,
  output logic [7:0]             read_data,    // one clock after address
  output logic                   test,         // converter TEST
  output logic [1:0]             seg,          // converter SEG1, SEG0
  output logic                   busy,
  output logic                   done,
  output logic                   window,       // the conversion sampled at this cycle's CLK fall is counted
  output logic                   missing_any
);

  // A code leaves the converter one period after its sampling fall and is registered here one period later, so
  // the two conversions after every change of TEST or SEG still carry the old setting and are dropped.
  localparam logic [LENGTH_BITS:0] FLUSH = 2;

  localparam logic [7:0] FULL = 8'hff;

  // RESET RELEASE
  logic [1:0] reset_pipe;
  logic       reset_sync_n;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) reset_pipe <= 2'b00;
    else          reset_pipe <= {reset_pipe[0], 1'b1};

  assign reset_sync_n = reset_pipe[1];

  // SEQUENCER
  logic                   start_last;
  logic                   launch;
  logic [LENGTH_BITS-1:0] length_run;
  logic [LENGTH_BITS:0]   cycle;         // conversions since the segment's SEG was set
  logic                   segment_end;
  logic                   count_enable;
  logic [3:0]             measured;      // segments whose count is complete

  assign launch       = start && !start_last && !busy;
  assign segment_end  = busy && (cycle == {1'b0, length_run} + FLUSH - 1'b1);
  assign window       = busy && (cycle < {1'b0, length_run});
  assign count_enable = busy && (cycle >= FLUSH) && (cycle < {1'b0, length_run} + FLUSH);

  always_ff @(posedge clk or negedge reset_sync_n)
    if (!reset_sync_n) begin
      start_last <= 1'b0;
      busy       <= 1'b0;
      done       <= 1'b0;
      test       <= 1'b0;
      seg        <= 2'd0;
      cycle      <= '0;
      length_run <= '0;
      measured   <= 4'b0000;
    end else begin
      start_last <= start;
      if (launch) begin
        busy       <= 1'b1;
        done       <= 1'b0;
        test       <= 1'b1;
        seg        <= 2'd0;
        cycle      <= '0;
        length_run <= length;
        measured   <= 4'b0000;
      end else if (segment_end) begin
        measured[seg] <= 1'b1;
        cycle         <= '0;
        if (seg == 2'd3) begin
          busy <= 1'b0;
          done <= 1'b1;
          test <= 1'b0;
          seg  <= 2'd0;
        end else begin
          seg <= seg + 2'd1;
        end
      end else if (busy) begin
        cycle <= cycle + 1'b1;
      end
    end

  // HIT COUNTERS
  // Every counter stops at 255. A code outside the forced segment is counted as stray, never as a hit.
  logic [3:0]  code_in;
  logic        in_segment;
  logic [15:0] hit;
  logic [7:0]  hits [16];
  logic [7:0]  stray;

  always_ff @(posedge clk or negedge reset_sync_n)
    if (!reset_sync_n) code_in <= 4'd0;
    else               code_in <= code;

  assign in_segment = (code_in[3:2] == seg);

  always_comb
    for (int k = 0; k < 16; k++) hit[k] = count_enable && in_segment && (code_in == 4'(k));

  always_ff @(posedge clk or negedge reset_sync_n)
    if (!reset_sync_n) begin
      for (int k = 0; k < 16; k++) hits[k] <= 8'd0;
      stray <= 8'd0;
    end else if (launch) begin
      for (int k = 0; k < 16; k++) hits[k] <= 8'd0;
      stray <= 8'd0;
    end else begin
      for (int k = 0; k < 16; k++)
        if (hit[k] && hits[k] != FULL) hits[k] <= hits[k] + 8'd1;
      if (count_enable && !in_segment && stray != FULL) stray <= stray + 8'd1;
    end

  // FLAGS
  logic [15:0] missing;
  logic        saturated;

  always_comb begin
    saturated = (stray == FULL);
    for (int k = 0; k < 16; k++) begin
      missing[k] = measured[k / 4] && (hits[k] == 8'd0);
      if (hits[k] == FULL) saturated = 1'b1;
    end
  end

  assign missing_any = |missing;

  // READ PORT
  always_ff @(posedge clk or negedge reset_sync_n)
    if (!reset_sync_n) read_data <= 8'd0;
    else case (address)
      5'h10:   read_data <= missing[7:0];
      5'h11:   read_data <= missing[15:8];
      5'h12:   read_data <= stray;
      5'h13:   read_data <= {2'b00, seg, saturated, missing_any, done, busy};
      default: read_data <= address[4] ? 8'd0 : hits[address[3:0]];
    endcase

endmodule
