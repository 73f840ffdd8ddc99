* ==============================================================================
* hebarr_integrator_ota.sp    Folded-cascode OTA with well-input CMFB
* ==============================================================================

* ------------------------------------------------------------------------------
* OTA
* ------------------------------------------------------------------------------

.subckt hebarr_integrator_ota vdd vss inp inn outp outn sensep sensen vcml vcmo vcmh pbias pcas ncas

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

* Three difference-difference pairs compare the outputs with vcml, vcmo and
* vcmh. Each pair takes its input on the n-well, with the gates on the sense
* node, so its input range reaches both rails and its linear range is about
* three times that of a gate input. The outer pairs take over where the centre
* pair saturates, so the sense gain holds over 0.3 V on each output.

* tails, 2.5 nA each
Xtlp taillp pbias vdd vdd sg13_lv_pmos w=0.15u l=9.6u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xtln tailln pbias vdd vdd sg13_lv_pmos w=0.15u l=9.6u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xtcp tailcp pbias vdd vdd sg13_lv_pmos w=0.15u l=4.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xtcn tailcn pbias vdd vdd sg13_lv_pmos w=0.15u l=4.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xtdp tailcp pbias vdd vdd sg13_lv_pmos w=0.15u l=4.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xtdn tailcn pbias vdd vdd sg13_lv_pmos w=0.15u l=4.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xthp tailhp pbias vdd vdd sg13_lv_pmos w=0.15u l=9.6u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xthn tailhn pbias vdd vdd sg13_lv_pmos w=0.15u l=9.6u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* well-input pairs, each device in its own well
Xlp1 sense sense taillp sensep sg13_lv_pmos w=1u    l=2u   as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
Xlp2 cmfb  sense taillp vcml   sg13_lv_pmos w=1u    l=2u   as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
Xln1 sense sense tailln sensen sg13_lv_pmos w=1u    l=2u   as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
Xln2 cmfb  sense tailln vcml   sg13_lv_pmos w=1u    l=2u   as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
Xcp1 sense sense tailcp sensep sg13_lv_pmos w=1u    l=2u   as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
Xcp2 cmfb  sense tailcp vcmo   sg13_lv_pmos w=1u    l=2u   as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
Xcn1 sense sense tailcn sensen sg13_lv_pmos w=1u    l=2u   as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
Xcn2 cmfb  sense tailcn vcmo   sg13_lv_pmos w=1u    l=2u   as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
Xhp1 sense sense tailhp sensep sg13_lv_pmos w=1u    l=2u   as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
Xhp2 cmfb  sense tailhp vcmh   sg13_lv_pmos w=1u    l=2u   as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
Xhn1 sense sense tailhn sensen sg13_lv_pmos w=1u    l=2u   as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
Xhn2 cmfb  sense tailhn vcmh   sg13_lv_pmos w=1u    l=2u   as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* mirror load, long so the sense diode sits at the level of cmfb
Xm1a sense sense mirror1 vss sg13_lv_nmos w=0.15u l=10u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xm1b mirror1 sense vss vss sg13_lv_nmos w=0.15u l=10u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xm2a cmfb sense mirror2 vss sg13_lv_nmos w=0.15u l=10u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xm2b mirror2 sense vss vss sg13_lv_nmos w=0.15u l=10u  as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Miller capacitors, common-mode compensation
Xcmp cmfb outp cap_cmim w=6u l=6u
Xcmn cmfb outn cap_cmim w=6u l=6u

* estimated wire load
Cw_tail   tail   vss 2f
Cw_foldp  foldp  vss 2f
Cw_foldn  foldn  vss 2f
Cw_loadp  loadp  vss 2f
Cw_loadn  loadn  vss 2f
Cw_cmfb   cmfb   vss 3f
Cw_sense  sense  vss 2f
Cw_taillp taillp vss 1f
Cw_tailln tailln vss 1f
Cw_tailcp tailcp vss 1f
Cw_tailcn tailcn vss 1f
Cw_tailhp tailhp vss 1f
Cw_tailhn tailhn vss 1f

.ends hebarr_integrator_ota
