Hebarr model bench: divider output current of the core alone at every energy setting
* ==============================================================================
* model_core.sp    I_DIV at -20, 25 and 70 C, each setting
* ==============================================================================

.include ../cells/hebarr_analog.sp
.param ea_sel=0
.include benches/include/select.inc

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
set temp = -20
op
let idiv_m20_pa = 1e12*vsum#branch
echo "idiv_m20_pa = $&idiv_m20_pa"
set temp = 25
op
let idiv_25_pa = 1e12*vsum#branch
echo "idiv_25_pa = $&idiv_25_pa"
set temp = 70
op
let idiv_70_pa = 1e12*vsum#branch
echo "idiv_70_pa = $&idiv_70_pa"

alterparam ea_sel = 1
reset
set temp = -20
op
let idiv_setting1_m20_pa = 1e12*vsum#branch
echo "idiv_setting1_m20_pa = $&idiv_setting1_m20_pa"
set temp = 25
op
let idiv_setting1_25_pa = 1e12*vsum#branch
echo "idiv_setting1_25_pa = $&idiv_setting1_25_pa"
set temp = 70
op
let idiv_setting1_70_pa = 1e12*vsum#branch
echo "idiv_setting1_70_pa = $&idiv_setting1_70_pa"

alterparam ea_sel = 2
reset
set temp = -20
op
let idiv_setting2_m20_pa = 1e12*vsum#branch
echo "idiv_setting2_m20_pa = $&idiv_setting2_m20_pa"
set temp = 25
op
let idiv_setting2_25_pa = 1e12*vsum#branch
echo "idiv_setting2_25_pa = $&idiv_setting2_25_pa"
set temp = 70
op
let idiv_setting2_70_pa = 1e12*vsum#branch
echo "idiv_setting2_70_pa = $&idiv_setting2_70_pa"
.endc

.end
