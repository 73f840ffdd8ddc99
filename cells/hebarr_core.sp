* ==============================================================================
* hebarr_core.sp    Drawn core, taps, junction reference and divider
* ==============================================================================

.include hebarr_taps.sp
.include hebarr_junction.sp
.include hebarr_divider.sp

.subckt hebarr_core vdd vss ibias sel0_n sel1_n sel2_n idiv_src idiv_rep ibint x1 x1_sense vsb vsb_sense vsh vsh_sense
Xtaps     vdd vss ibias ibint vg2 vcas                                             hebarr_taps
Xjunction vdd vss ibias sel0_n sel1_n sel2_n vsb vsb_sense vsh vsh_sense            hebarr_junction
Xdivider  vdd vss vsh vg2 vcas ibias sel0_n sel1_n sel2_n idiv_src idiv_rep x1 x1_sense hebarr_divider
.ends hebarr_core
