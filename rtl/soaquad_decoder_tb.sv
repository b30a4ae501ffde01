// Self-checking bench of the decoder driving the behavioural model, for Verilator
`timescale 1ns / 1ps
module soaquad_decoder_tb;

  localparam int Cells = 12;
  localparam int BinaryCells = 5;
  localparam int Samples = 32;
  localparam int RandomCodes = 4000;
  localparam int Flush = 4;
  localparam int Reports = 20;
  localparam real Period = 10.0;
  localparam real LsbVolts = 2.0e-3;
  localparam real ToleranceVolts = 0.05e-3;
  localparam logic [31:0] DefaultSeed = 32'h5eed_0a0d;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [7:0]  data = 8'h00;
  logic [47:0] ctl;
  real         v_diff [Samples];
  logic        valid;

  soaquad_decoder decoder (.clk, .rst_n, .data, .ctl);
  soaquad_model #(.Cells(Cells), .Samples(Samples)) model (.clk, .rst_n, .ctl, .v_diff, .valid);

  always #(Period / 2) clk = ~clk;

  // reference decoding
  function automatic logic [Cells-1:0] reference_cells(input int code);
    logic [Cells-1:0] on;
    for (int c = 0; c < BinaryCells; c++) on[c] = ((code >> c) & 1) == 1;
    for (int k = 1; k <= Cells - BinaryCells; k++) on[BinaryCells - 1 + k] = (code / 32) >= k;
    return on;
  endfunction

  function automatic int reference_weight(input logic [Cells-1:0] on);
    int weight = 0;
    for (int c = 0; c < Cells; c++)
      if (on[c]) weight += (c < BinaryCells) ? (1 << c) : 32;
    return weight;
  endfunction

  function automatic real expected_volts(input int code);
    return (reference_weight(reference_cells(code)) - 127.5) * LsbVolts;
  endfunction

  function automatic logic [47:0] reset_ctl();
    logic [47:0] gates = '0;
    for (int c = 0; c < Cells; c++) gates[4*c] = 1'b1;
    return gates;
  endfunction

  // fixed-seed generator, xorshift32
  logic [31:0] random_state = DefaultSeed;

  function automatic logic [31:0] next_random(input logic [31:0] state);
    logic [31:0] x = state;
    x ^= x << 13;
    x ^= x >> 17;
    x ^= x << 5;
    return x;
  endfunction

  // failure counting
  int failures = 0;
  int checks = 0;
  string check_names [6] = '{"quad", "pair_change", "code", "reset", "valid", "output"};
  int check_failures [6] = '{default: 0};
  int check_counts [6] = '{default: 0};

  localparam int Quad = 0, PairChange = 1, Code = 2, Reset = 3, Valid = 4, Output = 5;

  function automatic void check(input int kind, input logic passed, input string detail);
    checks++;
    check_counts[kind]++;
    if (passed) return;
    failures++;
    check_failures[kind]++;
    if (failures <= Reports)
      $display("mismatch at %0.3f ns, %s: %s", $realtime, check_names[kind], detail);
    else if (failures == Reports + 1)
      $display("further mismatches are counted but not shown");
  endfunction

  // reference state
  // phase_ref, cells_ref and code_ref follow what ctl must hold after the last rising edge
  // or reset, from the bench's own view of rst_n and data.
  logic              armed = 1'b0;
  logic              phase_ref = 1'b0;
  logic [Cells-1:0]  cells_ref = '0;
  int                code_ref = 0;
  logic [1:0]        coverage [256];
  int                cycle = 0;

  initial foreach (coverage[i]) coverage[i] = 2'b00;

  function automatic logic pair_a_active(input logic [3:0] gates);
    return gates[3] | gates[2];
  endfunction

  task automatic check_ctl(input logic [47:0] previous, input logic edge_in_reset);
    logic quad_ok = 1'b1;
    logic pair_ok = 1'b1;
    logic [Cells-1:0] on;
    for (int c = 0; c < Cells; c++) begin
      logic [3:0] gates = ctl[4*c +: 4];
      logic [1:0] active = phase_ref ? gates[3:2] : gates[1:0];
      logic [1:0] idle = phase_ref ? gates[1:0] : gates[3:2];
      if (!(active == 2'b10 || active == 2'b01) || idle != 2'b00) quad_ok = 1'b0;
      if (pair_a_active(gates) == pair_a_active(previous[4*c +: 4])) pair_ok = 1'b0;
      on[c] = active[1];
    end
    check(Quad, quad_ok, $sformatf("ctl %012h, pair %s active", ctl, phase_ref ? "A" : "B"));
    if (!edge_in_reset)
      check(PairChange, pair_ok, $sformatf("ctl %012h after %012h", ctl, previous));
    check(Code, on == cells_ref,
          $sformatf("code %0d: cells on %03h, expected %03h", code_ref, on, cells_ref));
    if (edge_in_reset)
      check(Reset, ctl == reset_ctl(), $sformatf("ctl %012h in reset", ctl));
  endtask

  task automatic check_output(input int code, input string when);
    real expected = expected_volts(code);
    real error = v_diff[Samples - 1] - expected;
    check(Valid, valid == 1'b1, $sformatf("model flags ctl %012h %s", ctl, when));
    check(Output, error <= ToleranceVolts && error >= -ToleranceVolts,
          $sformatf("code %0d %s: settled %0.4f mV, expected %0.1f mV",
                    code, when, v_diff[Samples - 1] * 1e3, expected * 1e3));
  endtask

  // rising edge
  // ctl_previous is read before the decoder's nonblocking update lands.
  always @(posedge clk) begin
    if (armed) begin
      logic [47:0] ctl_previous;
      logic edge_in_reset;
      ctl_previous = ctl;
      edge_in_reset = !rst_n;
      cycle++;
      if (rst_n) begin
        phase_ref = ~phase_ref;
        code_ref = int'(data);
        cells_ref = reference_cells(code_ref);
        coverage[data][phase_ref] = 1'b1;
      end
      #1;
      check_ctl(ctl_previous, edge_in_reset);
    end
  end

  // falling edge
  // The model takes ctl here, so one period later its last sample holds ctl's code, or the
  // reset level while rst_n is low. A reset between this edge and the check is not planned.
  always @(negedge clk) begin
    if (armed) begin
      int code;
      code = code_ref;
      #1;
      check_output(code, rst_n ? "after the falling edge" : "in reset");
    end
  end

  // reset edges
  always @(negedge rst_n) begin
    phase_ref = 1'b0;
    cells_ref = '0;
    code_ref = 0;
    #0.2;
    check(Reset, ctl == reset_ctl(), $sformatf("ctl %012h as reset is asserted", ctl));
    check_output(0, "as reset is asserted");
    armed = 1'b1;
  end

  always @(posedge rst_n) begin
    #0.2;
    if (armed) begin
      check(Reset, ctl == reset_ctl(), $sformatf("ctl %012h as reset is released", ctl));
      check_output(0, "as reset is released");
    end
  end

  // asynchronous resets
  // Each one is placed by the rising edge it follows and an offset in ns, away from the
  // edges and the checks 1 ns after them. The short one sees no clock edge at all.
  // verilator lint_off ZERODLY
  task automatic pulse_reset(input int after_cycle, input real offset, input real width);
    wait (cycle >= after_cycle);
    #(offset);
    rst_n = 1'b0;
    #(width);
    rst_n = 1'b1;
  endtask
  // verilator lint_on ZERODLY

  initial begin
    #1 rst_n = 1'b0;
    #26.5 rst_n = 1'b1;
    pulse_reset(900, 2.3, 32.0);
    pulse_reset(2000, 6.7, 16.9);
    pulse_reset(3100, 1.6, 2.3);
    pulse_reset(4000, 8.2, 48.9);
  end

  // stimulus
  // Both sweeps of every code are one cycle apart in phase, so each code meets pair A and
  // pair B once.
  int codes [$];

  initial begin
    logic [31:0] seed;
    int code;

    if ($value$plusargs("seed=%d", seed)) random_state = seed;
    if (random_state == 0) $fatal(1, "soaquad_decoder_tb: the seed must not be 0");

    for (int c = 0; c < 256; c++)
      if (reference_weight(reference_cells(c)) != c)
        $fatal(1, "soaquad_decoder_tb: reference weights give %0d for code %0d",
               reference_weight(reference_cells(c)), c);

    for (int c = 0; c < 256; c++) codes.push_back(c);
    codes.push_back(0);
    for (int c = 0; c < 256; c++) codes.push_back(c);

    // random codes, some of them at the thermometer steps and full-scale swings
    for (int i = 0; i < RandomCodes; i++) begin
      random_state = next_random(random_state);
      case (random_state[2:0])
        3'd0:    code = 32 * (1 + int'(random_state[10:8]) % 7) - int'(random_state[11]);
        3'd1:    code = random_state[8] ? 255 : 0;
        default: code = int'(random_state[15:8]);
      endcase
      codes.push_back(code);
    end

    // one code a falling edge, from the first falling edge after the power-on reset
    wait (armed && rst_n);
    foreach (codes[i]) @(negedge clk) data = codes[i][7:0];
    repeat (Flush) @(negedge clk);
    #2;

    foreach (coverage[c])
      if (coverage[c] != 2'b11)
        $fatal(1, "soaquad_decoder_tb: code %0d was not sampled with both pairs", c);

    for (int kind = 0; kind < 6; kind++)
      $display("%s: %0d of %0d failed", check_names[kind], check_failures[kind], check_counts[kind]);
    $display("cycles = %0d", cycle);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
