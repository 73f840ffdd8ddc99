* ==============================================================================
* hebarr_integrator_cmloop.sp    Input common-mode loop of the integrator
* ==============================================================================

.subckt hebarr_integrator_cmloop vdd vss pbias irep vcmi vcml sensep sensen sink

* ------------------------------------------------------------------------------
* Difference-difference pair
* ------------------------------------------------------------------------------

* tail, two 2.5 nA units
Xt1 tail pbias vdd vdd sg13_lv_pmos w=0.15u l=4.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xt2 tail pbias vdd vdd sg13_lv_pmos w=0.15u l=4.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* summing nodes against vcmi
Xs1 trimc  sensep tail tail sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xs2 trimc  sensen tail tail sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xs3 dumpc  vcmi   tail tail sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xs4 dumpc  vcmi   tail tail sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Cascodes on vcml hold both halves at one drain level, so the pair balances
* at vcmi although one half drains into sink and the other into vss.
Xc1 vss  vcml dumpc vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xc2 sink vcml trimc vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Sink
* ------------------------------------------------------------------------------

* The sink takes half the tail plus a copy of I_DIV, so the pair balances
* whatever I_DIV is. Every NMOS here runs at 2.5 nA or more, because a
* 0.15/10 um NMOS leaks about 1 nA at zero gate voltage at fast_hot.

* I_DIV copy from the irep pin, self-cascoded
Xid  irepmid irep vdd     vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xidc irep    irep irepmid vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xic  copymid irep vdd     vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xicc mirror  irep copymid vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* half the tail
Xih mirror pbias vdd vdd sg13_lv_pmos w=0.15u l=4.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* 1:1 self-cascoded mirror, long so its diode sits above 4 V_T
Xm0a mirror   mirror mirrorb  vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xm0b mirrorb  mirror mirrorc  vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xm0c mirrorc  mirror vss      vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xm1a sink     mirror sinkb    vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xm1b sinkb    mirror sinkc    vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xm1c sinkc    mirror vss      vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* estimated wire load
Cw_tail   tail   vss 1f
Cw_dumpc  dumpc  vss 1f
Cw_trimc  trimc  vss 1f
Cw_mirror mirror vss 2f

.ends hebarr_integrator_cmloop
