// Behavioural model of soaquad's analog part: the drivers, the array and the loads. On every
// falling edge of clk the drivers retime ctl, and the output steps to the level of the new
// code, settles with one time constant and carries each cell's glitch area, chosen by the
// cell's flip (on, off or held on) and by the handover (into pair A or into pair B). The
// step is placed so that its area-equivalent delay after the falling edge is the common
// delay that the glitch areas were measured against. The output is given as the 32 samples
// of v_diff = v(out_n) - v(out_p) in the period that follows each falling edge, each the
// mean over its 1/32 of the period, as the sine bench samples the transistors. Every parameter
// comes from the file named by +model_params=FILE, which the characterisation writes.
module soaquad_model #(
  parameter int Cells   = 12,
  parameter int Samples = 32
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic [4*Cells-1:0] ctl,
  output real                v_diff [Samples],
  output logic               valid
);

  localparam logic PairA = 1'b0;
  localparam logic PairB = 1'b1;
  localparam int Up   = 0;
  localparam int Down = 1;
  localparam int Held = 2;

  // parameters, indexed [pair or handover][cell]
  real period, delay, tau;
  real level_zero [2];
  real step       [2][Cells];
  real base_area  [2];
  real area       [3][2][Cells];

  // state after the last handover
  logic [Cells-1:0] on;
  real level;
  real deviation;

  // parameter file
  int    handle;
  string path;

  function automatic void expect_row(input string expected, input int count, output real values [Cells]);
    string name;
    if ($fscanf(handle, "%s", name) != 1 || name != expected)
      $fatal(1, "soaquad_model: %s: expected row '%s', read '%s'", path, expected, name);
    for (int i = 0; i < count; i++)
      if ($fscanf(handle, "%f", values[i]) != 1)
        $fatal(1, "soaquad_model: %s: row '%s' has fewer than %0d numbers", path, expected, count);
  endfunction

  initial begin
    real row [Cells];
    if (!$value$plusargs("model_params=%s", path)) $fatal(1, "soaquad_model: no +model_params=FILE");
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "soaquad_model: cannot open %s", path);

    expect_row("period", 1, row);     period = row[0];
    expect_row("delay", 1, row);      delay = row[0];
    expect_row("tau", 1, row);        tau = row[0];
    expect_row("level_zero", 2, row); level_zero[PairA] = row[0]; level_zero[PairB] = row[1];
    expect_row("step_a", Cells, row); step[PairA] = row;
    expect_row("step_b", Cells, row); step[PairB] = row;
    expect_row("base_area", 2, row);  base_area[PairA] = row[0]; base_area[PairB] = row[1];
    expect_row("up_a", Cells, row);   area[Up][PairA] = row;
    expect_row("up_b", Cells, row);   area[Up][PairB] = row;
    expect_row("down_a", Cells, row); area[Down][PairA] = row;
    expect_row("down_b", Cells, row); area[Down][PairB] = row;
    expect_row("held_a", Cells, row); area[Held][PairA] = row;
    expect_row("held_b", Cells, row); area[Held][PairB] = row;
    $fclose(handle);

    // The step starts tau ahead of the delay, so a delay under tau would move the output
    // before the falling edge that causes it.
    if (!(tau > 0.0) || !(delay > tau) || !(period > delay))
      $fatal(1, "soaquad_model: %s: need 0 < tau < delay < period", path);
  end

  // mean of exp(-(t - origin) / tau) over [from_t, to_t]
  function automatic real decay_mean(input real from_t, input real to_t, input real origin);
    return tau * ($exp(-(from_t - origin) / tau) - $exp(-(to_t - origin) / tau)) / (to_t - from_t);
  endfunction

  // one handover
  // The output before the step is the old level with the old deviation decaying, and the
  // step starts tau ahead of the common delay, so that a clean first-order step has its
  // area-equivalent delay there. The glitch enters as an area spread over the same decay.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      on        <= '0;
      level     <= level_zero[PairB];
      deviation <= 0.0;
      valid     <= 1'b1;
      for (int k = 0; k < Samples; k++) v_diff[k] <= level_zero[PairB];
    end else begin
      logic [Cells-1:0] on_next;
      logic pair_a, legal;
      logic pair;
      real level_next, glitch, start, carried, deviation_next;

      pair_a = ctl[3] | ctl[2];
      legal = 1'b1;
      for (int c = 0; c < Cells; c++) begin
        logic ap, an, bp, bn;
        {ap, an, bp, bn} = ctl[4*c +: 4];
        on_next[c] = ap | bp;
        if (pair_a ? ({ap, an} == 2'b00 || {ap, an} == 2'b11 || {bp, bn} != 2'b00)
                   : ({bp, bn} == 2'b00 || {bp, bn} == 2'b11 || {ap, an} != 2'b00))
          legal = 1'b0;
      end
      pair = pair_a ? PairA : PairB;

      level_next = level_zero[pair];
      glitch = base_area[pair];
      for (int c = 0; c < Cells; c++) begin
        if (on_next[c]) level_next += step[pair][c];
        if (!on[c] && on_next[c]) glitch += area[Up][pair][c];
        if (on[c] && !on_next[c]) glitch += area[Down][pair][c];
        if (on[c] && on_next[c])  glitch += area[Held][pair][c];
      end

      start = delay - tau;
      carried = level + deviation * $exp(-period / tau);
      deviation_next = carried - level_next + glitch / tau;

      // Each sample is the mean over its own interval, since the edge is faster than the
      // sample spacing and a point sample would depend on where the edge falls.
      for (int k = 0; k < Samples; k++) begin
        real from_t, to_t, split, old_part, new_part;
        from_t = k * period / Samples;
        to_t = (k + 1) * period / Samples;
        split = (start < from_t) ? from_t : (start > to_t) ? to_t : start;
        old_part = (split > from_t) ? (split - from_t) * (level + deviation * decay_mean(from_t, split, start - period)) : 0.0;
        new_part = (to_t > split) ? (to_t - split) * (level_next + deviation_next * decay_mean(split, to_t, start)) : 0.0;
        v_diff[k] <= (old_part + new_part) / (to_t - from_t);
      end

      on        <= on_next;
      level     <= level_next;
      deviation <= deviation_next;
      valid     <= legal;
    end
  end

endmodule
