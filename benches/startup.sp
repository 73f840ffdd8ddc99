Hebarr startup bench: supply ramp from 0 V with reset asserted
* ==============================================================================
* startup.sp    Power-up settling of the divider and the integrator
* ==============================================================================

.include ../cells/hebarr_analog.sp

* The bias pin stopped the run with a time step too small at clock and clear
* edges under the default reltol, and at ss, 1.32 V and -20 C under the default
* abstol of 1 pA, which is above the cold currents of the divider.
.option reltol=1e-4 abstol=1e-15

* ------------------------------------------------------------------------------
* Supply ramp and bias
* ------------------------------------------------------------------------------

* The supply rises in 20 us. The microcontroller's bias comes up with it.
* With a 10 us ramp the slow_cold run stopped at 28.6 us with a time step too
* small at ibias.
Vdd    vdd   0 pwl(0 0 20u {vdd})
Vbias  bsup  0 pwl(0 0 20u 1.2)
Bbias  bsup  ibias i = 20n * min(v(bsup) / 1.2, 1)
Rbias  ibias 0 20G
Cbias  ibias 0 1p

* ------------------------------------------------------------------------------
* Reset asserted, clock idle
* ------------------------------------------------------------------------------

Eclear  clear_src  0 vdd 0 1
Rclear  clear_src  clear 1k
Vclk    clk_src    0 0
Rclk    clk_src    clk 1k
Vpacket packet_src 0 0
Rpacket packet_src packet 1k

xdut vdd 0 ibias clk packet clear below hebarr_analog
Cbelow below 0 5f

.control
set wr_singlescale
set wr_vecnames
save xdut.irep xdut.sump xdut.sumn vdd
tran 2u 25m 0 20u
let vrep = v(xdut.irep)
let sumcm = (v(xdut.sump) + v(xdut.sumn)) / 2
wrdata startup.txt vrep sumcm
.endc
.end
