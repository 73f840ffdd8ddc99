// ==============================================================================
// hebarr_model_bench.sv    Model slopes and clocked profile counts
// ==============================================================================

`timescale 1ns / 1ps

module hebarr_model_bench #(
    // Every value comes from the bench's parameter file. An offset outside
    // the v_d window stops the model, so its default can never pass.
    parameter real I_DIV_M20_A          = 0.0,
    parameter real I_DIV_25_A           = 0.0,
    parameter real I_DIV_70_A           = 0.0,
    parameter real I_DIV_SETTING1_M20_A = 0.0,
    parameter real I_DIV_SETTING1_25_A  = 0.0,
    parameter real I_DIV_SETTING1_70_A  = 0.0,
    parameter real I_DIV_SETTING2_M20_A = 0.0,
    parameter real I_DIV_SETTING2_25_A  = 0.0,
    parameter real I_DIV_SETTING2_70_A  = 0.0,
    parameter real Q_SNK_M20_C = 0.0,
    parameter real Q_SNK_25_C  = 0.0,
    parameter real Q_SNK_70_C  = 0.0,
    parameter real C_F_F       = 0.0,
    parameter real OTA_GAIN    = 0.0,
    parameter real OFFSET_V    = 1.0e9,
    parameter real V_D_LOW_V   = 0.0,
    parameter real V_D_HIGH_V  = 0.0,
    parameter real CLOCK_HZ    = 0.0
);

  // ----------------------------------------------------------------------------
  // Clock
  // ----------------------------------------------------------------------------

  localparam realtime HALF_PERIOD = 0.5e9 / CLOCK_HZ;

  logic clk = 1'b0;

  always #(HALF_PERIOD) clk = ~clk;

  // ----------------------------------------------------------------------------
  // Model for the idle ramps
  // ----------------------------------------------------------------------------

  // The ramp model's clock runs only while a ramp is taken, because its edges
  // doubled the CPU time of the profile runs.
  logic ramp_packet = 1'b0;
  logic ramp_clear  = 1'b1;
  logic ramping     = 1'b0;
  logic ramp_below;
  wire  ramp_clk    = clk & ramping;

  hebarr_model #(
      .I_DIV_M20_A (I_DIV_M20_A),
      .I_DIV_25_A  (I_DIV_25_A),
      .I_DIV_70_A  (I_DIV_70_A),
      .Q_SNK_M20_C (Q_SNK_M20_C),
      .Q_SNK_25_C  (Q_SNK_25_C),
      .Q_SNK_70_C  (Q_SNK_70_C),
      .C_F_F       (C_F_F),
      .OTA_GAIN    (OTA_GAIN),
      .OFFSET_V    (OFFSET_V),
      .V_D_LOW_V   (V_D_LOW_V),
      .V_D_HIGH_V  (V_D_HIGH_V),
      .CLOCK_HZ    (CLOCK_HZ)
  ) ramp_model (
      .clk    (ramp_clk),
      .packet (ramp_packet),
      .clear  (ramp_clear),
      .sel_n  (3'b110),
      .below  (ramp_below)
  );

  // ----------------------------------------------------------------------------
  // Model in the loop with the logic
  // ----------------------------------------------------------------------------

  logic        rst_n;
  logic [15:0] limit  = 16'hffff;
  logic [1:0]  ea_sel = 2'd0;
  logic        below;
  logic        packet;
  logic        clear;
  logic [2:0]  sel_n;
  logic [39:0] count;
  logic        alarm;
  logic        overflow;

  hebarr_logic logic_top (
      .clk      (clk),
      .rst_n    (rst_n),
      .below    (below),
      .limit    (limit),
      .ea_sel   (ea_sel),
      .packet   (packet),
      .clear    (clear),
      .sel_n    (sel_n),
      .count    (count),
      .alarm    (alarm),
      .overflow (overflow)
  );

  hebarr_model #(
      .I_DIV_M20_A          (I_DIV_M20_A),
      .I_DIV_25_A           (I_DIV_25_A),
      .I_DIV_70_A           (I_DIV_70_A),
      .I_DIV_SETTING1_M20_A (I_DIV_SETTING1_M20_A),
      .I_DIV_SETTING1_25_A  (I_DIV_SETTING1_25_A),
      .I_DIV_SETTING1_70_A  (I_DIV_SETTING1_70_A),
      .I_DIV_SETTING2_M20_A (I_DIV_SETTING2_M20_A),
      .I_DIV_SETTING2_25_A  (I_DIV_SETTING2_25_A),
      .I_DIV_SETTING2_70_A  (I_DIV_SETTING2_70_A),
      .Q_SNK_M20_C (Q_SNK_M20_C),
      .Q_SNK_25_C  (Q_SNK_25_C),
      .Q_SNK_70_C  (Q_SNK_70_C),
      .C_F_F       (C_F_F),
      .OTA_GAIN    (OTA_GAIN),
      .OFFSET_V    (OFFSET_V),
      .V_D_LOW_V   (V_D_LOW_V),
      .V_D_HIGH_V  (V_D_HIGH_V),
      .CLOCK_HZ    (CLOCK_HZ)
  ) loop_model (
      .clk    (clk),
      .packet (packet),
      .clear  (clear),
      .sel_n  (sel_n),
      .below  (below)
  );

  // ----------------------------------------------------------------------------
  // Idle ramp
  // ----------------------------------------------------------------------------

  localparam integer RAMP_PERIODS = 4;

  // v_d is read a nanosecond after a rising edge, once the model has stepped
  // to that edge.
  task automatic ramp(input real celsius, input string name);
    real start_v, start_t, stop_v, stop_t;
    ramp_model.set_temperature(celsius);
    ramping    = 1'b1;
    ramp_clear = 1'b1;
    repeat (2) @(posedge clk);
    ramp_clear = 1'b0;
    @(posedge clk);
    #1;
    start_v = ramp_model.v_d;
    start_t = $realtime;
    repeat (RAMP_PERIODS) @(posedge clk);
    #1;
    stop_v = ramp_model.v_d;
    stop_t = $realtime;
    ramping = 1'b0;
    $display("slope_%s_v_per_s = %.9e", name, (start_v - stop_v) / ((stop_t - start_t) * 1.0e-9));
  endtask

  // ----------------------------------------------------------------------------
  // Profile in compressed time
  // ----------------------------------------------------------------------------

  // Each line of the stretch file holds the compressed length in seconds and
  // the temperature in C. The loop runs through every stretch without a reset,
  // so the integrator carries its charge from one stretch into the next. The
  // setting is written while rst_n is low.
  task automatic profile(input string path, input string name, input logic [1:0] setting);
    integer  file, fields, stretches;
    string   line;
    real     seconds, celsius;
    longint  clips;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "hebarr_model_bench: cannot open %s", path);

    rst_n = 1'b0;
    ea_sel = setting;
    repeat (2) @(negedge clk);
    clips = loop_model.clip_events;
    stretches = 0;
    while ($fgets(line, file)) begin
      fields = $sscanf(line, "%f %f", seconds, celsius);
      if (fields != 2 || !(seconds > 0.0))
        $fatal(1, "hebarr_model_bench: garbled stretch '%s' in %s", line, path);
      loop_model.set_temperature(celsius);
      if (stretches == 0)
        rst_n = 1'b1;
      #(seconds * 1.0e9);
      stretches = stretches + 1;
      $display("%s_count_after_%0d = %0d", name, stretches, count);
    end
    $fclose(file);
    if (stretches == 0)
      $fatal(1, "hebarr_model_bench: %s holds no stretch", path);
    $display("%s_stretches = %0d", name, stretches);
    $display("%s_count_raw = %0d", name, count);
    $display("%s_clip_events = %0d", name, loop_model.clip_events - clips);
  endtask

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------

  initial begin
    string week_path, cold_chain_path, setting_week_path;
    if (!$value$plusargs("week=%s", week_path))
      $fatal(1, "hebarr_model_bench: no +week= given");
    if (!$value$plusargs("cold_chain=%s", cold_chain_path))
      $fatal(1, "hebarr_model_bench: no +cold_chain= given");
    if (!$value$plusargs("setting_week=%s", setting_week_path))
      $fatal(1, "hebarr_model_bench: no +setting_week= given");

    // rst_n falls from x at time zero, so clear is high before the first edge.
    // The loop needs a temperature before the first stretch sets its own.
    rst_n = 1'b0;
    loop_model.set_temperature(25.0);

    ramp(-20.0, "m20");
    ramp(25.0, "25");
    ramp(70.0, "70");
    $display("ramp_clip_events = %0d", ramp_model.clip_events);
    profile(week_path, "week", 2'd0);
    profile(cold_chain_path, "cold_chain", 2'd0);
    profile(setting_week_path, "week_setting1", 2'd1);
    profile(setting_week_path, "week_setting2", 2'd2);
    $finish;
  end

endmodule
