// Reset test of the decoder in Icarus: no ctl bit may be x or z once reset is asserted
`timescale 1ns / 1ps
module soaquad_decoder_reset_tb;

  localparam real Period = 10.0;
  localparam int ClocksInReset = 3;
  localparam int ClocksAfterRelease = 6;

  logic        clk = 1'b0;
  logic        rst_n = 1'bx;
  logic [7:0]  data = 8'hxx;
  wire  [47:0] ctl;

  soaquad_decoder decoder (.clk, .rst_n, .data, .ctl);

  always #(Period / 2) clk = ~clk;

  int unknown_outputs = 0;
  int checks = 0;

  task automatic check_known(input string when);
    int unknown = 0;
    for (int i = 0; i < 48; i++)
      if (ctl[i] !== 1'b0 && ctl[i] !== 1'b1) unknown++;
    if (unknown > 0)
      $display("%0d unknown ctl bits at %0.1f ns %s: %b", unknown, $realtime, when, ctl);
    unknown_outputs += unknown;
    checks++;
  endtask

  initial begin
    // unknown inputs for two clocks
    repeat (2) @(posedge clk);

    // asynchronous assertion between edges, data still unknown
    #2.2 rst_n = 1'b0;
    #0.2 check_known("as reset is asserted");
    repeat (ClocksInReset) begin
      @(posedge clk) #1 check_known("in reset");
      data = $random;
      data[3] = 1'bx;
      @(negedge clk) #1 check_known("in reset");
    end

    // release with known data
    data = 8'ha5;
    #1.3 rst_n = 1'b1;
    #0.2 check_known("as reset is released");
    repeat (ClocksAfterRelease) begin
      @(posedge clk) #1 check_known("after release");
      @(negedge clk) data = data + 8'd37;
    end

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
