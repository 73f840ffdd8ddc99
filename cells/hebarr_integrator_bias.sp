* ==============================================================================
* hebarr_integrator_bias.sp    Integrator bias and common-mode references
* ==============================================================================

.subckt hebarr_integrator_bias vdd vss ibint nbias ncas pcas vcml vcm vcmh

* reference diode, two 10 nA units on the ibint pin
Xr1 ibint ibint vdd vdd sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xr2 ibint ibint vdd vdd sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* NMOS reference, one 10 nA unit into two 5 nA units
* Whole units on both sides keep the packet sink at 20 nA, where a half-width
* source gave 27 nA.
Xns   nbias  ibint vdd    vdd sg13_lv_pmos w=0.5u  l=4u  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u

* The diode is cascoded on ncas like the packet sink, so both sit at one drain
* level at every corner. Long units lift nbias above that level, which the
* cascode needs to stay saturated.
Xnk   nbias  ncas  ndiode vss sg13_lv_nmos w=2u    l=2u  as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
Xnd1a ndiode nbias nd1a   vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xnd1b nd1a   nbias nd1b   vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xnd1c nd1b   nbias vss    vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xnd2a ndiode nbias nd2a   vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xnd2b nd2a   nbias nd2b   vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xnd2c nd2b   nbias vss    vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* NMOS cascode gate, self-cascode over a long stack for about 5 V_T on the
* folding sinks
Xcs ncas ibint vdd   vdd sg13_lv_pmos w=0.15u l=4.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xc0 ncas ncas  ncas6 vss sg13_lv_nmos w=0.15u l=1u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xc6 ncas6 ncas ncas5 vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xc5 ncas5 ncas ncas4 vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xc4 ncas4 ncas ncas3 vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xc3 ncas3 ncas ncas2 vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xc2 ncas2 ncas ncas1 vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xc1 ncas1 ncas vss   vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* PMOS cascode gate, 2.5 nA from a long diode
Xps1 pcas  nbias ps1   vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xps2 ps1   nbias ps2   vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xps3 ps2   nbias ps3   vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xps4 ps3   nbias ps4   vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xps5 ps4   nbias ps5   vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xps6 ps5   nbias vss   vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xp1 pcmid pcas  vdd   vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xp2 pcas  pcas  pcmid vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* common-mode reference, vdd/2 from four identical diodes each in its own well
* The input and output references are one node, so clear leaves the input
* common-mode loop balanced and the summing nodes start at their own level.
Xv1 vcmh vcmh vdd vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xv2 vcm vcm vcmh vcmh sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xv3 vcml vcml vcm vcm sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xv4 vss vss vcml vcml sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* estimated wire load
Cw_nbias  nbias  vss 2f
* Without a load on ndiode the start-up and power benches stopped on a time
* step too small at ibias.
Cw_ndiode ndiode vss 1f
Cw_ncas   ncas   vss 3f
Cw_pcas   pcas   vss 3f
Cw_vcm    vcm    vss 3f

.ends hebarr_integrator_bias
