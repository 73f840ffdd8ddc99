* ==============================================================================
* hebarr_core.sp    Drawn core, taps and divider
* ==============================================================================

.include hebarr_taps.sp
.include hebarr_divider.sp

.subckt hebarr_core vdd vss ibias idiv_src idiv_rep ibint x1 x1_sense
Xtaps    vdd vss ibias ibint vg1 vg2 vcas hebarr_taps
Xdivider vdd vss vg1 vg2 vcas ibias idiv_src idiv_rep x1 x1_sense hebarr_divider
.ends hebarr_core
