* ==============================================================================
* hebarr_integrator.sp    Fully differential charge-balance integrator
* ==============================================================================

.include hebarr_integrator_bias.sp
.include hebarr_integrator_ota.sp
.include hebarr_integrator_cmloop.sp

.subckt hebarr_integrator vdd vss ibint irep sump sumn outp outn packet clear

* ------------------------------------------------------------------------------
* Bias, OTA and input common-mode loop
* ------------------------------------------------------------------------------

Xbias   vdd vss ibint nbias ncas pcas vcml vcm vcmh hebarr_integrator_bias
Xota    vdd vss sump sumn outp outn outp outn vcml vcm vcmh ibint pcas ncas hebarr_integrator_ota
Xcmloop vdd vss ibint irep vcm vcml sump sumn sumn hebarr_integrator_cmloop

* ------------------------------------------------------------------------------
* Feedback and clear
* ------------------------------------------------------------------------------

* feedback capacitors, 3 pF
Xfp sump outp cap_cmim w=44.7u l=44.7u
Xfn sumn outn cap_cmim w=44.7u l=44.7u

* clear switches
* Long, because minimum-length switches leaked tens of picoamperes across the
* feedback capacitors, comparable with I_DIV.
Xcpn sump clearp outp vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xcpp sump clearn outp vdd sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xcnn sumn clearp outn vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xcnp sumn clearn outn vdd sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ------------------------------------------------------------------------------
* Packet currents
* ------------------------------------------------------------------------------

* 20 nA source into sumn, dumped to vss while idle
Xqs1 qsrc  ibint   vdd  vdd sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xqs2 qsrc  ibint   vdd  vdd sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xqs3 sumn  packetn qsrc vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xqs4 vss   packetp qsrc vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* 20 nA sink from sump, fed from vdd while idle
* units of three 0.15/10 in series, as in the nbias diode
Xqk1a qsnkc  nbias qk1a  vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xqk1b qk1a   nbias qk1b  vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xqk1c qk1b   nbias vss   vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xqk2a qsnkc  nbias qk2a  vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xqk2b qk2a   nbias qk2b  vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xqk2c qk2b   nbias vss   vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xqk3a qsnkc  nbias qk3a  vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xqk3b qk3a   nbias qk3b  vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xqk3c qk3b   nbias vss   vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xqk4a qsnkc  nbias qk4a  vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xqk4b qk4a   nbias qk4b  vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xqk4c qk4b   nbias vss   vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* The cascode on ncas holds the sink drains at the drain level of the
* cascoded nbias diode. Without it they sat 0.7 V higher and gave 27 nA.
Xqkc qsnk  ncas    qsnkc vss sg13_lv_nmos w=2u   l=2u   as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
Xqk5 sump  packetp qsnk vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xqk6 vdd   packetn qsnk vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ------------------------------------------------------------------------------
* Drivers
* ------------------------------------------------------------------------------

* long channels keep leakage low at fast_hot
Xdp1 packetn packet  vdd vdd sg13_lv_pmos w=0.3u  l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xdn1 packetn packet  vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xdp2 packetp packetn vdd vdd sg13_lv_pmos w=0.3u  l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xdn2 packetp packetn vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xdp3 clearn  clear   vdd vdd sg13_lv_pmos w=0.3u  l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xdn3 clearn  clear   vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xdp4 clearp  clearn  vdd vdd sg13_lv_pmos w=0.3u  l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xdn4 clearp  clearn  vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* estimated wire load
Cw_qsrc    qsrc    vss 1f
Cw_qsnk    qsnk    vss 1f
Cw_qsnkc   qsnkc   vss 1f
Cw_packetn packetn vss 2f
Cw_packetp packetp vss 2f
Cw_clearn  clearn  vss 2f
Cw_clearp  clearp  vss 2f

.ends hebarr_integrator
