Hebarr supply bench: integrator ramp at 1.08 V and 1.32 V
* ==============================================================================
* supply.sp    Integrator slope at both ends of the supply range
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

* Default reltol. Under reltol=1e-4 the operating point found no solution at
* 1.32 V and slow_cold after a 1 fF load was added in the integrator bias.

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
* Clock idle, no packets, clear released at 1 ms
* ------------------------------------------------------------------------------

Vclk    clk_src    0 0
Rclk    clk_src    clk 1k
Vpacket packet_src 0 0
Rpacket packet_src packet 1k
Vclear  clear_src  0 pwl(0 {vdd} 1m {vdd} 1.000001m 0)
Rclear  clear_src  clear 1k

xdut vdd 0 ibias sel0_n sel1_n sel2_n clk packet clear below hebarr_analog
Cbelow below 0 5f

* The summing nodes and outputs start at half supply, where both
* common-mode loops hold them, because the operating point at 1.32 V
* otherwise needed source stepping.
.nodeset v(xdut.sump)={vdd/2} v(xdut.sumn)={vdd/2} v(xdut.outp)={vdd/2}
+        v(xdut.outn)={vdd/2} v(xdut.xintegrator.vcm)={vdd/2}

.control
set wr_singlescale
set wr_vecnames
save xdut.outp xdut.outn clear

alterparam vdd = 1.08
reset
tran 5u 41m 0 10u
let vd = v(xdut.outp) - v(xdut.outn)
let clear = v(clear)
wrdata ramp_low.txt vd clear
destroy all

alterparam vdd = 1.32
reset
tran 5u 41m 0 10u
let vd = v(xdut.outp) - v(xdut.outn)
let clear = v(clear)
wrdata ramp_high.txt vd clear
.endc
.end
