Hebarr packet bench: charge of the packet sink on sump over one clock period
* ==============================================================================
* packet.sp    Packet sink current and charge on the integrator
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

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

* The integrator takes its bias and I_DIV from the core, because the sink
* mirrors ibint. A bench source of 20 nA with 1 GOhm beside it fed the bias
* 20.9 nA and gave a sink 4.6% above the whole circuit's at typical.
Vdd    vdd   0 {vdd}
* bias source with its output resistance and the pin's line capacitance
Vbias  bsup  0 1.2
Ibias  bsup  ibias 20n
Rbias  ibias 0 20G
Cbias  ibias 0 1p

* ------------------------------------------------------------------------------
* Clock idle, clear released at 50 us, one packet of 2^-15 s from 100 us
* ------------------------------------------------------------------------------

* v_d also ramps with I_DIV here, so the step is taken from the whole bench.
* Edges of 2^-29 s and times on binary fractions of a second, as the clock of
* the whole circuit.
Vclk    clk_src    0 0
Rclk    clk_src    clk 1k
Vclear  clear_src  0 pwl(0 {vdd} 50u {vdd} 50.001862645u 0)
Rclear  clear_src  clear 1k
Vpacket packet_src 0 pwl(0 0 100u 0 100.001862645u {vdd} 130.517578125u {vdd}
+                        130.519440770u 0)
Rpacket packet_src packet 1k

xdut vdd 0 ibias sel0_n sel1_n sel2_n clk packet clear below hebarr_analog
Cbelow below 0 5f

* The summing nodes and outputs start at half supply, where both
* common-mode loops hold them, as in the linearity bench.
.nodeset v(xdut.sump)={vdd/2} v(xdut.sumn)={vdd/2} v(xdut.outp)={vdd/2}
+        v(xdut.outn)={vdd/2} v(xdut.xintegrator.vcm)={vdd/2}

.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Sink charge
* ------------------------------------------------------------------------------

.control
save @n.xdut.xintegrator.xqk5.nsg13_lv_nmos[ids]
tran 0.1u 250u 0 0.2u
let isink = @n.xdut.xintegrator.xqk5.nsg13_lv_nmos[ids]
meas tran charge_fc integ isink from=95u to=140u
let packet_fc   = charge_fc*1e15
let sink_na     = charge_fc/30.517578125u*1e9
print packet_fc sink_na
.endc

.end
