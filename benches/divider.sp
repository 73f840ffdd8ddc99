* ==============================================================================
* divider.sp    Divider output current at 25 C
* ==============================================================================

.include ../cells/hebarr_core.sp
.param ea_sel=0
.include benches/include/select.inc

* The junction reference starts at its own levels, vsb one V_EB and vsh the
* tap's share of it below vdd, at the run's temperature. A start from the
* solution of another temperature or from nothing failed gmin and source
* stepping at the pnp on the drawn core.
.param junction_temp = 25
.nodeset v(vsb)={vdd - (1.190 - 1.907m*(junction_temp + 273.15))}
+        v(vsh)={vdd - (1.190 - 1.907m*(junction_temp + 273.15))*(ea_sel == 1 ? 1/7 : ea_sel == 2 ? 3/7 : 2/7)}

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
* Steady supply and bias. A start from zero supply left every node without
* current, and the operating point at slow_cold fell back to a transient one.
* The startup bench covers power-up.
Vsupply  vdd      0      {vdd}
Vbias    bsup     0      1.2
Ibias    bsup     ibias  20n
Rbias    ibias    0      20g
Cbias    ibias    0      1p

* ------------------------------------------------------------------------------
* Next-stage loads
* ------------------------------------------------------------------------------
* Summing node, replica tail and integrator bias held at their typical pin
* voltages through 1 kOhm
Vsum     nsum     0      0.55
Rsum     src      nsum   1k
Vrep     nrep     0      0.55
Rrep     rep      nrep   1k
Vint     nint     0      0.5
Rint     ibint    nint   1k

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------
Xcore    vdd 0 ibias sel0_n sel1_n sel2_n src rep ibint x1 x1 vsb vsb vsh vsh hebarr_core

* The currents are picoamperes at slow_cold, so abstol sits far below them.
.option method=gear reltol=1e-4 abstol=1e-16
* Only the ports, the tap vg2 and the divisor log's source x2 are probed,
* because they are labelled in the drawn core and keep their names in its
* flat extraction.
.save v(vdd) v(x1) v(vsh) v(xcore.vg2) v(xcore.xdivider.x2) i(vsum) i(vrep) i(vint) i(vsupply)

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------
* Currents are averaged over the last 4 ms of a 20 ms run. A failed measure
* leaves its vector undefined, and its line then prints no number.
.control
tran 10u 20m
meas tran idiv_a avg i(vsum) from=16m to=20m
meas tran irep_a avg i(vrep) from=16m to=20m
meas tran iint_a avg i(vint) from=16m to=20m
meas tran isup_a avg i(vsupply) from=16m to=20m
let tap1 = v(vdd)-v(vsh)
let tap2 = v(vdd)-v(xcore.vg2)
meas tran tap1_v find tap1 at=20m
meas tran tap2_v find tap2 at=20m
let current_na = idiv_a*1e9
let replica_na = -irep_a*1e9
let ibint_na = -iint_a*1e9
let supply_na = -isup_a*1e9
let tap_vsh_mv = tap1_v*1e3
let tap_vg2_mv = tap2_v*1e3
echo "current_na = $&current_na"
echo "replica_na = $&replica_na"
echo "ibint_na = $&ibint_na"
echo "supply_na = $&supply_na"
echo "tap_vsh_mv = $&tap_vsh_mv"
echo "tap_vg2_mv = $&tap_vg2_mv"

* The default setting's operating point. The generators' V_SD are the drops
* from vdd to the log sources x1 and x2.
op
let idiv_setting_na = 1e9*i(vsum)
let vsd_g1_mv = 1e3*(v(vdd) - v(x1))
let vsd_g2_mv = 1e3*(v(vdd) - v(xcore.xdivider.x2))
let shift_mv = 1e3*(v(vdd) - v(vsh))
echo "current_na_setting0 = $&idiv_setting_na"
echo "vsd_g1_mv_setting0 = $&vsd_g1_mv"
echo "vsd_g2_mv_setting0 = $&vsd_g2_mv"
echo "shift_mv_setting0 = $&shift_mv"
.endc

.end
