* ==============================================================================
* select.inc    Energy select lines at the deck's setting
* ==============================================================================
* The deck sets ea_sel. The lines are the logic's one-hot active-low
* decode, through the 1 kOhm of a logic output.
Vsel0    sel0_src 0        {ea_sel == 0 ? 0 : vdd}
Vsel1    sel1_src 0        {ea_sel == 1 ? 0 : vdd}
Vsel2    sel2_src 0        {ea_sel == 2 ? 0 : vdd}
Rsel0    sel0_src sel0_n   1k
Rsel1    sel1_src sel1_n   1k
Rsel2    sel2_src sel2_n   1k
