* ==============================================================================
* sequencer_cosim.inc    Sequencer in Icarus through d_cosim
* ==============================================================================

* ------------------------------------------------------------------------------
* Simulator option
* ------------------------------------------------------------------------------

* Any XSPICE instance makes ngspice drop trtol to 1. With Gear integration the
* comparator's kickback at a clock edge then ends in "timestep too small", so
* trtol is held at its usual value.
.option xtrtol=7

* ------------------------------------------------------------------------------
* Bridge models
* ------------------------------------------------------------------------------

* One threshold at half supply, because a band between two thresholds gives the
* logic an unknown clock, and 0 to x to 1 counts as two rising edges.
.model sequencer_sense  adc_bridge in_low={vdd/2} in_high={vdd/2}
+                                  rise_delay=1n fall_delay=1n
.model sequencer_drive  dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+                                  t_rise=1n t_fall=1n
.model sequencer_invert dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2}
+                                  t_rise=1n t_fall=1n
.model sequencer_logic  d_cosim simulation="ivlng"
+                                  sim_args=["$ROOT/build/rtl/hebarr_sequencer.vvp"]

* ------------------------------------------------------------------------------
* Sequencer
* ------------------------------------------------------------------------------

Asequencer_sense [clk rst_n below]
+ [sequencer_clk sequencer_rst_n sequencer_below] sequencer_sense

Asequencer [sequencer_clk sequencer_rst_n sequencer_below]
+ [sequencer_packet sequencer_clear_n
+  count15 count14 count13 count12 count11 count10 count9 count8
+  count7  count6  count5  count4  count3  count2  count1 count0]
+ sequencer_logic

* clear comes out of the wrapper inverted, so that it is high at the operating
* point, before Icarus has run and while every d_cosim output still reads 0.
* The bench drives the IP's pins from packet_drive and clear_drive through the
* output resistance of a logic gate.
Asequencer_packet [sequencer_packet]  [packet_drive] sequencer_drive
Asequencer_clear  [sequencer_clear_n] [clear_drive]  sequencer_invert
