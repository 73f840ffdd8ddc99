* ==============================================================================
* hebarr_divider.sp    Translinear current divider
* ==============================================================================

.include hebarr_log_ota.sp

* ------------------------------------------------------------------------------
* Device array
* ------------------------------------------------------------------------------
* The translinear loop runs vdd, vg1, up by the divisor log V_SG, down by the
* numerator log V_SG, to the anti-log gate g1. The anti-log takes the place of
* the first generator, so its source stays on vdd and no node that carries
* I_DIV is driven by an OTA. The array is its own subcircuit so that the loop
* testbench can open the loop at the OTA input.
.subckt hebarr_divider_array vdd vss vg1 vg2 vcas g1 x1 x2 idiv_src idiv_rep

* generators at the tap diode length, so V_X tracks over process
* G1 is narrower than the unit to set I_DIV. G2, the anti-log and the replica
* are split in halves on either side of G1 in a common-centroid row. Halving G1
* as well lowered the energy by 0.005 eV at fast_hot, so it stays whole.
XMg1_1   x1       vg1    vdd    vdd   sg13_lv_pmos w=1.1u  l=8u   as=0.374p ad=0.374p ps=2.88u pd=2.88u
XMg2_1   x2       vg2    vdd    vdd   sg13_lv_pmos w=1u    l=8u   as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMg2_2   x2       vg2    vdd    vdd   sg13_lv_pmos w=1u    l=8u   as=0.34p ad=0.34p ps=2.68u pd=2.68u

* divisor log, a source follower from vg1
* Wide short logs keep x2 at least 4 V_T below vdd at slow_cold.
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

* numerator log, driven by the OTA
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

* log drain cascodes
* The log drains sit one cascode V_SG above vcas. Drains at vss gave GIDL and
* gate tunnelling of several percent of the log current at 70 C.
XMl1c    vss      vcas   l1d    l1d   sg13_lv_pmos w=4u    l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMl2c    vss      vcas   l2d    l2d   sg13_lv_pmos w=4u    l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* loop compensation, sized for the smallest numerator log current, about 60 pA
* at slow_cold
XCc      g1       vdd    cap_cmim w=15u l=15u

* anti-log and source output
* The self-cascode has 64 times the W/L of the anti-log, which holds the
* anti-log drain about 3 eta V_T below vdd. It is small, because gate
* tunnelling from g1 to the output pin adds straight to I_DIV.
* The anti-log and replica are 16 um long. At the unit length the core's
* energy at fast_hot was 0.003 eV lower, with typical and slow_cold unchanged.
XMa_1    da       g1     vdd    vdd   sg13_lv_pmos w=2u    l=16u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMa_2    da       g1     vdd    vdd   sg13_lv_pmos w=2u    l=16u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMac_1   idiv_src g1     da     da    sg13_lv_pmos w=8u    l=0.5u as=2.72p ad=2.72p ps=16.7u pd=16.7u

* replica and sink output
* The long narrow NMOS diode stays above 4 V_T at the smallest I_DIV.
XMr_1    dr       g1     vdd    vdd   sg13_lv_pmos w=2u    l=16u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMr_2    dr       g1     vdd    vdd   sg13_lv_pmos w=2u    l=16u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMrc_1   rin      g1     dr     dr    sg13_lv_pmos w=8u    l=0.5u as=2.72p ad=2.72p ps=16.7u pd=16.7u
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
.subckt hebarr_divider vdd vss vg1 vg2 vcas vbn idiv_src idiv_rep x1 x1_sense
Xarray   vdd vss vg1 vg2 vcas g1 x1 x2 idiv_src idiv_rep hebarr_divider_array
Xota     vdd vss x2 x1_sense g1 vbn hebarr_log_ota
.ends hebarr_divider
