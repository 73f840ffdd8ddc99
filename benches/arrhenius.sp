Hebarr arrhenius bench: integrator ramps at -20, 25 and 70 C
* ==============================================================================
* arrhenius.sp    Divider and integrator ramps across temperature
* ==============================================================================

.include ../cells/hebarr_analog.sp

* The bias pin stopped the run with a time step too small at clock and clear
* edges under the default reltol.
.option reltol=1e-4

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

xdut vdd 0 ibias clk packet clear below hebarr_analog
Cbelow below 0 5f

* The outputs start at half supply, where the CMFB holds them, because the
* operating point at 1.32 V and -20 C otherwise needed source stepping. Setting
* the summing nodes as well made it fail at 1.2 V and -20 C.
.nodeset v(xdut.outp)={vdd/2} v(xdut.outn)={vdd/2}

* ------------------------------------------------------------------------------
* I_DIV and C_F references
* ------------------------------------------------------------------------------

* A second core drives a source held at the summing-node level, so its
* current is the I_DIV that the integrator receives. Its replica pin is held
* near the level of the integrator's irep diode.
Ibias2  bsup  ibias2 20n
Rbias2  ibias2 0 20G
Cbias2  ibias2 0 1p
Vhold   hold  0 {vdd/2}
Vrep2   rep2  0 {vdd-0.28}
Vint2   int2  0 {vdd-0.3}
xcore2  vdd 0 ibias2 hold rep2 int2 x12 x12 hebarr_core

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
set temp = -20
tran 20u 121m 0 50u
let vd = v(xdut.outp) - v(xdut.outn)
let clear = v(clear)
let idiv = i(vhold)
let vcf = v(cfa)
let icf = i(vcfb)
wrdata ramp_m20.txt vd clear idiv vcf icf
destroy all

set temp = 25
tran 5u 31m 0 10u
let vd = v(xdut.outp) - v(xdut.outn)
let clear = v(clear)
let idiv = i(vhold)
let vcf = v(cfa)
let icf = i(vcfb)
wrdata ramp_25.txt vd clear idiv vcf icf
destroy all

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
