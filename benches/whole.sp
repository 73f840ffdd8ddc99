Hebarr whole bench: the IP with its sequencer, counting charge packets
* ==============================================================================
* whole.sp    Whole circuit with the sequencer in d_cosim
* ==============================================================================

.include ../cells/hebarr_analog.sp
.param ea_sel=0
.include benches/include/select.inc
.include benches/include/sequencer_cosim.inc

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
* Clock and reset
* ------------------------------------------------------------------------------

.include benches/include/clock.inc

* comparator input for the step bound at each decision
Bedge_input edge_input 0 v = v(xdut.outp) - v(xdut.outn)

Vrst    rst_src   0 pwl(0 0 100u 0 100.002u {vdd})
Rrst    rst_src   rst_n 1k

* ------------------------------------------------------------------------------
* IP
* ------------------------------------------------------------------------------

xdut vdd 0 ibias sel0_n sel1_n sel2_n clk packet clear below hebarr_analog

* logic pins with their wire loads, and the drive of the gates behind the bridges
Rpacket   packet_drive packet 1k
Rclear    clear_drive  clear  1k
Cw_packet packet       0      5f
Cw_clear  clear        0      5f
Cw_below  below        0      5f

* The run stops a few microseconds into the packet that sets the stop bit of the
* count, through a slow bridge, so that packet is counted whole at its edge.
.model stop_drive dac_bridge out_low=0 out_high=1 t_rise=5u t_fall=5u
Astop [count1 count2] [stop1 stop2] stop_drive
Rstop1 stop1 0 1G
Rstop2 stop2 0 1G

* ------------------------------------------------------------------------------
* Feedback capacitor reference
* ------------------------------------------------------------------------------

* A copy of C_F is charged at 1250 V/s while clear is high, so that the
* packet step can be set against the corner's own capacitance.
Vcf  cf_src 0  pwl(0 0 10u 0 90u 0.1 100u 0.1)
Xcf  cf_src 0  cap_cmim w=44.7u l=44.7u

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------

* With the clock low both SR inputs are low and the decision latch is bistable.
* Without an .ic, dynamic gmin stepping picks its state and left it balanced at
* typical and 70 C, so the latch starts holding a decision (below high), which
* clear makes harmless. The .ic sits on state because on state_b it made gmin
* stepping fail at fast_hot and -20 C.
.ic v(xdut.xcomparator.state)={vdd}

* At fast_hot and -20 C the stepping also left the numerator log loop with x1
* 0.2 V below its working point. The nodeset starts x1 at the generator's drop
* below vdd, which is 143 mV at -20 C and grows by about 0.67 mV/K.
.param bench_temp = 25
* The junction reference starts at its own levels, vsb one V_EB and vsh the
* tap's share of it below vdd, at the run's temperature. A start from the
* solution of another temperature or from nothing failed gmin and source
* stepping at the pnp on the drawn core.
.param junction_temp = {bench_temp}
.nodeset v(xdut.vsb)={vdd - (1.190 - 1.907m*(junction_temp + 273.15))}
+        v(xdut.vsh)={vdd - (1.190 - 1.907m*(junction_temp + 273.15))*(ea_sel == 1 ? 1/7 : ea_sel == 2 ? 3/7 : 2/7)}
.nodeset v(xdut.x1)={vdd - 0.143 - 0.67m * (bench_temp + 20)}

.control
set wr_singlescale
set wr_vecnames
save xdut.outp xdut.outn xdut.sump xdut.sumn xdut.xintegrator.vcm packet clear vdd stop1 stop2
+ vcf#branch @n.xdut.xintegrator.xqk5.nsg13_lv_nmos[ids]
stop when v(stop1) > 0.5
tran 10u 400m 0
let vd = v(xdut.outp) - v(xdut.outn)
let outp = v(xdut.outp)
let outn = v(xdut.outn)
let sumcm = (v(xdut.sump) + v(xdut.sumn)) / 2
let vcmi = v(xdut.xintegrator.vcm)
let packet = v(packet)
let clear = v(clear)
let vdd = v(vdd)
let cf_current = -vcf#branch
let sink = @n.xdut.xintegrator.xqk5.nsg13_lv_nmos[ids]
wrdata whole.txt vd packet clear outp outn sumcm vcmi vdd cf_current sink
.endc
.end
