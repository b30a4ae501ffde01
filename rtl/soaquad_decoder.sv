// Decoder of the soaquad DAC. On every rising edge of clk we split the sampled code into
// five binary cells and seven thermometer cells and toggle a phase bit that hands each cell
// from switch pair B to pair A and back. The four gate controls of every cell are flip-flop
// outputs, so exactly one of them rises and one falls per edge in every cell. An asynchronous
// reset (rst_n low) gives code 0 in pair B, which leaves only bn high in each cell.
module soaquad_decoder (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [7:0]  data,
  output logic [47:0] ctl
);

  localparam int Cells = 12;
  localparam int BinaryCells = 5;

  // ctl[4c+3:4c] = {ap, an, bp, bn}; pair A is active when phase is 1
  function automatic logic [47:0] quad_code(input logic [7:0] code, input logic phase);
    logic [Cells-1:0] cell_on;
    logic [47:0] gates;

    cell_on[BinaryCells-1:0] = code[BinaryCells-1:0];
    for (int k = 1; k < 8; k++) begin
      cell_on[BinaryCells - 1 + k] = (code[7:5] >= 3'(k));
    end

    for (int c = 0; c < Cells; c++) begin
      if (phase) gates[4*c +: 4] = {cell_on[c], ~cell_on[c], 2'b00};
      else       gates[4*c +: 4] = {2'b00, cell_on[c], ~cell_on[c]};
    end
    return gates;
  endfunction

  localparam logic [47:0] ResetCode = quad_code(8'h00, 1'b0);

  logic phase;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= 1'b0;
      ctl   <= ResetCode;
    end else begin
      phase <= ~phase;
      ctl   <= quad_code(data, ~phase);
    end
  end

endmodule
