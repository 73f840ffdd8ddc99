Hebarr core bench: emulated energy from the divider output current
* ==============================================================================
* core.sp    Core output current across temperature
* ==============================================================================

.include ../cells/hebarr_core.sp
.param ea_sel=0
.include benches/include/select.inc

* The junction reference starts at its own levels, vsb one V_EB and vsh the
* tap's share of it below vdd, at the run's temperature. A start from the
* solution of another temperature or from nothing failed gmin and source
* stepping at the pnp on the drawn core.
.param junction_temp = -20
.nodeset v(vsb)={vdd - (1.190 - 1.907m*(junction_temp + 273.15))}
+        v(vsh)={vdd - (1.190 - 1.907m*(junction_temp + 273.15))*(ea_sel == 1 ? 1/7 : ea_sel == 2 ? 3/7 : 2/7)}

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
Vsupply  vdd      0      {vdd}
Vbias    bsup     0      1.2
Ibias    bsup     ibias  20n
Rbias    ibias    0      20g
Cbias    ibias    0      1p

* ------------------------------------------------------------------------------
* Integrator loads
* ------------------------------------------------------------------------------
* Both summing nodes sit at the integrator's common-mode level, vdd/2.
Vsum     nsum     0      {vdd/2}
Rsum     src      nsum   1k
Vrep     nrep     0      {vdd/2}
Rrep     rep      nrep   1k
Vint     nint     0      0.5
Rint     ibint    nint   1k

* ------------------------------------------------------------------------------
* Core with its log loop closed
* ------------------------------------------------------------------------------
Xcore    vdd 0 ibias sel0_n sel1_n sel2_n src rep ibint x1 x1 vsb vsb vsh vsh hebarr_core

* x1 starts near the log generator's drop below vdd, because the drawn core's
* -20 C operating point at slow_cold failed gmin stepping without it.
.nodeset v(x1)={vdd - 0.15}

.option method=gear reltol=1e-4 abstol=1e-16

* ------------------------------------------------------------------------------
* Energy
* ------------------------------------------------------------------------------
* Least-squares slope of ln I_DIV against 1/kT over the three temperatures
.control
alterparam junction_temp = -20
reset
set temp = -20
op
alterparam junction_temp = 25
reset
set temp = 25
op
alterparam junction_temp = 70
reset
set temp = 70
op

let y0 = ln(op1.vsum#branch)
let y1 = ln(op2.vsum#branch)
let y2 = ln(op3.vsum#branch)
let x0 = 1/(8.617333e-5*253.15)
let x1 = 1/(8.617333e-5*298.15)
let x2 = 1/(8.617333e-5*343.15)
let xm = (x0 + x1 + x2)/3
let ym = (y0 + y1 + y2)/3
let energy_ev = -((x0 - xm)*(y0 - ym) + (x1 - xm)*(y1 - ym) + (x2 - xm)*(y2 - ym))/((x0 - xm)^2 + (x1 - xm)^2 + (x2 - xm)^2)
let idiv_m20_pa = exp(y0)*1e12
let idiv_25_pa = exp(y1)*1e12
let idiv_70_pa = exp(y2)*1e12
echo "energy_ev = $&energy_ev"
echo "idiv_m20_pa = $&idiv_m20_pa"
echo "idiv_25_pa = $&idiv_25_pa"
echo "idiv_70_pa = $&idiv_70_pa"
.endc

.end
