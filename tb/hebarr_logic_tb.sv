// ==============================================================================
// hebarr_logic_tb.sv    Self-checking logic testbench around the model
// ==============================================================================

`timescale 1ns / 1ps

module hebarr_logic_tb #(
    parameter real I_DIV_M20_A            = 0.0,
    parameter real I_DIV_25_A             = 0.0,
    parameter real I_DIV_70_A             = 0.0,
    parameter real Q_SNK_M20_C            = 0.0,
    parameter real Q_SNK_25_C             = 0.0,
    parameter real Q_SNK_70_C             = 0.0,
    parameter real C_F_F                  = 0.0,
    parameter real OTA_GAIN               = 0.0,
    parameter real OFFSET_V               = 0.0,
    parameter real V_D_LOW_V              = 0.0,
    parameter real V_D_HIGH_V             = 0.0,
    parameter real CLOCK_HZ               = 32768.0,
    parameter real TEMPERATURE_C          = 25.0,
    parameter real OVERLOAD_TEMPERATURE_C = 25.0,
    parameter int  RUN_PERIODS            = 2000,
    parameter int  OVERLOAD_PERIODS       = 300,
    parameter int  LIMIT                  = 1,
    parameter int  EA_SEL                 = 0,
    parameter bit  SELECT_WALK            = 1'b0
);

  localparam real         PERIOD_NS  = 1.0e9 / CLOCK_HZ;
  localparam real         HALF_NS    = PERIOD_NS / 2.0;
  localparam real         QUARTER_NS = PERIOD_NS / 4.0;
  localparam logic [39:0] FULL       = '1;

  // Every phase waits a bounded number of periods, and this bounds the whole run
  localparam int          MAX_PERIODS = RUN_PERIODS + OVERLOAD_PERIODS + 4000;

  // Longer than any cell delay of the decode, far shorter than a write step
  localparam real         SELECT_SETTLE_NS = 10.0;

  // ----------------------------------------------------------------------------
  // Design and model
  // ----------------------------------------------------------------------------

  logic        clk   = 1'b0;
  logic        rst_n;
  logic [15:0] limit = LIMIT[15:0];
  logic [1:0]  ea_sel = EA_SEL[1:0];
  wire         below;
  wire         packet;
  wire         clear;
  wire  [2:0]  sel_n;
  wire  [39:0] count;
  wire         alarm;
  wire         overflow;

  hebarr_logic dut (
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
  ) model (
      .clk    (clk),
      .packet (packet),
      .clear  (clear),
      .below  (below)
  );

  // ----------------------------------------------------------------------------
  // Clock
  // ----------------------------------------------------------------------------

  // The edge time and index are written before clk moves, so a process woken by
  // an output that the edge moves reads the edge that moved it.
  realtime rise_time   = 0.0;
  int      rise_index  = 0;
  int      fall_index  = 0;

  initial forever begin
    #(HALF_NS);
    rise_time  = $realtime;
    rise_index = rise_index + 1;
    clk = 1'b1;
    #(HALF_NS);
    fall_index = fall_index + 1;
    clk = 1'b0;
  end

  initial begin
    #(MAX_PERIODS * PERIOD_NS);
    $display("logic_tb: error: the run passed %0d periods without finishing", MAX_PERIODS);
    $fatal(1);
  end

  // ----------------------------------------------------------------------------
  // Check bookkeeping
  // ----------------------------------------------------------------------------

  typedef enum int {
    CLEAR_IN_RESET,
    CLEAR_RELEASE,
    PACKET_WIDTH,
    PACKET_START,
    DECISION_IN_PACKET,
    DECISION_AT_PACKET_END,
    COUNT_PACKETS,
    COUNT_RATE,
    COUNT_NO_WRAP,
    COUNT_CARRY,
    COUNT_CLOCK_GATED,
    SATURATION,
    OVERFLOW,
    ALARM,
    ALARM_AT_LIMIT,
    ALARM_HELD,
    RESET_MID_PACKET,
    SELECT_DECODE,
    SELECT_STATIC,
    CHECK_KINDS
  } check_kind;

  int runs     [CHECK_KINDS];
  int failures [CHECK_KINDS];

  // Only the first few failures of each kind are printed
  localparam int SHOWN = 5;

  function automatic string kind_name(input int index);
    check_kind kind;
    kind = check_kind'(index);
    return kind.name();
  endfunction

  task automatic check(input check_kind kind, input bit passed, input string message);
    runs[kind] = runs[kind] + 1;
    if (!passed) begin
      failures[kind] = failures[kind] + 1;
      if (failures[kind] <= SHOWN)
        $display("logic_tb: fail %s at %0t: %s", kind.name(), $realtime, message);
    end
  endtask

  // ----------------------------------------------------------------------------
  // Packet timing
  // ----------------------------------------------------------------------------

  realtime reset_fall_time = -1.0;
  int      packet_rise_index;

  always @(negedge rst_n) reset_fall_time = $realtime;

  // Only edges from a known level count, because packet leaves x at the first
  // rising edge of the initial reset.
  logic packet_level = 1'bx;

  always @(packet) begin
    if (packet === 1'b1 && packet_level === 1'b0) begin
      packet_rise_index = rise_index;
      check(PACKET_WIDTH, $realtime == rise_time,
            $sformatf("packet rose %0t after the last rising edge", $realtime - rise_time));
    end
    if (packet === 1'b0 && packet_level === 1'b1) begin
      if (!rst_n)
        check(RESET_MID_PACKET, $realtime == reset_fall_time, "a packet fell late after rst_n fell");
      else
        check(PACKET_WIDTH, $realtime == rise_time && rise_index == packet_rise_index + 1,
              $sformatf("packet lasted %0d rising edges and ended %0t after one",
                        rise_index - packet_rise_index, $realtime - rise_time));
    end
    packet_level = packet;
  end

  // clear may fall only at a rising edge and never while rst_n is low
  logic clear_level = 1'bx;

  always @(clear) begin
    if (clear === 1'b0 && clear_level === 1'b1) begin
      check(CLEAR_IN_RESET, rst_n === 1'b1, "clear fell while rst_n was low");
      check(CLEAR_RELEASE, $realtime == rise_time, "clear fell away from a rising edge");
    end
    clear_level = clear;
  end

  // ----------------------------------------------------------------------------
  // Energy select
  // ----------------------------------------------------------------------------

  // The table of the datasheet, kept apart from the RTL's equations
  function automatic logic [2:0] select_lines(input logic [1:0] code);
    case (code)
      2'd0:    return 3'b110;
      2'd1:    return 3'b101;
      2'd2:    return 3'b011;
      2'd3:    return 3'b110;
      default: return 3'bxxx;
    endcase
  endfunction

  task automatic check_select(input string when);
    check(SELECT_DECODE, sel_n === select_lines(ea_sel) && !$isunknown(sel_n) && $countones(sel_n) == 2,
          $sformatf("%s, ea_sel %b gave sel_n %b", when, ea_sel, sel_n));
  endtask

  // sel_n may move only within the settling time of a write to ea_sel. The
  // initial value of ea_sel counts as a write at time zero.
  realtime select_write_time = 0.0;

  always @(ea_sel) select_write_time = $realtime;

  always @(sel_n)
    check(SELECT_STATIC, $realtime - select_write_time <= SELECT_SETTLE_NS,
          $sformatf("sel_n moved to %b %0t after the last write of ea_sel (%b), rst_n %b",
                    sel_n, $realtime - select_write_time, ea_sel, rst_n));

  // ----------------------------------------------------------------------------
  // Sampled checks
  // ----------------------------------------------------------------------------

  // Every output is sampled 1 ns after each falling edge, where none of them
  // moves. Interval i runs from sample i - 1 to sample i and holds exactly one
  // rising edge.
  bit          low_seen;
  bit          preloaded;
  logic [39:0] preload_value;

  logic        below_last, packet_last, packet_before, clear_last, rst_n_last, alarm_last;
  logic [39:0] count_last;
  logic [15:0] limit_last;
  bit          history;
  int          packets_seen;
  int          saturated_packets;
  bit          in_rate_run;
  bit          clipped;

  always @(negedge rst_n) low_seen = 1'b1;

  // Rising edges of the counter's gated clock since the last sample
  int gated_edges = 0;

  always @(posedge dut.counter.count_clock) gated_edges = gated_edges + 1;

  always @(posedge clk)
    if (in_rate_run && (model.v_d <= V_D_LOW_V || model.v_d >= V_D_HIGH_V))
      clipped = 1'b1;

  initial begin
    history = 1'b0;
    packets_seen = 0;
    saturated_packets = 0;
    forever begin
      @(negedge clk);
      #1;
      sample();
    end
  end

  task automatic sample();
    bit          quiet;
    bit          decision;
    logic [39:0] base;
    logic [39:0] expected_count;
    logic        expected_alarm;
    string       state;

    quiet = history && rst_n_last === 1'b1 && !low_seen;
    base = preloaded ? preload_value : count_last;
    state = $sformatf("below %b packet %b clear %b count %h alarm %b overflow %b",
                      below_last, packet, clear, count, alarm, overflow);

    if (rst_n !== 1'b1)
      check(CLEAR_IN_RESET, clear === 1'b1 && packet === 1'b0 && count === '0 &&
                            alarm === 1'b0 && overflow === 1'b0, {"in reset, ", state});

    // Sequencing
    if (quiet) begin
      if (below_last && packet_last)
        check(DECISION_IN_PACKET, packet === 1'b0, {"a decision during a packet was taken, ", state});
      else if (below_last && packet_before)
        check(DECISION_AT_PACKET_END, packet === 1'b0,
              {"the decision at the end of a packet was taken, ", state});
      else begin
        decision = below_last && !clear_last;
        check(PACKET_START, packet === decision,
              $sformatf("decision %b gave packet %b, %s", decision, packet, state));
      end
    end

    // Count and alarm. The alarm register takes the count from just before the
    // rising edge.
    if (quiet) begin
      expected_count = (base === FULL) ? FULL : base + {39'd0, packet === 1'b1};
      check(COUNT_PACKETS, count === expected_count, $sformatf("expected count %h, %s", expected_count, state));
      check(COUNT_NO_WRAP, count >= base, $sformatf("count fell from %h, %s", base, state));
      if (base === FULL) begin
        check(SATURATION, count === FULL, {"count left saturation, ", state});
        if (packet === 1'b1)
          saturated_packets = saturated_packets + 1;
      end
      check(COUNT_CLOCK_GATED, gated_edges == ((packet === 1'b1 && base !== FULL) ? 1 : 0),
            $sformatf("%0d edges of the count clock, %s", gated_edges, state));
      expected_alarm = alarm_last || (base[39:24] >= limit_last);
      check(ALARM, alarm === expected_alarm,
            $sformatf("expected alarm %b with limit %h, %s", expected_alarm, limit_last, state));
    end
    check(OVERFLOW, overflow === (count === FULL), {"overflow does not follow the count, ", state});
    check_select(rst_n === 1'b1 ? "sampled" : "sampled in reset");
    if (packet === 1'b1)
      packets_seen = packets_seen + 1;

    below_last    = below;
    packet_before = packet_last;
    packet_last   = packet;
    clear_last    = clear;
    rst_n_last    = rst_n;
    alarm_last    = alarm;
    count_last    = count;
    limit_last    = limit;
    low_seen      = 1'b0;
    preloaded     = 1'b0;
    gated_edges   = 0;
    history       = 1'b1;
  endtask

  // ----------------------------------------------------------------------------
  // Stimulus steps
  // ----------------------------------------------------------------------------

  task automatic periods(input int number);
    repeat (number) @(negedge clk);
  endtask

  // rst_n moves a quarter period after a clock edge, away from every edge, with
  // the clock low unless clock_high is set
  task automatic reset_release(input bit clock_high = 1'b0);
    if (clock_high)
      @(posedge clk);
    else
      @(negedge clk);
    #(QUARTER_NS);
    rst_n = 1'b1;
    @(posedge clk);
    #1;
    check(CLEAR_RELEASE, clear === 1'b1, "clear fell at the first rising edge after reset");
    @(posedge clk);
    #1;
    check(CLEAR_RELEASE, clear === 1'b0, "clear still high at the second rising edge after reset");
  endtask

  task automatic reset(input int number);
    @(negedge clk);
    #(QUARTER_NS);
    rst_n = 1'b0;
    #1;
    check(CLEAR_IN_RESET, clear === 1'b1 && packet === 1'b0 && count === '0,
          "clear, packet or count did not follow rst_n at once");
    periods(number);
    reset_release();
  endtask

  // Writes of every code after every other code, twelve in all, while rst_n
  // is low as the write rule demands. EA_SEL is added to every step, so the
  // walk starts and ends at the case's own code. Icarus takes no unpacked
  // array parameter, so the steps are packed with the first in the low bits.
  localparam int                      WALK_STEPS = 12;
  localparam logic [2*WALK_STEPS-1:0] WALK       = {2'd0, 2'd3, 2'd2, 2'd3, 2'd1, 2'd2,
                                                    2'd1, 2'd3, 2'd0, 2'd2, 2'd0, 2'd1};

  task automatic select_walk();
    @(negedge clk);
    #(QUARTER_NS);
    rst_n = 1'b0;
    for (int step = 0; step < WALK_STEPS; step++) begin
      #(QUARTER_NS);
      ea_sel = WALK[2*step +: 2] + EA_SEL[1:0];
      #(SELECT_SETTLE_NS);
      check_select($sformatf("write %0d of the walk under reset", step + 1));
    end
    reset_release();
    check_select("after the release that ends the walk");
  endtask

  // The force stands only while the clock is low, between samples, and the
  // count keeps the value after release.
  task automatic preload(input logic [39:0] value);
    @(negedge clk);
    #(QUARTER_NS);
    preload_value = value;
    force dut.counter.count = preload_value;
    #1;
    release dut.counter.count;
    preloaded = 1'b1;
  endtask

  // ----------------------------------------------------------------------------
  // Run
  // ----------------------------------------------------------------------------

  logic [39:0] count_start;
  real         expected;
  real         tolerance;
  int          index;
  int          total;
  int          failed;
  bit          found;

  initial begin
    $timeformat(-9, 3, " ns", 0);

    // rst_n falls from x at time zero, so the resets act before the first edge
    rst_n = 1'b0;
    model.temperature_c = TEMPERATURE_C;

    // Reset with the clock running
    periods(4);
    reset_release();

    // Packets at the case's temperature, against the model's charge
    count_start = count;
    clipped = 1'b0;
    in_rate_run = 1'b1;
    periods(RUN_PERIODS);
    in_rate_run = 1'b0;
    expected = model.packet_rate(TEMPERATURE_C) * (RUN_PERIODS + 0.5) * PERIOD_NS * 1.0e-9;
    tolerance = (V_D_HIGH_V - V_D_LOW_V) * C_F_F / (2.0 * model.q_snk(TEMPERATURE_C)) + 2.0;
    if (clipped)
      check(COUNT_RATE, 1'b0, "v_d reached a clip level, so the count cannot be held to the charge");
    else
      check(COUNT_RATE, (count - count_start) >= expected - tolerance &&
                        (count - count_start) <= expected + tolerance,
            $sformatf("%0d packets against %.1f from the charge", count - count_start, expected));
    $display("logic_tb: run packets %0d, expected %.1f", count - count_start, expected);

    // Overload, where below stays high and packets come every third period
    model.temperature_c = OVERLOAD_TEMPERATURE_C;
    periods(OVERLOAD_PERIODS);
    model.temperature_c = TEMPERATURE_C;

    // Reset in the first and in the second half of a packet
    for (index = 0; index < 2; index++) begin
      found = 1'b0;
      repeat (200) if (!found) begin
        @(posedge clk);
        #1;
        found = (packet === 1'b1);
      end
      check(RESET_MID_PACKET, found, "no packet came within 200 periods");
      #((index == 0) ? QUARTER_NS - 1.0 : 3.0 * QUARTER_NS - 1.0);
      rst_n = 1'b0;
      #1;
      check(RESET_MID_PACKET, packet === 1'b0 && clear === 1'b1 && count === '0,
            $sformatf("packet %b clear %b count %h after rst_n fell", packet, clear, count));
      periods(2);
      reset_release(index == 0);
      #(QUARTER_NS);
      check(RESET_MID_PACKET, count === '0, $sformatf("count %h just after reset", count));
      periods(50);
    end

    // Alarm at the limit, from a count two below it
    preload({limit, 24'd0} - 40'd2);
    found = 1'b0;
    for (index = 0; index < 500 && !found; index++) begin
      @(negedge clk);
      #2;
      if (count[39:24] >= limit) begin
        found = 1'b1;
        check(ALARM_AT_LIMIT, alarm === 1'b0, "alarm rose before the count reached the limit");
        @(negedge clk);
        #2;
        check(ALARM_AT_LIMIT, alarm === 1'b1, "alarm did not rise at the first edge at the limit");
      end else
        check(ALARM_AT_LIMIT, alarm === 1'b0, $sformatf("alarm high at count %h", count));
    end
    check(ALARM_AT_LIMIT, found, "the count did not reach the limit within 500 periods");

    // A firmware write of a higher limit leaves the alarm set
    limit = 16'hffff;
    repeat (100) begin
      @(negedge clk);
      #2;
      check(ALARM_HELD, alarm === 1'b1, "alarm fell after the limit was raised");
    end
    limit = LIMIT[15:0];

    // Carry into the top bit, where overflow must stay low
    preload(40'h7f_ffff_fffd);
    for (index = 0; index < 500 && count < 40'h80_0000_0002; index++)
      @(negedge clk);
    check(COUNT_CARRY, count === 40'h80_0000_0002 && overflow === 1'b0,
          $sformatf("count %h overflow %b after the carry into bit 39", count, overflow));

    // Saturation, from three below the top
    preload(FULL - 40'd3);
    for (index = 0; index < 500 && saturated_packets < 4; index++)
      @(negedge clk);
    periods(2);
    check(SATURATION, saturated_packets >= 4, $sformatf("only %0d packets while saturated", saturated_packets));
    check(SATURATION, count === FULL && overflow === 1'b1 && alarm === 1'b1,
          $sformatf("count %h overflow %b alarm %b at the end", count, overflow, alarm));

    // Reset clears the alarm and overflow
    reset(3);
    periods(20);

    // Energy select writes under reset
    if (SELECT_WALK) begin
      select_walk();
      periods(20);
    end

    // Report
    total = 0;
    failed = 0;
    for (index = 0; index < CHECK_KINDS; index++) begin
      if (runs[index] == 0) begin
        failures[index] = 1;
        $display("logic_tb: fail %s: the check never ran", kind_name(index));
      end
      $display("logic_tb: check %s runs %0d failures %0d", kind_name(index), runs[index], failures[index]);
      total = total + runs[index];
      failed = failed + failures[index];
    end
    $display("logic_tb: packets %0d saturated_packets %0d", packets_seen, saturated_packets);
    $display("logic_tb: summary checks %0d failures %0d", total, failed);
    $finish;
  end

endmodule
