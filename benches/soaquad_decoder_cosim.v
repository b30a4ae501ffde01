`timescale 1ps/1ps
// d_cosim wrapper of soaquad_decoder: in = {rst_n, clk, data[7:0]}, {out_high, out_low} = ctl[47:0]
module soaquad_decoder_cosim (
  input  [9:0]  in,
  output [23:0] out_high,
  output [23:0] out_low
);

  // ctl leaves in two 24-bit halves because the Icarus shim of ngspice 45 (ivlng) packs each
  // port into one 32-bit word. A wider port loses its upper bits, and ngspice hangs on the first
  // change. d_cosim lists ports in order and each port MSB first, so the SPICE node list still
  // reads ctl47 .. ctl0, and the input list reads rst_n clk d7 .. d0.
  wire [47:0] ctl;

  assign out_high = ctl[47:24];
  assign out_low  = ctl[23:0];

  // The shim writes 0 to every input as the simulation starts, so a reset held low from t = 0
  // makes no edge of its own, and whether the flip-flops catch that first write depends on the
  // order in which Icarus starts its processes. We hold the core reset high until the #0 slot
  // of time 0, so the negedge always comes after they wait for it and the reset code leaves at t = 0.
  reg start = 1'b1;

  initial #0 start = 1'b0;

  soaquad_decoder decoder (
    .clk  (in[8]),
    .rst_n(in[9] | start),
    .data (in[7:0]),
    .ctl  (ctl)
  );

endmodule
