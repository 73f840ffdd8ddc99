* ==============================================================================
* clock.inc    32.768 kHz clock with bounded steps at its rising edges
* ==============================================================================

* ------------------------------------------------------------------------------
* Clock
* ------------------------------------------------------------------------------

* 32.768 kHz with 1.9 ns edges through the source's own 1 kOhm. The period and
* edges are binary fractions of a second (2^-15 s and 2^-29 s), because with a
* period of 30.5176 us the whole bench stopped with a time step too small at a
* rising edge after about 16 ms.
Vclk        clk_src    0 pulse(0 {vdd} 7.62939453125u 1.86264514923095703125n
+                              1.86264514923095703125n 15.2569171786308288574u 30.517578125u)
Rclk        clk_src    clk 1k

* ------------------------------------------------------------------------------
* Step bound at near-balanced decisions
* ------------------------------------------------------------------------------

* Gear integration with long steps damps the latch's unstable mode, and held it
* balanced for microseconds near a zero input. Where the comparator's input
* edge_input lies within 10 mV of zero, an oscillator with corners every
* 0.45 ns runs for 50 ns from each rising edge, and its breakpoints keep every
* step there at 0.45 ns or less. The bench defines edge_input as the
* comparator's differential input. The bound costs about 200 steps a decision,
* so it is kept off the larger inputs, whose latch regenerates from tens of
* millivolts within its first steps.
*
* The window is taken from the time itself. A pulse source for it cut the step
* at its falling corner 50 ns after every edge, gated or not, and about 17 steps
* a period went into growing it back. Gated off, the oscillator runs at 1 nHz,
* so that it never toggles between windows. At 1 kHz its corners fell at
* rounded times between the clock's, and one such step pattern ended the
* slow_cold whole run in a time step too small at a decision.
Bedge_control edge_control 0 v = (time - 7.62939453125u - 30.517578125u * floor((time - 7.62939453125u) / 30.517578125u) < 50n
+                                 && abs(v(edge_input)) < 10m) ? 1 : 0
Aedge_steps   edge_control edge_steps edge_oscillator
Redge_steps   edge_steps   0 1G
.model edge_oscillator square(cntl_array=[0 1] freq_array=[1e-9 5.5555555556e8] out_low=0 out_high=1
+                             duty_cycle=0.5 rise_time=0.45n fall_time=0.45n)
