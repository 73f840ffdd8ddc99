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
* Step bound at each decision
* ------------------------------------------------------------------------------

* Breakpoints every 0.5 ns for 50 ns after each rising edge, repeated every
* period. Gear integration with long steps damps the latch's unstable mode and
* holds it balanced for microseconds near a zero input, so every step where a
* decision starts is bounded, and the steps stay long elsewhere.
Vedge_steps edge_steps 0 pwl(
+ 0n 0  0.5n 0  1n 0  1.5n 0  2n 0  2.5n 0  3n 0  3.5n 0  4n 0  4.5n 0
+ 5n 0  5.5n 0  6n 0  6.5n 0  7n 0  7.5n 0  8n 0  8.5n 0  9n 0  9.5n 0
+ 10n 0  10.5n 0  11n 0  11.5n 0  12n 0  12.5n 0  13n 0  13.5n 0  14n 0  14.5n 0
+ 15n 0  15.5n 0  16n 0  16.5n 0  17n 0  17.5n 0  18n 0  18.5n 0  19n 0  19.5n 0
+ 20n 0  20.5n 0  21n 0  21.5n 0  22n 0  22.5n 0  23n 0  23.5n 0  24n 0  24.5n 0
+ 25n 0  25.5n 0  26n 0  26.5n 0  27n 0  27.5n 0  28n 0  28.5n 0  29n 0  29.5n 0
+ 30n 0  30.5n 0  31n 0  31.5n 0  32n 0  32.5n 0  33n 0  33.5n 0  34n 0  34.5n 0
+ 35n 0  35.5n 0  36n 0  36.5n 0  37n 0  37.5n 0  38n 0  38.5n 0  39n 0  39.5n 0
+ 40n 0  40.5n 0  41n 0  41.5n 0  42n 0  42.5n 0  43n 0  43.5n 0  44n 0  44.5n 0
+ 45n 0  45.5n 0  46n 0  46.5n 0  47n 0  47.5n 0  48n 0  48.5n 0  49n 0  49.5n 0
+ 50n 0
+ 30.517578125u 0) r=0 td=7.62939453125u
Redge_steps edge_steps 0 1G
