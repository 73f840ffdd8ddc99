* ==============================================================================
* hebarr_divider.sp    Translinear current divider
* ==============================================================================

.include hebarr_log_ota.sp

.subckt hebarr_divider vdd vss vg1 vg2 vbot vbn idiv_src idiv_rep

* ------------------------------------------------------------------------------
* Generators
* ------------------------------------------------------------------------------
XMg1_1   x1       vg1    vdd    vdd   sg13_lv_pmos w=1u    l=8u   as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMg2_1   x2       vg2    vdd    vdd   sg13_lv_pmos w=2u    l=8u   as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* Divisor log, source follower
* ------------------------------------------------------------------------------
XMl2_1   l2d      vg1    x2     x2    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl2_2   l2d      vg1    x2     x2    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl2_3   l2d      vg1    x2     x2    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl2_4   l2d      vg1    x2     x2    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl2_5   l2d      vg1    x2     x2    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl2_6   l2d      vg1    x2     x2    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl2_7   l2d      vg1    x2     x2    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl2_8   l2d      vg1    x2     x2    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl2_9   l2d      vg1    x2     x2    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl2_10  l2d      vg1    x2     x2    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl2_11  l2d      vg1    x2     x2    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl2_12  l2d      vg1    x2     x2    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl2_13  l2d      vg1    x2     x2    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl2_14  l2d      vg1    x2     x2    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl2_15  l2d      vg1    x2     x2    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl2_16  l2d      vg1    x2     x2    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl2_17  l2d      vg1    x2     x2    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl2_18  l2d      vg1    x2     x2    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl2_19  l2d      vg1    x2     x2    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl2_20  l2d      vg1    x2     x2    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl2_21  l2d      vg1    x2     x2    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl2_22  l2d      vg1    x2     x2    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl2_23  l2d      vg1    x2     x2    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl2_24  l2d      vg1    x2     x2    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl2_25  l2d      vg1    x2     x2    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl2_26  l2d      vg1    x2     x2    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl2_27  l2d      vg1    x2     x2    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl2_28  l2d      vg1    x2     x2    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl2_29  l2d      vg1    x2     x2    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl2_30  l2d      vg1    x2     x2    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl2_31  l2d      vg1    x2     x2    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl2_32  l2d      vg1    x2     x2    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl2c    vss      vbot   l2d    l2d   sg13_lv_pmos w=4u    l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ------------------------------------------------------------------------------
* Numerator log loop
* ------------------------------------------------------------------------------
XMl1_1   l1d      g1     x1     x1    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl1_2   l1d      g1     x1     x1    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl1_3   l1d      g1     x1     x1    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl1_4   l1d      g1     x1     x1    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl1_5   l1d      g1     x1     x1    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl1_6   l1d      g1     x1     x1    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl1_7   l1d      g1     x1     x1    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl1_8   l1d      g1     x1     x1    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl1_9   l1d      g1     x1     x1    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl1_10  l1d      g1     x1     x1    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl1_11  l1d      g1     x1     x1    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl1_12  l1d      g1     x1     x1    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl1_13  l1d      g1     x1     x1    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl1_14  l1d      g1     x1     x1    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl1_15  l1d      g1     x1     x1    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl1_16  l1d      g1     x1     x1    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl1_17  l1d      g1     x1     x1    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl1_18  l1d      g1     x1     x1    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl1_19  l1d      g1     x1     x1    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl1_20  l1d      g1     x1     x1    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl1_21  l1d      g1     x1     x1    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl1_22  l1d      g1     x1     x1    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl1_23  l1d      g1     x1     x1    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl1_24  l1d      g1     x1     x1    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl1_25  l1d      g1     x1     x1    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl1_26  l1d      g1     x1     x1    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl1_27  l1d      g1     x1     x1    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl1_28  l1d      g1     x1     x1    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl1_29  l1d      g1     x1     x1    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl1_30  l1d      g1     x1     x1    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl1_31  l1d      g1     x1     x1    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl1_32  l1d      g1     x1     x1    sg13_lv_pmos w=5u    l=1u   as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMl1c    vss      vbot   l1d    l1d   sg13_lv_pmos w=4u    l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xota   vdd  vss  x2   x1   g1   vbn  hebarr_log_ota
XCc    g1   vdd  cap_cmim w=15u l=15u

* ------------------------------------------------------------------------------
* Anti-log and source output
* ------------------------------------------------------------------------------
XMa_1    da       g1     vdd    vdd   sg13_lv_pmos w=2u    l=8u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMac_1   idiv_src g1     da     da    sg13_lv_pmos w=4u    l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ------------------------------------------------------------------------------
* Replica and sink output
* ------------------------------------------------------------------------------
XMr_1    dr       g1     vdd    vdd   sg13_lv_pmos w=2u    l=8u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMrc_1   rin      g1     dr     dr    sg13_lv_pmos w=4u    l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMri1    rin      rin    ri1    vss   sg13_lv_nmos w=0.15u l=10u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMri2    ri1      rin    ri2    vss   sg13_lv_nmos w=0.15u l=10u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMri3    ri2      rin    vss    vss   sg13_lv_nmos w=0.15u l=10u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMro1    idiv_rep rin    ro1    vss   sg13_lv_nmos w=0.15u l=10u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMro2    ro1      rin    ro2    vss   sg13_lv_nmos w=0.15u l=10u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMro3    ro2      rin    vss    vss   sg13_lv_nmos w=0.15u l=10u  as=0.051p ad=0.051p ps=0.98u pd=0.98u

* estimated wire load
Cw_x1  x1  vss 3f
Cw_x2  x2  vss 3f
Cw_g1  g1  vss 3f
Cw_da  da  vss 1f
Cw_dr  dr  vss 1f
Cw_rin rin vss 2f

.ends hebarr_divider
