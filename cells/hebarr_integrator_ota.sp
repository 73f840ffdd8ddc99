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

* cascodes, L = 4 um for gain at v_d = 0.6 V
* The NMOS pair is sized so that it and the folding sink share the headroom
* under outn at v_d = 0.6 V. A wider pair lifts the folding nodes and leaves
* the cascode in triode at slow_cold, a narrower one starves the sink at
* typical. The wide PMOS pair leaves the output sources their V_DS.
Xcp outp ncas foldp vss sg13_lv_nmos w=11u l=4u as=3.74p ad=3.74p ps=22.68u pd=22.68u
Xcn outn ncas foldn vss sg13_lv_nmos w=11u l=4u as=3.74p ad=3.74p ps=22.68u pd=22.68u
Xkp outp pcas loadp vdd sg13_lv_pmos w=20u l=4u as=6.80p ad=6.80p ps=40.68u pd=40.68u
Xkn outn pcas loadn vdd sg13_lv_pmos w=20u l=4u as=6.80p ad=6.80p ps=40.68u pd=40.68u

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

* Four difference-difference pairs compare each output with vcml, vcmo, vcmh
* and vdd. Each pair takes its input on the n-well, with the gates on the
* sense node, so its input range reaches both rails and its linear range is
* about three times that of a gate input.
* A well input's body effect is not odd about vcmo, so equal pairs let the
* output common mode rise with v_d squared (15 mV at 0.6 V). The pairs are
* weighted so that the saturation of the vcmh and vdd pairs cancels that
* even term, and a fixed unit into cmfb restores the balance at v_d = 0 to
* the level of the input common-mode loop.

* tails in 0.15/9.6 units: vcmo 2, vcml 1.5, vcmh 1.9, vdd 0.3, fixed 1
Xtcp  tailcp pbias vdd    vdd sg13_lv_pmos w=0.15u l=4.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xtcn  tailcn pbias vdd    vdd sg13_lv_pmos w=0.15u l=4.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xtlp  taillp pbias vdd    vdd sg13_lv_pmos w=0.15u l=6.4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xtln  tailln pbias vdd    vdd sg13_lv_pmos w=0.15u l=6.4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xthp  tailhp pbias vdd    vdd sg13_lv_pmos w=0.15u l=5u   as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xthn  tailhn pbias vdd    vdd sg13_lv_pmos w=0.15u l=5u   as=0.051p ad=0.051p ps=0.98u pd=0.98u
* vdd pair tails, a series stack because one device would pass 10 um
Xtvp1 tvp1   pbias vdd    vdd sg13_lv_pmos w=0.15u l=7.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xtvp2 tvp2   pbias tvp1   vdd sg13_lv_pmos w=0.15u l=7.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xtvp3 tvp3   pbias tvp2   vdd sg13_lv_pmos w=0.15u l=7.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xtvp4 tailvp pbias tvp3   vdd sg13_lv_pmos w=0.15u l=7.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xtvn1 tvn1   pbias vdd    vdd sg13_lv_pmos w=0.15u l=7.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xtvn2 tvn2   pbias tvn1   vdd sg13_lv_pmos w=0.15u l=7.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xtvn3 tvn3   pbias tvn2   vdd sg13_lv_pmos w=0.15u l=7.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xtvn4 tailvn pbias tvn3   vdd sg13_lv_pmos w=0.15u l=7.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* fixed unit, sets the balance at v_d = 0
Xtf   cmfb   pbias vdd    vdd sg13_lv_pmos w=0.15u l=9.6u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Rail pairs. Each steers 5 nA into sense once its output falls to about
* 0.1 V, which lifts the common mode so that the high output clips at vdd.
* Without them v_d crept into a soft rail for several milliseconds. The 10:1
* width ratio moves the threshold off vss, and the reference side dumps to
* vss so the pairs add nothing to the balance in the linear range.
Xtrp1 tailrp pbias  vdd    vdd    sg13_lv_pmos w=0.15u l=4.8u as=0.051p ad=0.051p ps=0.98u  pd=0.98u
Xtrp2 tailrp pbias  vdd    vdd    sg13_lv_pmos w=0.15u l=4.8u as=0.051p ad=0.051p ps=0.98u  pd=0.98u
Xtrn1 tailrn pbias  vdd    vdd    sg13_lv_pmos w=0.15u l=4.8u as=0.051p ad=0.051p ps=0.98u  pd=0.98u
Xtrn2 tailrn pbias  vdd    vdd    sg13_lv_pmos w=0.15u l=4.8u as=0.051p ad=0.051p ps=0.98u  pd=0.98u
Xrp1  sense  sensep tailrp tailrp sg13_lv_pmos w=1.5u  l=2u   as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
Xrp2  vss    vss    tailrp tailrp sg13_lv_pmos w=0.15u l=2u   as=0.051p ad=0.051p ps=0.98u  pd=0.98u
Xrn1  sense  sensen tailrn tailrn sg13_lv_pmos w=1.5u  l=2u   as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
Xrn2  vss    vss    tailrn tailrn sg13_lv_pmos w=0.15u l=2u   as=0.051p ad=0.051p ps=0.98u  pd=0.98u

* well-input pairs, each device in its own well
Xcp1 sense sense tailcp sensep sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xcp2 cmfb  sense tailcp vcmo   sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xcn1 sense sense tailcn sensen sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xcn2 cmfb  sense tailcn vcmo   sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xlp1 sense sense taillp sensep sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xlp2 cmfb  sense taillp vcml   sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xln1 sense sense tailln sensen sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xln2 cmfb  sense tailln vcml   sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xhp1 sense sense tailhp sensep sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xhp2 cmfb  sense tailhp vcmh   sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xhn1 sense sense tailhn sensen sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xhn2 cmfb  sense tailhn vcmh   sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xvp1 sense sense tailvp sensep sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xvp2 cmfb  sense tailvp vdd    sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xvn1 sense sense tailvn sensen sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xvn2 cmfb  sense tailvn vdd    sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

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
Cw_tailvp tailvp vss 1f
Cw_tailvn tailvn vss 1f
Cw_tailrp tailrp vss 1f
Cw_tailrn tailrn vss 1f

.ends hebarr_integrator_ota
