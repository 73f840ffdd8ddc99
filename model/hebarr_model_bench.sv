// ==============================================================================
// hebarr_model_bench.sv    Model slopes and week count
// ==============================================================================

`timescale 1ns / 1ps

module hebarr_model_bench #(
    // Every value comes from the bench's parameter file. An offset outside
    // the v_d window stops the model, so its default can never pass.
    parameter real ENERGY_EV   = 0.0,
    parameter real I_DIV_25C_A = 0.0,
    parameter real C_F_F       = 0.0,
    parameter real SLOPE_GAIN  = 0.0,
    parameter real Q_PACKET_C  = 0.0,
    parameter real OFFSET_V    = 1.0e9,
    parameter real V_D_LOW_V   = 0.0,
    parameter real V_D_HIGH_V  = 0.0,
    parameter real CLOCK_HZ    = 0.0
);

  // ----------------------------------------------------------------------------
  // Model and clock
  // ----------------------------------------------------------------------------

  logic clk    = 1'b0;
  logic packet = 1'b0;
  logic clear  = 1'b1;
  logic below;

  hebarr_model #(
      .ENERGY_EV   (ENERGY_EV),
      .I_DIV_25C_A (I_DIV_25C_A),
      .C_F_F       (C_F_F),
      .SLOPE_GAIN  (SLOPE_GAIN),
      .Q_PACKET_C  (Q_PACKET_C),
      .OFFSET_V    (OFFSET_V),
      .V_D_LOW_V   (V_D_LOW_V),
      .V_D_HIGH_V  (V_D_HIGH_V),
      .CLOCK_HZ    (CLOCK_HZ)
  ) model (
      .clk    (clk),
      .packet (packet),
      .clear  (clear),
      .below  (below)
  );

  localparam realtime HALF_PERIOD = 0.5e9 / CLOCK_HZ;

  always #(HALF_PERIOD) clk = ~clk;

  // ----------------------------------------------------------------------------
  // Idle ramp
  // ----------------------------------------------------------------------------

  localparam integer RAMP_PERIODS = 4;

  // v_d is read a nanosecond after a rising edge, once the model has stepped
  // to that edge.
  task automatic ramp(input real celsius, input string name);
    real start_v, start_t, stop_v, stop_t;
    model.set_temperature(celsius);
    clear = 1'b1;
    repeat (2) @(posedge clk);
    clear = 1'b0;
    @(posedge clk);
    #1;
    start_v = model.v_d;
    start_t = $realtime;
    repeat (RAMP_PERIODS) @(posedge clk);
    #1;
    stop_v = model.v_d;
    stop_t = $realtime;
    if (stop_v <= V_D_LOW_V)
      $fatal(1, "hebarr_model_bench: the ramp at %g C reached the clipping level", celsius);
    $display("slope_%s_v_per_s = %.9e", name, (start_v - stop_v) / ((stop_t - start_t) * 1.0e-9));
  endtask

  // ----------------------------------------------------------------------------
  // Week profile
  // ----------------------------------------------------------------------------

  // Each segment is stepped in one-minute intervals.
  task automatic week(input string path);
    integer file, fields, segments, first;
    string  line;
    real    hours, first_c, last_c;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "hebarr_model_bench: cannot open %s", path);
    segments = 0;
    while ($fgets(line, file)) begin
      first = 0;
      while (first < line.len() && (line[first] == " " || line[first] == "\t" || line[first] == "\n" || line[first] == "\r"))
        first = first + 1;
      if (first == line.len() || line[first] == "#")
        continue;
      fields = $sscanf(line, "%f %f %f", hours, first_c, last_c);
      if (fields != 3 || !(hours > 0.0))
        $fatal(1, "hebarr_model_bench: garbled segment '%s' in %s", line, path);
      model.run_segment(3600.0 * hours, first_c, last_c, $rtoi(60.0 * hours + 0.5) > 0 ? $rtoi(60.0 * hours + 0.5) : 1);
      segments = segments + 1;
      $display("week_count_after_%0d = %0d", segments, model.reset_count);
    end
    $fclose(file);
    $display("week_segments = %0d", segments);
    $display("week_count = %0d", model.reset_count);
    $display("week_carry_packets = %.6f", model.charge_carry_c / Q_PACKET_C);
  endtask

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------

  initial begin
    string path;
    if (!$value$plusargs("profile=%s", path))
      $fatal(1, "hebarr_model_bench: no +profile= given");
    ramp(-20.0, "m20");
    ramp(25.0, "25");
    ramp(70.0, "70");
    week(path);
    $finish;
  end

endmodule
