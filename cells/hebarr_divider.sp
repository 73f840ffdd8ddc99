* ==============================================================================
* hebarr_divider.sp    Translinear current divider
* ==============================================================================

.include hebarr_log_ota.sp

* ------------------------------------------------------------------------------
* Device array
* ------------------------------------------------------------------------------
* The translinear loop runs vdd, vg2, up by the divisor log V_SG, down by the
* numerator log V_SG, to the anti-log gate g1. Both generators and the
* divisor log share the fed tap, so the loop gives the anti-log one fed diode
* drop plus eta V_T ln 4, with no threshold left over. The junction term
* enters at the anti-log, whose source sits on vsh, df V_EB below vdd. The
* anti-log takes the place of the first generator, so no node that carries
* I_DIV is driven by an OTA. The array is its own subcircuit so that the
* loop testbench can open the loop at the OTA input.
.subckt hebarr_divider_array vdd vss vsh vg2 vcas sel0_n sel1_n sel2_n g1 x1 x2 idiv_src idiv_rep

* generators on the fed tap vg2, so their currents hold over temperature
* Both are groups of 1u/16u units, each a series pair of 1u/8u: A is one
* unit, B three and C twelve. A setting switches B and C in the drains, so
* the ratio G1/G2 is 1 at the default and 1/16 or 16 at settings 1 and 2,
* which holds I_DIV at 25 C within 20% of the default.
XMg1a_1  g1am     vg2    vdd    vdd   sg13_lv_pmos w=1u    l=8u   as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMg1a_2  x1       vg2    g1am   vdd   sg13_lv_pmos w=1u    l=8u   as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMg1b_1  g1bm     vg2    vdd    vdd   sg13_lv_pmos w=3u    l=8u   ng=3 as=1.02p ad=1.02p ps=8.04u pd=8.04u
XMg1b_2  g1bd     vg2    g1bm   vdd   sg13_lv_pmos w=3u    l=8u   ng=3 as=1.02p ad=1.02p ps=8.04u pd=8.04u
XMg1c_1  g1cm     vg2    vdd    vdd   sg13_lv_pmos w=12u   l=8u   ng=12 as=4.08p ad=4.08p ps=32.2u pd=32.2u
XMg1c_2  g1cd     vg2    g1cm   vdd   sg13_lv_pmos w=12u   l=8u   ng=12 as=4.08p ad=4.08p ps=32.2u pd=32.2u
XMg2a_1  g2am     vg2    vdd    vdd   sg13_lv_pmos w=1u    l=8u   as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMg2a_2  x2       vg2    g2am   vdd   sg13_lv_pmos w=1u    l=8u   as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMg2b_1  g2bm     vg2    vdd    vdd   sg13_lv_pmos w=3u    l=8u   ng=3 as=1.02p ad=1.02p ps=8.04u pd=8.04u
XMg2b_2  g2bd     vg2    g2bm   vdd   sg13_lv_pmos w=3u    l=8u   ng=3 as=1.02p ad=1.02p ps=8.04u pd=8.04u
XMg2c_1  g2cm     vg2    vdd    vdd   sg13_lv_pmos w=12u   l=8u   ng=12 as=4.08p ad=4.08p ps=32.2u pd=32.2u
XMg2c_2  g2cd     vg2    g2cm   vdd   sg13_lv_pmos w=12u   l=8u   ng=12 as=4.08p ad=4.08p ps=32.2u pd=32.2u

* group switches, long so that an open one leaks under 1% of G1 at ff and
* 70 C. B of G1 is on for settings 0 and 2, C of G1 for setting 2, B of G2
* for settings 0 and 1 and C of G2 for setting 1.
XMw1b0   x1       sel0_n g1bd   vdd   sg13_lv_pmos w=0.15u l=2u   as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMw1b2   x1       sel2_n g1bd   vdd   sg13_lv_pmos w=0.15u l=2u   as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMw1c2   x1       sel2_n g1cd   vdd   sg13_lv_pmos w=0.15u l=2u   as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMw2b0   x2       sel0_n g2bd   vdd   sg13_lv_pmos w=0.15u l=2u   as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMw2b1   x2       sel1_n g2bd   vdd   sg13_lv_pmos w=0.15u l=2u   as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMw2c1   x2       sel1_n g2cd   vdd   sg13_lv_pmos w=0.15u l=2u   as=0.051p ad=0.051p ps=0.98u pd=0.98u

* park switches tie an open group's drain to vdd, on the select lines of the
* other settings. A floating drain left the operating point at setting 2
* without a solution.
XMp1b1   g1bd     sel1_n vdd    vdd   sg13_lv_pmos w=0.15u l=2u   as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMp1c0   g1cd     sel0_n vdd    vdd   sg13_lv_pmos w=0.15u l=2u   as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMp1c1   g1cd     sel1_n vdd    vdd   sg13_lv_pmos w=0.15u l=2u   as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMp2b2   g2bd     sel2_n vdd    vdd   sg13_lv_pmos w=0.15u l=2u   as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMp2c0   g2cd     sel0_n vdd    vdd   sg13_lv_pmos w=0.15u l=2u   as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMp2c2   g2cd     sel2_n vdd    vdd   sg13_lv_pmos w=0.15u l=2u   as=0.051p ad=0.051p ps=0.98u pd=0.98u

* divisor log, a source follower from vg2, the gate of G2, so that the
* threshold of the pair cancels. Its 80 squares against G2's keep x2 and x1
* at least 4 V_T below vdd at slow_cold in every setting.
XMl2_1   l2d      vg2    x2     x2    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl2_2   l2d      vg2    x2     x2    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl2_3   l2d      vg2    x2     x2    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl2_4   l2d      vg2    x2     x2    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl2_5   l2d      vg2    x2     x2    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl2_6   l2d      vg2    x2     x2    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl2_7   l2d      vg2    x2     x2    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl2_8   l2d      vg2    x2     x2    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl2_9   l2d      vg2    x2     x2    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl2_10  l2d      vg2    x2     x2    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl2_11  l2d      vg2    x2     x2    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl2_12  l2d      vg2    x2     x2    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl2_13  l2d      vg2    x2     x2    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl2_14  l2d      vg2    x2     x2    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl2_15  l2d      vg2    x2     x2    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl2_16  l2d      vg2    x2     x2    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u

* numerator log, driven by the OTA
* A quarter of the divisor log, so the loop adds eta V_T ln 4 to the
* anti-log gate drive.
XMl1_1   l1d      g1     x1     x1    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl1_2   l1d      g1     x1     x1    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl1_3   l1d      g1     x1     x1    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl1_4   l1d      g1     x1     x1    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u

* log drain cascodes
* The log drains sit one cascode V_SG above vcas. Drains at vss gave GIDL and
* gate tunnelling of several percent of the log current at 70 C.
XMl1c    vss      vcas   l1d    l1d   sg13_lv_pmos w=4u    l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMl2c    vss      vcas   l2d    l2d   sg13_lv_pmos w=4u    l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* loop compensation, sized for the smallest numerator log current, about 60 pA
* at slow_cold
XCc      g1       vdd    cap_cmim w=15u l=15u

* anti-log and source output
* Source and n-well on vsh, df V_EB below vdd, so that I_DIV is the fed
* diode's current density times exp(-df V_EB / eta V_T). Three times the
* first size lifted I_DIV well above the gate current of the output
* cascode, which had taken 0.01 eV from the energy at ff. At 16 um the
* energy at ff sat 0.001 eV nearer the other corners than at 8 um.
XMa_1    da       g1     vsh    vsh   sg13_lv_pmos w=32.4u l=16u  ng=6 as=11.0p ad=11.0p ps=69.0u pd=69.0u
XMa_2    da       g1     vsh    vsh   sg13_lv_pmos w=32.4u l=16u  ng=6 as=11.0p ad=11.0p ps=69.0u pd=69.0u
XMac_1   idiv_src g1     da     da    sg13_lv_pmos w=4.8u  l=0.3u as=1.63p ad=1.63p ps=10.3u pd=10.3u

* replica and sink output
* The long narrow NMOS diode stays above 4 V_T at the smallest I_DIV.
XMr_1    dr       g1     vsh    vsh   sg13_lv_pmos w=32.4u l=16u  ng=6 as=11.0p ad=11.0p ps=69.0u pd=69.0u
XMr_2    dr       g1     vsh    vsh   sg13_lv_pmos w=32.4u l=16u  ng=6 as=11.0p ad=11.0p ps=69.0u pd=69.0u
XMrc_1   rin      g1     dr     dr    sg13_lv_pmos w=4.8u  l=0.3u as=1.63p ad=1.63p ps=10.3u pd=10.3u
XMri1    rin      rin    ri1    vss   sg13_lv_nmos w=0.15u l=10u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMri2    ri1      rin    ri2    vss   sg13_lv_nmos w=0.15u l=10u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMri3    ri2      rin    vss    vss   sg13_lv_nmos w=0.15u l=10u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMro1    idiv_rep rin    ro1    vss   sg13_lv_nmos w=0.15u l=10u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMro2    ro1      rin    ro2    vss   sg13_lv_nmos w=0.15u l=10u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMro3    ro2      rin    vss    vss   sg13_lv_nmos w=0.15u l=10u  as=0.051p ad=0.051p ps=0.98u pd=0.98u


.ends hebarr_divider_array

* ------------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------------
* The log loop is closed outside the core, where the level above joins x1 to
* x1_sense, so that a bench can open it with the drawn core's wells on x1.
.subckt hebarr_divider vdd vss vsh vg2 vcas vbn sel0_n sel1_n sel2_n idiv_src idiv_rep x1 x1_sense
Xarray   vdd vss vsh vg2 vcas sel0_n sel1_n sel2_n g1 x1 x2 idiv_src idiv_rep hebarr_divider_array
Xota     vdd vss x2 x1_sense g1 vbn hebarr_log_ota
.ends hebarr_divider
