* ==============================================================================
* hebarr_integrator_ota.sp    Folded-cascode OTA with degenerated CMFB
* ==============================================================================

* ------------------------------------------------------------------------------
* Degeneration chain
* ------------------------------------------------------------------------------

* Ten PMOS held in strong-inversion triode by a grounded gate, about 12 MOhm at
* slow_cold. A kit resistor of that value would take about 4000 um2.
.subckt hebarr_integrator_degen a b vdd vss
Xr1  a vss n1 vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xr2  n1 vss n2 vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xr3  n2 vss n3 vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xr4  n3 vss n4 vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xr5  n4 vss n5 vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xr6  n5 vss n6 vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xr7  n6 vss n7 vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xr8  n7 vss n8 vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xr9  n8 vss n9 vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xr10 n9 vss b vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends hebarr_integrator_degen

* ------------------------------------------------------------------------------
* OTA
* ------------------------------------------------------------------------------

.subckt hebarr_integrator_ota vdd vss inp inn outp outn sensep sensen vcmo pbias pcas ncas

* tail, six 10 nA units
Xt1 tail pbias vdd vdd sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xt2 tail pbias vdd vdd sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xt3 tail pbias vdd vdd sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xt4 tail pbias vdd vdd sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xt5 tail pbias vdd vdd sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xt6 tail pbias vdd vdd sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* input pair, weak inversion for gm at 30 nA
Xip foldp inp tail tail sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xin foldn inn tail tail sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* folding sinks, 60 nA, long for output resistance and a gate above 4 V_T
Xfp foldp cmfb vss vss sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xfn foldn cmfb vss vss sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cascodes, L = 2 um for gain, the NMOS pair wide so its gate sits low
Xcp outp ncas foldp vss sg13_lv_nmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u
Xcn outn ncas foldn vss sg13_lv_nmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u
Xkp outp pcas loadp vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xkn outn pcas loadn vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* output sources, three 10 nA units each
Xsp1 loadp pbias vdd vdd sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xsp2 loadp pbias vdd vdd sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xsp3 loadp pbias vdd vdd sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xsn1 loadn pbias vdd vdd sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xsn2 loadn pbias vdd vdd sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xsn3 loadn pbias vdd vdd sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* Common-mode feedback
* ------------------------------------------------------------------------------

* tails, 2.5 nA each
Xta1 srcp1 pbias vdd vdd sg13_lv_pmos w=0.15u l=4.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xta2 srcp2 pbias vdd vdd sg13_lv_pmos w=0.15u l=4.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xtb1 srcn1 pbias vdd vdd sg13_lv_pmos w=0.15u l=4.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xtb2 srcn2 pbias vdd vdd sg13_lv_pmos w=0.15u l=4.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* sensing pairs, each source pair joined by six degeneration chains
Xa1 sense sensep srcp1 srcp1 sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xa2 cmfb  vcmo   srcp2 srcp2 sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xb1 sense sensen srcn1 srcn1 sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xb2 cmfb  vcmo   srcn2 srcn2 sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xda1 srcp1 midp1 vdd vss hebarr_integrator_degen
Xda2 midp1 midp2 vdd vss hebarr_integrator_degen
Xda3 midp2 midp3 vdd vss hebarr_integrator_degen
Xda4 midp3 midp4 vdd vss hebarr_integrator_degen
Xda5 midp4 midp5 vdd vss hebarr_integrator_degen
Xda6 midp5 srcp2 vdd vss hebarr_integrator_degen
Xdb1 srcn1 midn1 vdd vss hebarr_integrator_degen
Xdb2 midn1 midn2 vdd vss hebarr_integrator_degen
Xdb3 midn2 midn3 vdd vss hebarr_integrator_degen
Xdb4 midn3 midn4 vdd vss hebarr_integrator_degen
Xdb5 midn4 midn5 vdd vss hebarr_integrator_degen
Xdb6 midn5 srcn2 vdd vss hebarr_integrator_degen

* mirror load, high-impedance output drives the folding sinks
Xm1 sense sense vss vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xm2 cmfb  sense vss vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Miller capacitors, common-mode compensation
Xcmp cmfb outp cap_cmim w=6u l=6u
Xcmn cmfb outn cap_cmim w=6u l=6u

* estimated wire load
Cw_tail  tail  vss 2f
Cw_foldp foldp vss 2f
Cw_foldn foldn vss 2f
Cw_loadp loadp vss 2f
Cw_loadn loadn vss 2f
Cw_cmfb  cmfb  vss 3f
Cw_sense sense vss 2f
Cw_srcp1 srcp1 vss 1f
Cw_srcp2 srcp2 vss 1f
Cw_srcn1 srcn1 vss 1f
Cw_srcn2 srcn2 vss 1f

.ends hebarr_integrator_ota
