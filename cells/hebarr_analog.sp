* ==============================================================================
* hebarr_analog.sp    Hebarr analog top level
* ==============================================================================

.include hebarr_core.sp
.include hebarr_integrator.sp
.include hebarr_comparator.sp

.subckt hebarr_analog vdd vss ibias sel0_n sel1_n sel2_n clk packet clear below

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

xcore       vdd vss ibias sel0_n sel1_n sel2_n sump irep ibint x1 x1 vsb vsb vsh vsh hebarr_core
xintegrator vdd vss ibint irep sump sumn outp outn packet clear hebarr_integrator
xcomparator vdd vss clk outp outn below                        hebarr_comparator

* ------------------------------------------------------------------------------
* Estimated wire loads between blocks
* ------------------------------------------------------------------------------

Cw_sump  sump  vss 5f
Cw_sumn  sumn  vss 5f
Cw_irep  irep  vss 3f
Cw_ibint ibint vss 3f
Cw_outp  outp  vss 5f
Cw_outn  outn  vss 5f

.ends hebarr_analog
