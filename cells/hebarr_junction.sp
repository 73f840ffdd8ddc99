* ==============================================================================
* hebarr_junction.sp    Junction-referenced source shift for the anti-log
* ==============================================================================

.subckt hebarr_junction vdd vss ibias sel0_n sel1_n sel2_n vsb vsb_sense vsh vsh_sense

* ------------------------------------------------------------------------------
* Bias lines
* ------------------------------------------------------------------------------
* One narrow sink of four in series sets the PMOS line near 3 nA. Its spread
* over process (1 to 5 nA) moves only the buffers' speed and power.
XMpn1    pbm1     ibias  vss    vss   sg13_lv_nmos w=0.15u l=10u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMpn2    pbm2     ibias  pbm1   vss   sg13_lv_nmos w=0.15u l=10u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMpn3    pbm3     ibias  pbm2   vss   sg13_lv_nmos w=0.15u l=10u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMpn4    vbp      ibias  pbm3   vss   sg13_lv_nmos w=0.15u l=10u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMpb     vbp      vbp    vdd    vdd   sg13_lv_pmos w=1u    l=10u  as=0.34p ad=0.34p ps=2.68u pd=2.68u

* NMOS line for the second buffer, half the PMOS diode current
XMnf1    nfm      vbp    vdd    vdd   sg13_lv_pmos w=1u    l=10u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnf2    vbn      vbp    nfm    vdd   sg13_lv_pmos w=1u    l=10u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnd     vbn      vbn    vss    vss   sg13_lv_nmos w=1u    l=10u  as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Junction
* ------------------------------------------------------------------------------
* The base sink is eight 1u/10u devices in series at the ibias diode's
* width, 5 nA. A 0.15 um wide sink moved 4.5 times between ss and ff and
* spread V_EB at 25 C by 41 mV. The wide top self-cascodes the stack.
XQ       vss      vb     vdd    pnpMPA a=2p p=6u ac=13.33p pc=14.64u
XMb1     vb       ibias  bm1    vss   sg13_lv_nmos w=10u   l=1u   as=3.4p ad=3.4p ps=20.7u pd=20.7u
XMb2     bm1      ibias  bm2    vss   sg13_lv_nmos w=1u    l=10u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb3     bm2      ibias  bm3    vss   sg13_lv_nmos w=1u    l=10u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb4     bm3      ibias  bm4    vss   sg13_lv_nmos w=1u    l=10u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb5     bm4      ibias  bm5    vss   sg13_lv_nmos w=1u    l=10u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb6     bm5      ibias  bm6    vss   sg13_lv_nmos w=1u    l=10u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb7     bm6      ibias  bm7    vss   sg13_lv_nmos w=1u    l=10u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb8     bm7      ibias  bm8    vss   sg13_lv_nmos w=1u    l=10u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb9     bm8      ibias  vss    vss   sg13_lv_nmos w=1u    l=10u  as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Base buffer
* ------------------------------------------------------------------------------
* Copies the base voltage onto vsb, which sinks the string current, so that
* no string current passes through the base. PMOS inputs, because the base
* sits 0.38 V above vss at slow_cold. The feedback input vsb_sense is a pin
* that the level above joins to vsb, so that a bench can open the loop.
XM1t1    t1a      vbp    vdd    vdd   sg13_lv_pmos w=1u    l=10u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM1t2    t1b      vbp    t1a    vdd   sg13_lv_pmos w=1u    l=10u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM1t3    t1c      vbp    t1b    vdd   sg13_lv_pmos w=1u    l=10u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM1t4    t1       vbp    t1c    vdd   sg13_lv_pmos w=1u    l=10u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM1a     m1       vsb_sense t1  t1    sg13_lv_pmos w=2u    l=8u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1b     o1       vb     t1     t1    sg13_lv_pmos w=2u    l=8u   as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Long narrow loads, because the lv NMOS at nanoamperes sits below 4 V_T at
* ff and 70 C when wide. The output device is eight load units, so its gate
* matches the mirror node when it sinks the pull-up current.
XM1la1   m1       m1     l1a1   vss   sg13_lv_nmos w=0.3u  l=10u  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM1la2   l1a1     m1     l1a2   vss   sg13_lv_nmos w=0.3u  l=10u  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM1la3   l1a2     m1     vss    vss   sg13_lv_nmos w=0.3u  l=10u  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM1lb1   o1       m1     l1b1   vss   sg13_lv_nmos w=0.3u  l=10u  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM1lb2   l1b1     m1     l1b2   vss   sg13_lv_nmos w=0.3u  l=10u  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM1lb3   l1b2     m1     vss    vss   sg13_lv_nmos w=0.3u  l=10u  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM1o1    vsb      o1     l1o1   vss   sg13_lv_nmos w=2.4u  l=10u  ng=8 as=0.816p ad=0.816p ps=8.4u pd=8.4u
XM1o2    l1o1     o1     l1o2   vss   sg13_lv_nmos w=2.4u  l=10u  ng=8 as=0.816p ad=0.816p ps=8.4u pd=8.4u
XM1o3    l1o2     o1     vss    vss   sg13_lv_nmos w=2.4u  l=10u  ng=8 as=0.816p ad=0.816p ps=8.4u pd=8.4u

* pull-up of four tail currents. The output device never runs at the
* string's few picoamperes at slow_cold, and its g_m of eight times the
* input pair's keeps the Miller zero and the output pole above unity gain.
XM1q     vsb      vbp    vdd    vdd   sg13_lv_pmos w=1u    l=10u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC1      o1       vsb    cap_cmim w=14u l=14u

* ------------------------------------------------------------------------------
* Spanning string
* ------------------------------------------------------------------------------
* Seven elements span V_EB, so the taps n1, n2 and n3 sit at 1/7, 2/7 and
* 3/7 of it. The five lower elements are 2 um long at the same W/L. Their
* lower V_X puts n2 deeper at 0 K, and they raised the default energy by
* 0.004 eV at typical against 1 um elements.
XMs1     n1       n1     vdd    vdd   sg13_lv_pmos w=10u   l=1u   as=3.4p ad=3.4p ps=20.7u pd=20.7u
XMs2     n2       n2     n1     n1    sg13_lv_pmos w=10u   l=1u   as=3.4p ad=3.4p ps=20.7u pd=20.7u
XMs3     n3       n3     n2     n2    sg13_lv_pmos w=20u   l=2u   ng=2 as=3.4p ad=3.4p ps=22.7u pd=22.7u
XMs4     n4       n4     n3     n3    sg13_lv_pmos w=20u   l=2u   ng=2 as=3.4p ad=3.4p ps=22.7u pd=22.7u
XMs5     n5       n5     n4     n4    sg13_lv_pmos w=20u   l=2u   ng=2 as=3.4p ad=3.4p ps=22.7u pd=22.7u
XMs6     n6       n6     n5     n5    sg13_lv_pmos w=20u   l=2u   ng=2 as=3.4p ad=3.4p ps=22.7u pd=22.7u
XMs7     vsb      vsb    n6     n6    sg13_lv_pmos w=20u   l=2u   ng=2 as=3.4p ad=3.4p ps=22.7u pd=22.7u

* ------------------------------------------------------------------------------
* Source buffer
* ------------------------------------------------------------------------------
* Drives the anti-log's source node vsh to the selected tap, with its
* feedback input on the pin vsh_sense as for the base buffer. Each tap has its
* own input device, and the select switches sit in the drains, because a
* switch on a tap drew 13 pA of gate current from a string that carries 5 pA
* at slow_cold.
XM2t1    t2m      vbn    vss    vss   sg13_lv_nmos w=1u    l=10u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2t2    t2       vbn    t2m    vss   sg13_lv_nmos w=1u    l=10u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2a     d2a      vsh_sense t2     vss   sg13_lv_nmos w=0.5u  l=10u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM2b0    d20      n2     t2     vss   sg13_lv_nmos w=0.5u  l=10u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM2b1    d21      n1     t2     vss   sg13_lv_nmos w=0.5u  l=10u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM2b2    d22      n3     t2     vss   sg13_lv_nmos w=0.5u  l=10u  as=0.17p ad=0.17p ps=1.68u pd=1.68u

* select switches, minimum gate area against gate current into the output
* node, and an always-on match in the mirror side
XMxd     m2       vss    d2a    vdd   sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMx0     o2       sel0_n d20    vdd   sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMx1     o2       sel1_n d21    vdd   sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMx2     o2       sel2_n d22    vdd   sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* park switches short an unselected input's drain to the tail node, on the
* other settings' lines, so that it carries no current and never floats. An
* open drain left the operating point without a solution at setting 1.
XMk01    d20      sel1_n t2     vdd   sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMk02    d20      sel2_n t2     vdd   sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMk10    d21      sel0_n t2     vdd   sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMk12    d21      sel2_n t2     vdd   sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMk20    d22      sel0_n t2     vdd   sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMk21    d22      sel1_n t2     vdd   sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Wide loads keep the mirror node high for the inputs at ss, 1.08 V and
* 70 C. The tail is half the NMOS line and the pull-down twice it, and the
* output device is eight loads, matched to the pull-down current.
XM2la    m2       m2     vdd    vdd   sg13_lv_pmos w=2u    l=2u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2lb    o2       m2     vdd    vdd   sg13_lv_pmos w=2u    l=2u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2o     vsh      o2     vdd    vdd   sg13_lv_pmos w=16u   l=2u   ng=2 as=5.44p ad=5.44p ps=33.4u pd=33.4u
XM2q1    vsh      vbn    vss    vss   sg13_lv_nmos w=1u    l=10u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2q2    vsh      vbn    vss    vss   sg13_lv_nmos w=1u    l=10u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC2      o2       vsh    cap_cmim w=14u l=14u

.ends hebarr_junction
