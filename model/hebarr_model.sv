// ==============================================================================
// hebarr_model.sv    Real-number model of the analog front end
// ==============================================================================

`timescale 1ns / 1ps

module hebarr_model #(
    parameter real ENERGY_EV      = 0.0,  // activation energy of I_DIV
    parameter real I_DIV_25C_A    = 0.0,  // I_DIV at 25 C
    parameter real C_F_F          = 0.0,  // feedback capacitance, each side
    parameter real SLOPE_GAIN     = 0.0,  // ramp slope over 2 I_DIV / C_F, from the integrator
    parameter real Q_PACKET_C     = 0.0,  // charge of the packet sink on sump in one period
    parameter real OFFSET_V       = 0.0,  // comparator input offset (0 is a legal value)
    parameter real V_D_LOW_V      = 0.0,  // clipping of v_d
    parameter real V_D_HIGH_V     = 0.0,
    parameter real CLOCK_HZ       = 32768.0
) (
    input  logic clk,
    input  logic packet,
    input  logic clear,
    output logic below
);

  // ----------------------------------------------------------------------------
  // Constants
  // ----------------------------------------------------------------------------

  localparam real BOLTZMANN_EV_PER_K = 8.617333262e-5;
  localparam real ZERO_CELSIUS_K     = 273.15;
  localparam real T_25_K             = 298.15;

  // The latch resolves in well under a microsecond, and the sequencer takes
  // below on the falling edge, so any delay short of half a period will do.
  localparam realtime RESOLVE_DELAY  = 100.0;

  // A temperature below absolute zero marks one that was never set.
  localparam real UNSET_CELSIUS      = -1000.0;

  // ----------------------------------------------------------------------------
  // State
  // ----------------------------------------------------------------------------

  real temperature_c = UNSET_CELSIUS;
  real v_d           = 0.0;

  longint packet_periods = 0;     // clock periods with packet high
  longint decisions      = 0;     // rising edges evaluated

  real  last_update_s    = 0.0;
  real  temperature_held = UNSET_CELSIUS;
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
    if (!(ENERGY_EV > 0.0))   $fatal(1, "hebarr_model: ENERGY_EV not given (%g)", ENERGY_EV);
    if (!(I_DIV_25C_A > 0.0)) $fatal(1, "hebarr_model: I_DIV_25C_A not given (%g)", I_DIV_25C_A);
    if (!(C_F_F > 0.0))       $fatal(1, "hebarr_model: C_F_F not given (%g)", C_F_F);
    if (!(SLOPE_GAIN > 0.0))  $fatal(1, "hebarr_model: SLOPE_GAIN not given (%g)", SLOPE_GAIN);
    if (!(Q_PACKET_C > 0.0))  $fatal(1, "hebarr_model: Q_PACKET_C not given (%g)", Q_PACKET_C);
    if (!(V_D_LOW_V < 0.0))   $fatal(1, "hebarr_model: V_D_LOW_V not given (%g)", V_D_LOW_V);
    if (!(V_D_HIGH_V > 0.0))  $fatal(1, "hebarr_model: V_D_HIGH_V not given (%g)", V_D_HIGH_V);
    if (!(CLOCK_HZ > 0.0))    $fatal(1, "hebarr_model: CLOCK_HZ not given (%g)", CLOCK_HZ);
    if (!(OFFSET_V > V_D_LOW_V && OFFSET_V < V_D_HIGH_V))
      $fatal(1, "hebarr_model: OFFSET_V %g outside the v_d window", OFFSET_V);
  end

  // ----------------------------------------------------------------------------
  // Rate equations
  // ----------------------------------------------------------------------------

  function automatic real i_div(input real celsius);
    real kelvin;
    kelvin = celsius + ZERO_CELSIUS_K;
    i_div = I_DIV_25C_A * $exp(-(ENERGY_EV / BOLTZMANN_EV_PER_K) * (1.0 / kelvin - 1.0 / T_25_K));
  endfunction

  // Ramp of v_d in V/s, negative while idle
  function automatic real ramp_slope(input real celsius);
    ramp_slope = -SLOPE_GAIN * 2.0 * i_div(celsius) / C_F_F;
  endfunction

  // Rise of v_d in V/s that a packet adds on top of the ramp. The gain comes
  // from the output common mode, which follows v_d whatever moves it, so it
  // scales the packet as it scales the ramp, and the count over whole cycles
  // stays the charge of I_DIV over Q_PACKET_C.
  function automatic real packet_slope();
    packet_slope = SLOPE_GAIN * 2.0 * Q_PACKET_C * CLOCK_HZ / C_F_F;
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
        rate = ramp_slope(temperature_held) + (packet_held ? packet_slope() : 0.0);
        v_d  = v_d + rate * (now_s - last_update_s);
        if (v_d < V_D_LOW_V)  v_d = V_D_LOW_V;
        if (v_d > V_D_HIGH_V) v_d = V_D_HIGH_V;
      end
    end
    last_update_s = now_s;
  endtask

  task automatic set_temperature(input real celsius);
    temperature_c = celsius;
  endtask

  // Inputs that hold their first value raise no event, so the state is also
  // taken a picosecond after time zero, once every initial value is in place.
  initial begin
    #0.001;
    advance();
    temperature_held = temperature_c;
    packet_held      = packet;
    clear_held       = clear;
    clk_held         = clk;
    if (clear === 1'b1)
      v_d = 0.0;
  end

  always @(temperature_c) begin
    advance();
    temperature_held = temperature_c;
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

  // ----------------------------------------------------------------------------
  // Charge packets over long records
  // ----------------------------------------------------------------------------

  // Over whole cycles the count is the charge of I_DIV over the sump sink's
  // packet charge, so a long record is stepped one interval at a time and the
  // fraction of a packet is carried into the next interval.
  longint reset_count    = 0;
  real    charge_carry_c = 0.0;

  task automatic run_interval(input real seconds, input real celsius);
    real    charge;
    integer whole;
    if (!(seconds >= 0.0) || celsius < -ZERO_CELSIUS_K)
      $fatal(1, "hebarr_model: interval of %g s at %g C", seconds, celsius);
    charge         = charge_carry_c + i_div(celsius) * seconds;
    whole          = $rtoi(charge / Q_PACKET_C);
    reset_count    = reset_count + whole;
    charge_carry_c = charge - whole * Q_PACKET_C;
  endtask

  // A segment runs linearly in 1/T from its first to its last temperature and
  // is split into equal intervals, each at the temperature of its midpoint.
  task automatic run_segment(input real seconds, input real start_celsius,
                             input real end_celsius, input integer intervals);
    real start_inverse;
    real end_inverse;
    real inverse;
    if (intervals < 1)
      $fatal(1, "hebarr_model: segment split into %0d intervals", intervals);
    start_inverse = 1.0 / (start_celsius + ZERO_CELSIUS_K);
    end_inverse   = 1.0 / (end_celsius + ZERO_CELSIUS_K);
    for (int step = 0; step < intervals; step++) begin
      inverse = start_inverse + (end_inverse - start_inverse) * (step + 0.5) / intervals;
      run_interval(seconds / intervals, 1.0 / inverse - ZERO_CELSIUS_K);
    end
  endtask

endmodule
