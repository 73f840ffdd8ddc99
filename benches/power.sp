Hebarr power bench: mean supply power of the analog blocks over whole clock periods
* ==============================================================================
* power.sp    Analog supply power at 32.768 kHz
* ==============================================================================

.include ../cells/hebarr_analog.sp

* The bias pin stopped the run with a time step too small at clock and clear
* edges under the default reltol.
.option reltol=1e-4

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

Vdd    vdd   0 {vdd}
* bias source with its output resistance and the pin's line capacitance
Vbias  bsup  0 1.2
Ibias  bsup  ibias 20n
Rbias  ibias 0 20G
Cbias  ibias 0 1p

* ------------------------------------------------------------------------------
* Clock running, clear released at 100 us, no packets
* ------------------------------------------------------------------------------

* The packet currents are steered to the rails when idle, so the supply current
* is the same with or without packets.
Vclk    clk_src    0 pulse(0 {vdd} 10u 2n 2n 15.2568u 30.5176u)
Rclk    clk_src    clk 1k
Vpacket packet_src 0 0
Rpacket packet_src packet 1k
Vclear  clear_src  0 pwl(0 {vdd} 100u {vdd} 100.001u 0)
Rclear  clear_src  clear 1k

xdut vdd 0 ibias clk packet clear below hebarr_analog
Cbelow below 0 5f

* The decision latch is bistable while the clock is low, and a metastable start
* would draw crossbar current, so the nodeset steers it to a decision. An .ic
* there made the operating point fail at slow_cold. x1 starts near the log
* generator's drop below vdd, 95 mV to 200 mV from -20 C to 70 C.
.nodeset v(xdut.xcomparator.state_b)=0 v(xdut.x1)={vdd - 0.15}

.control
save vdd vdd#branch vbias#branch
tran 1u 1.2m 0 1u
let supply_w = -v(vdd) * vdd#branch
let bias_w = -1.2 * vbias#branch

* 32 whole periods, from a rising clock edge
meas tran supply_mean avg supply_w from=223.6232u to=1200.1864u
meas tran bias_mean avg bias_w from=223.6232u to=1200.1864u
let analog_nw = (supply_mean + bias_mean) * 1e9
let bias_nw = bias_mean * 1e9
print analog_nw bias_nw
.endc
.end
