* ==============================================================================
* select.inc    Energy select lines at the deck's setting
* ==============================================================================
* The deck sets ea_sel. The lines are the logic's one-hot active-low
* decode, at the level of vdd through the 1 kOhm of a logic output, so they
* follow a supply ramp as the logic would.
Esel0    sel0_src 0        vdd 0 {ea_sel == 0 ? 0 : 1}
Esel1    sel1_src 0        vdd 0 {ea_sel == 1 ? 0 : 1}
Esel2    sel2_src 0        vdd 0 {ea_sel == 2 ? 0 : 1}
Rsel0    sel0_src sel0_n   1k
Rsel1    sel1_src sel1_n   1k
Rsel2    sel2_src sel2_n   1k
