Hebarr power bench: supply power of the IP with its packet loop running
* ==============================================================================
* power.sp    Supply power with the sequencer closing the loop
* ==============================================================================

.include ../cells/hebarr_analog.sp
.param ea_sel=0
.include benches/include/select.inc

* The junction reference starts at its own levels, vsb one V_EB and vsh the
* tap's share of it below vdd, at the run's temperature. A start from the
* solution of another temperature or from nothing failed gmin and source
* stepping at the pnp on the drawn core.
.param junction_temp = 25
.nodeset v(xdut.vsb)={vdd - (1.190 - 1.907m*(junction_temp + 273.15))}
+        v(xdut.vsh)={vdd - (1.190 - 1.907m*(junction_temp + 273.15))*(ea_sel == 1 ? 1/7 : ea_sel == 2 ? 3/7 : 2/7)}
.include benches/include/sequencer_cosim.inc
.include benches/include/clock.inc

* comparator input for the step bound at each decision
Bedge_input edge_input 0 v = v(xdut.outp) - v(xdut.outn)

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
* Reset
* ------------------------------------------------------------------------------

Vrst   rst_src 0 pwl(0 0 100u 0 100.002u {vdd})
Rrst   rst_src rst_n 1k

* ------------------------------------------------------------------------------
* IP
* ------------------------------------------------------------------------------

xdut     vdd 0 ibias sel0_n sel1_n sel2_n clk packet_pin clear_pin below hebarr_analog
Rpacket  packet_drive packet_pin 1k
Rclear   clear_drive  clear_pin  1k
Cbelow   below     0          5f

* ------------------------------------------------------------------------------
* Run length
* ------------------------------------------------------------------------------

* The first packet comes from 2 to about 15 periods after clear falls. A flop
* set by the count's first step drives a bridge that rises over 67 periods, so
* the run stops 33.5 periods after the first packet and the averaging window
* fits after it.
.model stop_one   d_pullup
.model stop_flop  d_dff
.model stop_drive dac_bridge out_low=0 out_high=1 t_rise=2.0447m t_fall=1u
Astop_one  stop_high stop_one
Astop_flop stop_high count0 null null stop_first null stop_flop
Astop      [stop_first] [stop] stop_drive
Rstop      stop 0 1G

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------

* The decision latch is bistable while the clock is low, and a metastable start
* would draw crossbar current, so the nodeset steers it to a decision. An .ic
* there made the operating point fail at slow_cold. x1 starts near the log
* generator's drop below vdd, 95 mV to 200 mV from -20 C to 70 C.
.nodeset v(xdut.xcomparator.state_b)=0 v(xdut.x1)={vdd - 0.15}

.control
set wr_singlescale
set wr_vecnames
save vdd vdd#branch vbias#branch clk packet_pin clear_pin stop
stop when v(stop) > 0.5
tran 10u 3m 0
let supply_w = -v(vdd) * vdd#branch
let bias_w = -1.2 * vbias#branch
let clk = v(clk)
let packet = v(packet_pin)
let clear = v(clear_pin)
wrdata power.txt supply_w bias_w clk packet clear
.endc
.end
