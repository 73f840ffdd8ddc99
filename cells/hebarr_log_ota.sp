* ==============================================================================
* hebarr_log_ota.sp    Five-transistor OTA for the divider log loop
* ==============================================================================

.subckt hebarr_log_ota vdd vss inp inn out vbn

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
* Each input is five 10 um devices in series. The low density keeps V_GS
* at least 90 mV above the log device V_SG and above the load V_SG.
XMinp1 mirror inp  p1    vss  sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMinp2 p1     inp  p2    vss  sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMinp3 p2     inp  p3    vss  sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMinp4 p3     inp  p4    vss  sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMinp5 p4     inp  tail  vss  sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMinn1 out    inn  n1    vss  sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMinn2 n1     inn  n2    vss  sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMinn3 n2     inn  n3    vss  sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMinn4 n3     inn  n4    vss  sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMinn5 n4     inn  tail  vss  sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* Load mirror
* ------------------------------------------------------------------------------
* The inputs sit near vdd, so the loads are wide enough to keep the mirror
* node high and narrow enough to keep the diode above 4 V_T at fast_hot
XMload mirror mirror vdd vdd  sg13_lv_pmos w=4u   l=2u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMout  out    mirror vdd vdd  sg13_lv_pmos w=4u   l=2u  as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ------------------------------------------------------------------------------
* Tail
* ------------------------------------------------------------------------------
* self-cascoded copy of the bias line, about 3 nA
XMtc   tail   vbn  tailb vss  sg13_lv_nmos w=1.5u l=2u  as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMt1   tailb  vbn  tailm vss  sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMt2   tailm  vbn  vss   vss  sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u


.ends hebarr_log_ota
