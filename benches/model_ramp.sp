Hebarr model bench: clocked idle ramp of the analog top level
* ==============================================================================
* model_ramp.sp    Idle ramp with the comparator clocked
* ==============================================================================

.include ../cells/hebarr_analog.sp
.param ea_sel=0
.include benches/include/select.inc
.include benches/include/clock.inc

* comparator input for the step bound at each decision
Bedge_input edge_input 0 v = v(xdut.outp) - v(xdut.outn)

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

Vdd     vdd        0      {vdd}
* bias source with its output resistance and the pin's line capacitance
Vbias   bsup       0      1.2
Ibias   bsup       ibias  20n
Rbias   ibias      0      20G
Cbias   ibias      0      1p

* ------------------------------------------------------------------------------
* Packets held off, clear released at 2^-15 s
* ------------------------------------------------------------------------------

* The release falls in the clock's low phase, 23 us after a rising edge.
Vpacket packet_src 0      0
Rpacket packet_src packet 1k
Vclear  clear_src  0      pwl(0 {vdd} 30.517578125u {vdd} 30.519440770u 0)
Rclear  clear_src  clear  1k

xdut    vdd 0 ibias sel0_n sel1_n sel2_n clk packet clear below hebarr_analog
Cbelow  below      0      5f
Cpacket packet     0      5f
Cclear  clear      0      5f

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------

* The decision latch is bistable with the clock low, so it starts holding a
* decision. x1 starts at the generator's drop below vdd, as in the whole bench.
.param bench_temp = 25
* The junction reference starts at its own levels, vsb one V_EB and vsh the
* tap's share of it below vdd, at the run's temperature. A start from the
* solution of another temperature or from nothing failed gmin and source
* stepping at the pnp on the drawn core.
.param junction_temp = {bench_temp}
.nodeset v(xdut.vsb)={vdd - (1.190 - 1.907m*(junction_temp + 273.15))}
+        v(xdut.vsh)={vdd - (1.190 - 1.907m*(junction_temp + 273.15))*(ea_sel == 1 ? 1/7 : ea_sel == 2 ? 3/7 : 2/7)}
.ic v(xdut.xcomparator.state_b)=0
.nodeset v(xdut.x1)={vdd - 0.143 - 0.67m * (bench_temp + 20)}
+        v(xdut.sump)={vdd/2} v(xdut.sumn)={vdd/2} v(xdut.outp)={vdd/2}
+        v(xdut.outn)={vdd/2}

* On the drawn core the default gmin of 1 pS left the fast_hot operating
* points at -20 C and 25 C without a solution, and so did 1 fS at -20 C, while
* 10 fS converges at every corner and temperature.
.option method=gear reltol=1e-4 gmin=1e-14

* ------------------------------------------------------------------------------
* Ramp
* ------------------------------------------------------------------------------


.control
set wr_singlescale
set wr_vecnames
save xdut.outp xdut.outn clear
tran 10u 3m 0
let vd = v(xdut.outp) - v(xdut.outn)
let clear = v(clear)
wrdata ramp.txt vd clear
.endc
.end
