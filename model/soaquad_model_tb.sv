// Runs a code sequence through the decoder and the behavioural model. Codes come one a line
// from +codes=FILE, change on the falling edge as in the transistor benches, and each
// period's 32 samples go to +samples=FILE as "index s0 ... s31 legal".
`timescale 1ns / 1ps
module soaquad_model_tb;

  localparam int Samples = 32;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [7:0]  data = 8'h00;
  logic [47:0] ctl;
  real         v_diff [Samples];
  logic        valid;

  soaquad_decoder decoder (.clk, .rst_n, .data, .ctl);
  soaquad_model #(.Samples(Samples)) model (.clk, .rst_n, .ctl, .v_diff, .valid);

  int    codes [$];
  string codes_path, samples_path;
  int    handle, code, status;

  initial begin
    if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "soaquad_model_tb: no +codes=FILE");
    if (!$value$plusargs("samples=%s", samples_path)) $fatal(1, "soaquad_model_tb: no +samples=FILE");

    // codes
    handle = $fopen(codes_path, "r");
    if (handle == 0) $fatal(1, "soaquad_model_tb: cannot open %s", codes_path);
    forever begin
      status = $fscanf(handle, "%d", code);
      if (status != 1) break;
      if (code < 0 || code > 255) $fatal(1, "soaquad_model_tb: %s: code %0d outside 0 to 255", codes_path, code);
      codes.push_back(code);
    end
    if (!$feof(handle)) $fatal(1, "soaquad_model_tb: %s: a line is not a code", codes_path);
    $fclose(handle);
    if (codes.size() == 0) $fatal(1, "soaquad_model_tb: %s holds no code", codes_path);

    // reset, released between a rising and a falling edge
    #5 clk = 1'b1;
    #2.5 rst_n = 1'b1;
    #2.5 clk = 1'b0;

    // one period a code, sampled once the model has taken the falling edge
    handle = $fopen(samples_path, "w");
    if (handle == 0) $fatal(1, "soaquad_model_tb: cannot write %s", samples_path);
    #1;
    foreach (codes[i]) begin
      data = codes[i][7:0];
      #4 clk = 1'b1;
      #5 clk = 1'b0;
      #1;
      $fwrite(handle, "%0d", i);
      for (int k = 0; k < Samples; k++) $fwrite(handle, " %.12e", v_diff[k]);
      $fwrite(handle, " %0d\n", valid);
    end
    $fclose(handle);
    $finish;
  end

endmodule
