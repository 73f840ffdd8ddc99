Hebarr model bench: sump sink charge and C_F at -20, 25 and 70 C
* ==============================================================================
* model_packet.sp    Packet sink charge and feedback capacitance
* ==============================================================================

.include ../cells/hebarr_analog.sp
.param ea_sel=0
.include benches/include/select.inc

* The junction reference starts at its own levels, vsb one V_EB and vsh the
* tap's share of it below vdd, at the run's temperature. A start from the
* solution of another temperature or from nothing failed gmin and source
* stepping at the pnp on the drawn core.
.param junction_temp = -20
.nodeset v(xdut.vsb)={vdd - (1.190 - 1.907m*(junction_temp + 273.15))}
+        v(xdut.vsh)={vdd - (1.190 - 1.907m*(junction_temp + 273.15))*(ea_sel == 1 ? 1/7 : ea_sel == 2 ? 3/7 : 2/7)}

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

* The sink mirrors ibint, so the integrator takes its bias from the core.
Vdd     vdd        0      {vdd}
Vbias   bsup       0      1.2
Ibias   bsup       ibias  20n
Rbias   ibias      0      20G
Cbias   ibias      0      1p

* ------------------------------------------------------------------------------
* Clock idle, clear released at 50 us, one packet of 2^-15 s from 100 us
* ------------------------------------------------------------------------------

Vclk    clk_src    0      0
Rclk    clk_src    clk    1k
Vclear  clear_src  0      pwl(0 {vdd} 50u {vdd} 50.001862645u 0)
Rclear  clear_src  clear  1k
Vpacket packet_src 0      pwl(0 0 100u 0 100.001862645u {vdd} 130.517578125u {vdd}
+                                130.519440770u 0)
Rpacket packet_src packet 1k

xdut    vdd 0 ibias sel0_n sel1_n sel2_n clk packet clear below hebarr_analog
Cbelow  below      0      5f

* x1 starts near the log generator's drop below vdd, because with the sink's
* fifth unit planted the -20 C operating point at fast_hot failed gmin stepping
* without it.
.nodeset v(xdut.sump)={vdd/2} v(xdut.sumn)={vdd/2} v(xdut.outp)={vdd/2}
+        v(xdut.outn)={vdd/2} v(xdut.xintegrator.vcm)={vdd/2} v(xdut.x1)={vdd - 0.15}

* ------------------------------------------------------------------------------
* Feedback capacitor reference
* ------------------------------------------------------------------------------

* A cap_cmim of the size of C_F is charged at 1250 V/s from 10 us to 90 us.
Vcf     cf_src     0      pwl(0 0 10u 0 90u 0.1 100u 0.1)
Xcf     cf_src     0      cap_cmim w=44.7u l=44.7u

* At fast_hot and -20 C the default gmin of 1 pS left the operating point
* without a solution on the drawn core, and 1 fS converges at every corner.
.option method=gear reltol=1e-4 gmin=1e-15

* ------------------------------------------------------------------------------
* Charges
* ------------------------------------------------------------------------------

.control
save @n.xdut.xintegrator.xqk5.nsg13_lv_nmos[ids] vcf#branch

alterparam junction_temp = -20
reset
save @n.xdut.xintegrator.xqk5.nsg13_lv_nmos[ids] vcf#branch
set temp = -20
tran 0.1u 150u 0 0.2u
meas tran sink_m20 integ @n.xdut.xintegrator.xqk5.nsg13_lv_nmos[ids] from=95u to=140u
meas tran cf_m20 avg vcf#branch from=30u to=80u
let q_snk_m20_fc = 1e15*sink_m20
let cf_m20_pf = -1e12*cf_m20/1250
echo "q_snk_m20_fc = $&q_snk_m20_fc"
echo "cf_m20_pf = $&cf_m20_pf"
destroy all

alterparam junction_temp = 25
reset
save @n.xdut.xintegrator.xqk5.nsg13_lv_nmos[ids] vcf#branch
set temp = 25
tran 0.1u 150u 0 0.2u
meas tran sink_25 integ @n.xdut.xintegrator.xqk5.nsg13_lv_nmos[ids] from=95u to=140u
meas tran cf_25 avg vcf#branch from=30u to=80u
let q_snk_25_fc = 1e15*sink_25
let cf_25_pf = -1e12*cf_25/1250
echo "q_snk_25_fc = $&q_snk_25_fc"
echo "cf_25_pf = $&cf_25_pf"
destroy all

alterparam junction_temp = 70
reset
save @n.xdut.xintegrator.xqk5.nsg13_lv_nmos[ids] vcf#branch
set temp = 70
tran 0.1u 150u 0 0.2u
meas tran sink_70 integ @n.xdut.xintegrator.xqk5.nsg13_lv_nmos[ids] from=95u to=140u
meas tran cf_70 avg vcf#branch from=30u to=80u
let q_snk_70_fc = 1e15*sink_70
let cf_70_pf = -1e12*cf_70/1250
echo "q_snk_70_fc = $&q_snk_70_fc"
echo "cf_70_pf = $&cf_70_pf"
.endc

.end
