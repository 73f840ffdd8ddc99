Hebarr arrhenius bench: integrator ramps at -20, 25 and 70 C
* ==============================================================================
* arrhenius.sp    Divider and integrator ramps across temperature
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
+        v(vsb2)={vdd - (1.190 - 1.907m*(junction_temp + 273.15))}
+        v(vsh2)={vdd - (1.190 - 1.907m*(junction_temp + 273.15))*(ea_sel == 1 ? 1/7 : ea_sel == 2 ? 3/7 : 2/7)}

* Default reltol. With reltol=1e-4 the operating point at -20 C or 25 C found
* no solution at 1.32 V, even from a full set of nodesets at the solution.

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

Vdd    vdd   0 {vdd}
* bias source with its output resistance and the pin's line capacitance
Vbias  bsup  0 1.2
Ibias  bsup  ibias 20n
Rbias  ibias 0 20G
Cbias  ibias 0 1p
* ------------------------------------------------------------------------------
* Clock idle, no packets, clear released at 1 ms
* ------------------------------------------------------------------------------

Vclk    clk_src    0 0
Rclk    clk_src    clk 1k
Vpacket packet_src 0 0
Rpacket packet_src packet 1k
Vclear  clear_src  0 pwl(0 {vdd} 1m {vdd} 1.000001m 0)
Rclear  clear_src  clear 1k

xdut vdd 0 ibias sel0_n sel1_n sel2_n clk packet clear below hebarr_analog
Cbelow below 0 5f

* The outputs start at half supply, where the CMFB holds them, because the
* operating point at 1.32 V and -20 C once needed source stepping without it.
.nodeset v(xdut.outp)={vdd/2} v(xdut.outn)={vdd/2}

* ------------------------------------------------------------------------------
* I_DIV and C_F references
* ------------------------------------------------------------------------------

* A second core drives a source held at the summing-node level, so its
* current is the I_DIV that the integrator receives. Its ibint and replica
* pins load the same PMOS diodes as in the integrator. Sources fixed at
* vdd - 0.3 V and vdd - 0.28 V there left the -20 C operating point without a
* solution at 1.32 V.
Ibias2  bsup  ibias2 20n
Rbias2  ibias2 0 20G
Cbias2  ibias2 0 1p
Vhold   hold  0 {vdd/2}
xcore2  vdd 0 ibias2 sel0_n sel1_n sel2_n hold rep2 int2 x12 x12 vsb2 vsb2 vsh2 vsh2 hebarr_core

* ibint diode, two 10 nA units
Xint2a  int2    int2 vdd     vdd sg13_lv_pmos w=0.5u  l=4u  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
Xint2b  int2    int2 vdd     vdd sg13_lv_pmos w=0.5u  l=4u  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u

* irep diode, self-cascoded
Xrep2a  repmid2 rep2 vdd     vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xrep2b  rep2    rep2 repmid2 vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* A cap_cmim equal to C_F is ramped by 0.3 V after power-up, and its charge
* gives the capacitance of the corner and temperature.
Vcf     cfa   0 pwl(0 0 0.2m 0 0.8m 0.3)
Xcf     cfa   cfb cap_cmim w=44.7u l=44.7u
Vcfb    cfb   0 0

.control
set wr_singlescale
set wr_vecnames
save xdut.outp xdut.outn clear vhold#branch vcfb#branch cfa

* slow ramps need long runs, fast ones fine steps
alterparam junction_temp = -20
reset
save xdut.outp xdut.outn clear vhold#branch vcfb#branch cfa
set temp = -20
tran 20u 121m 0 50u
let vd = v(xdut.outp) - v(xdut.outn)
let clear = v(clear)
let idiv = i(vhold)
let vcf = v(cfa)
let icf = i(vcfb)
wrdata ramp_m20.txt vd clear idiv vcf icf
destroy all

alterparam junction_temp = 25
reset
save xdut.outp xdut.outn clear vhold#branch vcfb#branch cfa
set temp = 25
tran 5u 31m 0 10u
let vd = v(xdut.outp) - v(xdut.outn)
let clear = v(clear)
let idiv = i(vhold)
let vcf = v(cfa)
let icf = i(vcfb)
wrdata ramp_25.txt vd clear idiv vcf icf
destroy all

alterparam junction_temp = 70
reset
save xdut.outp xdut.outn clear vhold#branch vcfb#branch cfa
set temp = 70
tran 1u 7m 0 2u
let vd = v(xdut.outp) - v(xdut.outn)
let clear = v(clear)
let idiv = i(vhold)
let vcf = v(cfa)
let icf = i(vcfb)
wrdata ramp_70.txt vd clear idiv vcf icf
.endc
.end
