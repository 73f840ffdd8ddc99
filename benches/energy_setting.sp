Hebarr energy setting bench: integrator ramps at ea_sel 1 and 2 across temperature
* ==============================================================================
* energy_setting.sp    Ramps at the two other energy settings
* ==============================================================================

.include ../cells/hebarr_analog.sp
.param ea_sel=1

* The junction reference starts at its own levels, vsb one V_EB and vsh the
* default tap's share of it below vdd, at the run's temperature. A start from the
* solution of another temperature or from nothing failed gmin and source
* stepping at the pnp on the drawn core.
.param junction_temp = -20
.nodeset v(xdut.vsb)={vdd - (1.190 - 1.907m*(junction_temp + 273.15))}
+        v(xdut.vsh)={vdd - (1.190 - 1.907m*(junction_temp + 273.15))*2/7}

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
* Energy select lines
* ------------------------------------------------------------------------------

* The lines are the logic's active-low decode through 1 kOhm, as in the other
* benches, but they start at the default setting and move to ea_sel at 10 us,
* under clear, as a write of ea_sel under reset would. The ramps after clear's
* release then show the new setting's rate, which the core reaches within
* 2 ms at slow_cold and -20 C.
.param switch = 10u
Vsel0   sel0_src   0      pwl(0 0 {switch} 0 {switch + 10n} {ea_sel == 0 ? 0 : vdd})
Vsel1   sel1_src   0      pwl(0 {vdd} {switch} {vdd} {switch + 10n} {ea_sel == 1 ? 0 : vdd})
Vsel2   sel2_src   0      pwl(0 {vdd} {switch} {vdd} {switch + 10n} {ea_sel == 2 ? 0 : vdd})
Rsel0   sel0_src   sel0_n 1k
Rsel1   sel1_src   sel1_n 1k
Rsel2   sel2_src   sel2_n 1k

* ------------------------------------------------------------------------------
* Clock idle, no packets, clear released once the core has settled
* ------------------------------------------------------------------------------

.param release = 3m
Vclk    clk_src    0      0
Rclk    clk_src    clk    1k
Vpacket packet_src 0      0
Rpacket packet_src packet 1k
Vclear  clear_src  0      pwl(0 {vdd} {release} {vdd} {release + 1n} 0)
Rclear  clear_src  clear  1k

xdut    vdd 0 ibias sel0_n sel1_n sel2_n clk packet clear below hebarr_analog
Cbelow  below      0      5f

.nodeset v(xdut.outp)={vdd/2} v(xdut.outn)={vdd/2}

* ------------------------------------------------------------------------------
* Ramps
* ------------------------------------------------------------------------------

* Each run stops a quarter or more past the slow_cold crossing of 0.3 V, and
* its step limit leaves at least 24 points between 0.05 V and 0.3 V at
* fast_hot. Clear is held longer at 70 C than at 25 C, because at slow_cold and
* 70 C the core had not settled from the switch within 0.5 ms.
.control
set wr_singlescale
set wr_vecnames

alterparam ea_sel = 1
alterparam release = 3m
reset
save xdut.outp xdut.outn clear
alterparam junction_temp = -20
reset
save xdut.outp xdut.outn clear
set temp = -20
tran 25u 8.5m 0 100u
let vd = v(xdut.outp) - v(xdut.outn)
let clear = v(clear)
wrdata ramp_1_m20.txt vd clear
destroy all

alterparam release = 1.5m
reset
save xdut.outp xdut.outn clear
alterparam junction_temp = 25
reset
save xdut.outp xdut.outn clear
set temp = 25
tran 10u 3.4m 0 40u
let vd = v(xdut.outp) - v(xdut.outn)
let clear = v(clear)
wrdata ramp_1_25.txt vd clear
destroy all

alterparam release = 1m
reset
save xdut.outp xdut.outn clear
alterparam junction_temp = 70
reset
save xdut.outp xdut.outn clear
set temp = 70
tran 2u 1.9m 0 8u
let vd = v(xdut.outp) - v(xdut.outn)
let clear = v(clear)
wrdata ramp_1_70.txt vd clear
destroy all

alterparam ea_sel = 2
alterparam release = 3m
reset
save xdut.outp xdut.outn clear
alterparam junction_temp = -20
reset
save xdut.outp xdut.outn clear
set temp = -20
tran 50u 83m 0 200u
let vd = v(xdut.outp) - v(xdut.outn)
let clear = v(clear)
wrdata ramp_2_m20.txt vd clear
destroy all

alterparam release = 1.5m
reset
save xdut.outp xdut.outn clear
alterparam junction_temp = 25
reset
save xdut.outp xdut.outn clear
set temp = 25
tran 10u 4m 0 40u
let vd = v(xdut.outp) - v(xdut.outn)
let clear = v(clear)
wrdata ramp_2_25.txt vd clear
destroy all

alterparam release = 1m
reset
save xdut.outp xdut.outn clear
alterparam junction_temp = 70
reset
save xdut.outp xdut.outn clear
set temp = 70
tran 1u 1.25m 0 4u
let vd = v(xdut.outp) - v(xdut.outn)
let clear = v(clear)
wrdata ramp_2_70.txt vd clear
.endc
.end
