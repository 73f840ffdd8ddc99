Hebarr model bench: divider output current of the core alone at every energy setting
* ==============================================================================
* model_core.sp    I_DIV at -20, 25 and 70 C, each setting
* ==============================================================================

.include ../cells/hebarr_analog.sp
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

Vsupply vdd      0      {vdd}
Vbias   bsup     0      1.2
Ibias   bsup     ibias  20n
Rbias   ibias    0      20G
Cbias   ibias    0      1p

* ------------------------------------------------------------------------------
* Integrator loads
* ------------------------------------------------------------------------------

* Both summing nodes sit at the integrator's common-mode level, vdd/2.
Vsum    nsum     0      {vdd/2}
Rsum    src      nsum   1k
Vrep    nrep     0      {vdd/2}
Rrep    rep      nrep   1k
Vint    nint     0      0.5
Rint    ibint    nint   1k

Xcore   vdd 0 ibias sel0_n sel1_n sel2_n src rep ibint x1 x1 vsb vsb vsh vsh hebarr_core

.option method=gear reltol=1e-4 abstol=1e-16

* ------------------------------------------------------------------------------
* Currents
* ------------------------------------------------------------------------------

.control
alterparam junction_temp = -20
reset
set temp = -20
op
let idiv_m20_pa = 1e12*vsum#branch
echo "idiv_m20_pa = $&idiv_m20_pa"
alterparam junction_temp = 25
reset
set temp = 25
op
let idiv_25_pa = 1e12*vsum#branch
echo "idiv_25_pa = $&idiv_25_pa"
alterparam junction_temp = 70
reset
set temp = 70
op
let idiv_70_pa = 1e12*vsum#branch
echo "idiv_70_pa = $&idiv_70_pa"

alterparam ea_sel = 1
reset
alterparam junction_temp = -20
reset
set temp = -20
op
let idiv_setting1_m20_pa = 1e12*vsum#branch
echo "idiv_setting1_m20_pa = $&idiv_setting1_m20_pa"
alterparam junction_temp = 25
reset
set temp = 25
op
let idiv_setting1_25_pa = 1e12*vsum#branch
echo "idiv_setting1_25_pa = $&idiv_setting1_25_pa"
alterparam junction_temp = 70
reset
set temp = 70
op
let idiv_setting1_70_pa = 1e12*vsum#branch
echo "idiv_setting1_70_pa = $&idiv_setting1_70_pa"

alterparam ea_sel = 2
reset
alterparam junction_temp = -20
reset
set temp = -20
op
let idiv_setting2_m20_pa = 1e12*vsum#branch
echo "idiv_setting2_m20_pa = $&idiv_setting2_m20_pa"
alterparam junction_temp = 25
reset
set temp = 25
op
let idiv_setting2_25_pa = 1e12*vsum#branch
echo "idiv_setting2_25_pa = $&idiv_setting2_25_pa"
alterparam junction_temp = 70
reset
set temp = 70
op
let idiv_setting2_70_pa = 1e12*vsum#branch
echo "idiv_setting2_70_pa = $&idiv_setting2_70_pa"
.endc

.end
