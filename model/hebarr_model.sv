// ==============================================================================
// hebarr_model.sv    Real-number model of the analog front end
// ==============================================================================

`timescale 1ns / 1ps

module hebarr_model #(
    parameter real I_DIV_M20_A          = 0.0,  // I_DIV at -20, 25 and 70 C, default setting
    parameter real I_DIV_25_A           = 0.0,
    parameter real I_DIV_70_A           = 0.0,
    parameter real I_DIV_SETTING1_M20_A = 0.0,  // the same at ea_sel 1 and 2
    parameter real I_DIV_SETTING1_25_A  = 0.0,
    parameter real I_DIV_SETTING1_70_A  = 0.0,
    parameter real I_DIV_SETTING2_M20_A = 0.0,
    parameter real I_DIV_SETTING2_25_A  = 0.0,
    parameter real I_DIV_SETTING2_70_A  = 0.0,
    parameter real Q_SNK_M20_C = 0.0,  // sump sink charge of one packet at -20, 25 and 70 C
    parameter real Q_SNK_25_C  = 0.0,
    parameter real Q_SNK_70_C  = 0.0,
    parameter real C_F_F       = 0.0,  // feedback capacitance, each side
    parameter real OTA_GAIN    = 0.0,  // integrator OTA differential DC gain (V/V)
    parameter real OFFSET_V    = 0.0,  // comparator input offset (0 is a legal value)
    parameter real V_D_LOW_V   = 0.0,  // clipping of v_d
    parameter real V_D_HIGH_V  = 0.0,
    parameter real CLOCK_HZ    = 32768.0
) (
    input  logic       clk,
    input  logic       packet,
    input  logic       clear,
    // A bench that leaves the select lines open runs the default setting.
    input  logic [2:0] sel_n = 3'b110,
    output logic       below
);

  // ----------------------------------------------------------------------------
  // Constants
  // ----------------------------------------------------------------------------

  localparam real ZERO_CELSIUS_K = 273.15;
  localparam real COLD_K         = -20.0 + ZERO_CELSIUS_K;
  localparam real ROOM_K         = 25.0 + ZERO_CELSIUS_K;
  localparam real HOT_K          = 70.0 + ZERO_CELSIUS_K;

  // The latch resolves in well under a microsecond, and the sequencer takes
  // below on the falling edge, so any delay short of half a period will do.
  localparam realtime RESOLVE_DELAY = 100.0;

  // A temperature below absolute zero marks one that was never set.
  localparam real UNSET_CELSIUS = -1000.0;

  // The charge on C_F is C_F (v_out - v_sum) with v_sum = -v_out / A, so a
  // current I moves each output at I / C_F times A / (1 + A), and
  //   dv_d/dt = -(2 I_DIV / C_F) A / (1 + A)
  // while idle. The summing nodes' own capacitance is left out.
  localparam real GAIN_FACTOR = OTA_GAIN / (1.0 + OTA_GAIN);

  // ----------------------------------------------------------------------------
  // State
  // ----------------------------------------------------------------------------

  real temperature_c = UNSET_CELSIUS;
  real v_d           = 0.0;
  int  setting       = 0;         // energy setting of sel_n, -1 where it selects none

  longint packet_periods = 0;     // clock periods with packet high
  longint decisions      = 0;     // rising edges evaluated
  longint clip_events    = 0;     // advances that ended on a clip level

  real  last_update_s    = 0.0;
  real  temperature_held = UNSET_CELSIUS;
  real  idle_rate        = 0.0;   // ramp_slope and packet_slope at temperature_held
  real  packet_rate_v    = 0.0;
  logic packet_held      = 1'b0;
  logic clear_held       = 1'b0;
  logic clk_held         = 1'bx;

  // ----------------------------------------------------------------------------
  // Parameter checks
  // ----------------------------------------------------------------------------

  // Every parameter must come from the block simulations. Zero is not a legal
  // value for any of these but the offset, so a parameter left at its default
  // stops the run. The offset need only lie inside the window.
  initial begin
    if (!(I_DIV_M20_A > 0.0)) $fatal(1, "hebarr_model: I_DIV_M20_A not given (%g)", I_DIV_M20_A);
    if (!(I_DIV_25_A > 0.0))  $fatal(1, "hebarr_model: I_DIV_25_A not given (%g)", I_DIV_25_A);
    if (!(I_DIV_70_A > 0.0))  $fatal(1, "hebarr_model: I_DIV_70_A not given (%g)", I_DIV_70_A);
    if (!(Q_SNK_M20_C > 0.0)) $fatal(1, "hebarr_model: Q_SNK_M20_C not given (%g)", Q_SNK_M20_C);
    if (!(Q_SNK_25_C > 0.0))  $fatal(1, "hebarr_model: Q_SNK_25_C not given (%g)", Q_SNK_25_C);
    if (!(Q_SNK_70_C > 0.0))  $fatal(1, "hebarr_model: Q_SNK_70_C not given (%g)", Q_SNK_70_C);
    if (!(C_F_F > 0.0))       $fatal(1, "hebarr_model: C_F_F not given (%g)", C_F_F);
    if (!(OTA_GAIN > 0.0))    $fatal(1, "hebarr_model: OTA_GAIN not given (%g)", OTA_GAIN);
    if (!(V_D_LOW_V < 0.0))   $fatal(1, "hebarr_model: V_D_LOW_V not given (%g)", V_D_LOW_V);
    if (!(V_D_HIGH_V > 0.0))  $fatal(1, "hebarr_model: V_D_HIGH_V not given (%g)", V_D_HIGH_V);
    if (!(CLOCK_HZ > 0.0))    $fatal(1, "hebarr_model: CLOCK_HZ not given (%g)", CLOCK_HZ);
    if (!(OFFSET_V > V_D_LOW_V && OFFSET_V < V_D_HIGH_V))
      $fatal(1, "hebarr_model: OFFSET_V %g outside the v_d window", OFFSET_V);
  end

  // ----------------------------------------------------------------------------
  // Temperature laws
  // ----------------------------------------------------------------------------

  // Piecewise linear in ln(value) against 1/T through the three block-run
  // temperatures, and extrapolated along the end pieces.
  function automatic real arrhenius_interpolate(input real celsius, input real cold,
                                                input real room, input real hot);
    real inverse;
    real share;
    inverse = 1.0 / (celsius + ZERO_CELSIUS_K);
    if (inverse >= 1.0 / ROOM_K) begin
      share = (inverse - 1.0 / ROOM_K) / (1.0 / COLD_K - 1.0 / ROOM_K);
      arrhenius_interpolate = $exp($ln(room) + share * ($ln(cold) - $ln(room)));
    end else begin
      share = (inverse - 1.0 / ROOM_K) / (1.0 / HOT_K - 1.0 / ROOM_K);
      arrhenius_interpolate = $exp($ln(room) + share * ($ln(hot) - $ln(room)));
    end
  endfunction

  function automatic real i_div(input real celsius);
    case (setting)
      1:       i_div = arrhenius_interpolate(celsius, I_DIV_SETTING1_M20_A, I_DIV_SETTING1_25_A,
                                             I_DIV_SETTING1_70_A);
      2:       i_div = arrhenius_interpolate(celsius, I_DIV_SETTING2_M20_A, I_DIV_SETTING2_25_A,
                                             I_DIV_SETTING2_70_A);
      default: i_div = arrhenius_interpolate(celsius, I_DIV_M20_A, I_DIV_25_A, I_DIV_70_A);
    endcase
  endfunction

  function automatic real q_snk(input real celsius);
    q_snk = arrhenius_interpolate(celsius, Q_SNK_M20_C, Q_SNK_25_C, Q_SNK_70_C);
  endfunction

  // Packets a second that the charge balance of sump gives
  function automatic real packet_rate(input real celsius);
    packet_rate = i_div(celsius) / q_snk(celsius);
  endfunction

  // Ramp of v_d in V/s, negative while idle
  function automatic real ramp_slope(input real celsius);
    ramp_slope = -2.0 * i_div(celsius) / C_F_F * GAIN_FACTOR;
  endfunction

  // Rise of v_d in V/s that a packet adds on top of the ramp. The gain factor
  // scales the packet as it scales the ramp, so the count over whole cycles
  // stays the charge of I_DIV over the sump sink's charge.
  function automatic real packet_slope(input real celsius);
    packet_slope = 2.0 * q_snk(celsius) * CLOCK_HZ / C_F_F * GAIN_FACTOR;
  endfunction

  // ----------------------------------------------------------------------------
  // Integrator
  // ----------------------------------------------------------------------------

  // v_d is linear between events, so clipping at the end of each stretch is
  // exact: a straight line that leaves the window does not come back.
  task automatic advance();
    real now_s;
    real rate;
    now_s = $realtime * 1.0e-9;
    if (now_s > last_update_s) begin
      if (clear_held) begin
        v_d = 0.0;
      end else begin
        if (temperature_held < -ZERO_CELSIUS_K)
          $fatal(1, "hebarr_model: temperature_c not set at %0t", $realtime);
        if (setting < 0)
          $fatal(1, "hebarr_model: sel_n %b selects no single setting at %0t", sel_n, $realtime);
        rate = idle_rate + (packet_held ? packet_rate_v : 0.0);
        v_d  = v_d + rate * (now_s - last_update_s);
        if (v_d <= V_D_LOW_V || v_d >= V_D_HIGH_V)
          clip_events = clip_events + 1;
        if (v_d < V_D_LOW_V)  v_d = V_D_LOW_V;
        if (v_d > V_D_HIGH_V) v_d = V_D_HIGH_V;
      end
    end
    last_update_s = now_s;
  endtask

  task automatic set_temperature(input real celsius);
    temperature_c = celsius;
  endtask

  // One line low selects a setting. The setting's currents must be given
  // before it is selected, since only the default's are checked at the start.
  task automatic select_setting();
    case (sel_n)
      3'b110:  setting = 0;
      3'b101:  setting = 1;
      3'b011:  setting = 2;
      default: setting = -1;
    endcase
    if (setting == 1 && !(I_DIV_SETTING1_M20_A > 0.0 && I_DIV_SETTING1_25_A > 0.0 && I_DIV_SETTING1_70_A > 0.0))
      $fatal(1, "hebarr_model: I_DIV of setting 1 not given");
    if (setting == 2 && !(I_DIV_SETTING2_M20_A > 0.0 && I_DIV_SETTING2_25_A > 0.0 && I_DIV_SETTING2_70_A > 0.0))
      $fatal(1, "hebarr_model: I_DIV of setting 2 not given");
  endtask

  // The slopes are taken once a temperature and setting, because the week
  // runs step millions of clock edges at a handful of temperatures.
  task automatic hold_temperature();
    temperature_held = temperature_c;
    if (temperature_held >= -ZERO_CELSIUS_K && setting >= 0) begin
      idle_rate     = ramp_slope(temperature_held);
      packet_rate_v = packet_slope(temperature_held);
    end
  endtask

  // Inputs that hold their first value raise no event, so the state is also
  // taken a picosecond after time zero, once every initial value is in place.
  initial begin
    #0.001;
    advance();
    select_setting();
    hold_temperature();
    packet_held      = packet;
    clear_held       = clear;
    clk_held         = clk;
    if (clear === 1'b1)
      v_d = 0.0;
  end

  always @(temperature_c) begin
    advance();
    hold_temperature();
  end

  always @(sel_n) begin
    advance();
    select_setting();
    hold_temperature();
  end

  always @(clear) begin
    advance();
    clear_held = clear;
    if (clear === 1'b1)
      v_d = 0.0;
  end

  always @(packet) begin
    advance();
    packet_held = packet;
  end

  // ----------------------------------------------------------------------------
  // Comparator
  // ----------------------------------------------------------------------------

  // packet and clear change on the same rising edge in the sequencer, through
  // nonblocking assignments, so this block still sees the values that held over
  // the period that ends here.
  always @(clk) begin
    advance();
    if (clk === 1'b1 && clk_held === 1'b0) begin
      if (packet_held === 1'b1)
        packet_periods = packet_periods + 1;
      decisions = decisions + 1;
      below <= #(RESOLVE_DELAY) (v_d + OFFSET_V < 0.0);
    end
    clk_held = clk;
  end

endmodule
