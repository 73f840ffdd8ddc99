Hebarr startup bench: supply ramp from 0 V with reset asserted
* ==============================================================================
* startup.sp    Power-up settling of the divider and the integrator
* ==============================================================================

.include ../cells/hebarr_analog.sp
.param ea_sel=0
.include benches/include/select.inc

* The bias pin stopped the run with a time step too small at clock and clear
* edges under the default reltol, and at ss, 1.32 V and -20 C under the default
* abstol of 1 pA, which is above the cold currents of the divider.
.option reltol=1e-4 abstol=1e-15

* ------------------------------------------------------------------------------
* Supply ramp and bias
* ------------------------------------------------------------------------------

* The supply rises in 20 us. The microcontroller's bias comes up with it.
* With a 10 us ramp the slow_cold run stopped at 28.6 us with a time step too
* small at ibias.
Vdd    vdd   0 pwl(0 0 20u {vdd})
Vbias  bsup  0 pwl(0 0 20u 1.2)
Bbias  bsup  ibias i = 20n * min(v(bsup) / 1.2, 1)
Rbias  ibias 0 20G
Cbias  ibias 0 1p

* ------------------------------------------------------------------------------
* Reset asserted, clock idle
* ------------------------------------------------------------------------------

Eclear  clear_src  0 vdd 0 1
Rclear  clear_src  clear 1k
Vclk    clk_src    0 0
Rclk    clk_src    clk 1k
Vpacket packet_src 0 0
Rpacket packet_src packet 1k

xdut vdd 0 ibias sel0_n sel1_n sel2_n clk packet clear below hebarr_analog
Cbelow below 0 5f

* ------------------------------------------------------------------------------
* Reference core on a steady supply
* ------------------------------------------------------------------------------

* A second core powered from the start holds the replica node's settled
* level, so a power-up that ends in a wrong state fails the settling figure
* instead of settling to itself. Its pins see the integrator's diodes, as in
* the arrhenius bench.
Vdd2    vdd2  0 {vdd}
Vbias2  bsup2 0 1.2
Ibias2  bsup2 ibias2 20n
Rbias2  ibias2 0 20G
Cbias2  ibias2 0 1p
Vhold   hold  0 {vdd/2}
xcore2  vdd2 0 ibias2 0 vdd2 vdd2 hold rep2 int2 x12 x12 vsb2 vsb2 vsh2 vsh2 hebarr_core

* ibint diode, two 10 nA units
Xint2a  int2    int2 vdd2    vdd2 sg13_lv_pmos w=0.5u  l=4u  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
Xint2b  int2    int2 vdd2    vdd2 sg13_lv_pmos w=0.5u  l=4u  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u

* irep diode, self-cascoded
Xrep2a  repmid2 rep2 vdd2    vdd2 sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xrep2b  rep2    rep2 repmid2 vdd2 sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

.control
set wr_singlescale
set wr_vecnames
save xdut.irep xdut.sump xdut.sumn xdut.vsh vdd rep2 vsh2
tran 2u 25m 0 20u
let vrep = v(xdut.irep)
let vrep_ref = v(rep2)
let sumcm = (v(xdut.sump) + v(xdut.sumn)) / 2
let vsh = v(xdut.vsh)
let vsh_ref = v(vsh2)
wrdata startup.txt vrep vrep_ref vsh vsh_ref sumcm
.endc
.end
