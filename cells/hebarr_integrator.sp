* ==============================================================================
* hebarr_integrator.sp    Fully differential charge-balance integrator
* ==============================================================================

.include hebarr_integrator_ota.sp

.subckt hebarr_integrator vdd vss ibint irep sump sumn outp outn packet clear

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* reference diode, two 10 nA units on the ibint pin
Xr1 ibint ibint vdd vdd sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xr2 ibint ibint vdd vdd sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* NMOS reference, 5 nA
Xns nbias ibint vdd vdd sg13_lv_pmos w=0.25u l=4u as=0.085p ad=0.085p ps=1.18u pd=1.18u
Xnd nbias nbias vss vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u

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
Xps pcas  nbias vss   vss sg13_lv_nmos w=0.25u l=4u as=0.085p ad=0.085p ps=1.18u pd=1.18u
Xp1 pcmid pcas  vdd   vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xp2 pcas  pcas  pcmid vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* common-mode reference, vdd/2 from four identical diodes each in its own well
* The input and output references are one node, so clear leaves the input
* common-mode loop balanced and the summing nodes start at their own level.
Xv1 vq3 vq3 vdd vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xv2 vcm vcm vq3 vq3 sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xv3 vq1 vq1 vcm vcm sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xv4 vss vss vq1 vq1 sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ------------------------------------------------------------------------------
* OTA and feedback
* ------------------------------------------------------------------------------

Xota vdd vss gatep gaten outp outn sensep sensen vcm ibint pcas ncas hebarr_integrator_ota

* Series resistors of about 14 kOhm give the differential and common-mode loops
* a test point, where a current across each resistor injects a series voltage.
Xgp sump gatep  vss rhigh w=0.5u l=5u
Xgn sumn gaten  vss rhigh w=0.5u l=5u
Xsp outp sensep vss rhigh w=0.5u l=5u
Xsn outn sensen vss rhigh w=0.5u l=5u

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
* Input common-mode loop
* ------------------------------------------------------------------------------

* irep mirror, long so the pin stays below vdd - 0.2 V at 3 nA
Xid irep irep vdd vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xit itail irep vdd vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* difference-difference pair, summing nodes against vcm
Xs1 vss  sump itail itail sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xs2 vss  sumn itail itail sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xs3 trim vcm  itail itail sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xs4 trim vcm  itail itail sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* replica sink on sumn, twice the reference branch, long to keep the diode
* above 0 V at 10 pA
Xk0 trim trim vss vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xk1 sumn trim vss vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xk2 sumn trim vss vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ------------------------------------------------------------------------------
* Packet currents
* ------------------------------------------------------------------------------

* 20 nA source into sumn, dumped to vss while idle
Xqs1 qsrc  ibint   vdd  vdd sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xqs2 qsrc  ibint   vdd  vdd sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xqs3 sumn  packetn qsrc vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xqs4 vss   packetp qsrc vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* 20 nA sink from sump, fed from vdd while idle
Xqk1 qsnk  nbias   vss  vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xqk2 qsnk  nbias   vss  vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xqk3 qsnk  nbias   vss  vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xqk4 qsnk  nbias   vss  vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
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
Cw_nbias   nbias   vss 2f
Cw_ncas    ncas    vss 3f
Cw_pcas    pcas    vss 3f
Cw_vcm     vcm     vss 3f
Cw_gatep   gatep   vss 1f
Cw_gaten   gaten   vss 1f
Cw_sensep  sensep  vss 1f
Cw_sensen  sensen  vss 1f
Cw_itail   itail   vss 1f
Cw_trim    trim    vss 1f
Cw_qsrc    qsrc    vss 1f
Cw_qsnk    qsnk    vss 1f
Cw_packetn packetn vss 2f
Cw_packetp packetp vss 2f
Cw_clearn  clearn  vss 2f
Cw_clearp  clearp  vss 2f

.ends hebarr_integrator
