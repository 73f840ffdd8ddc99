* ==============================================================================
* hebarr_comparator.sp    StrongARM latch with NOR SR latch
* ==============================================================================

.subckt hebarr_comparator vdd vss clk inp inn below

* ------------------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------------------

* tail and input pair
* The long tail limits the evaluation current so that the input pair integrates
* for a few nanoseconds before regeneration. With a strong tail ngspice stepped
* over the integration and returned the previous decision for 5 mV inputs.
* The input pair is kept small (0.15 um2, about 14 mV of offset sigma) because
* its gate charge kicks the integrator outputs and, through C_F, the summing
* nodes at every clock edge. Offset moves the window and never the count.
Xtail         tail      clk      vss       vss  sg13_lv_nmos  w=0.3u  l=4u     as=0.102p ad=0.102p ps=1.28u  pd=1.28u
Xinput_p      sense_p   inp      tail      vss  sg13_lv_nmos  w=0.3u  l=0.5u   as=0.102p ad=0.102p ps=1.28u  pd=1.28u
Xinput_n      sense_n   inn      tail      vss  sg13_lv_nmos  w=0.3u  l=0.5u   as=0.102p ad=0.102p ps=1.28u  pd=1.28u

* cross-coupled pair
* Half a micron of width keeps regeneration fast at slow_cold and node charge low.
Xlatch_np     latch_p   latch_n  sense_p   vss  sg13_lv_nmos  w=0.5u  l=0.26u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
Xlatch_nn     latch_n   latch_p  sense_n   vss  sg13_lv_nmos  w=0.5u  l=0.26u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
Xlatch_pp     latch_p   latch_n  vdd       vdd  sg13_lv_pmos  w=0.5u  l=0.26u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
Xlatch_pn     latch_n   latch_p  vdd       vdd  sg13_lv_pmos  w=0.5u  l=0.26u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* precharge switches
* Length 0.26 um, not minimum, because these devices leak for half of every period.
Xprecharge_lp latch_p   clk      vdd       vdd  sg13_lv_pmos  w=0.3u  l=0.26u  as=0.102p ad=0.102p ps=1.28u  pd=1.28u
Xprecharge_ln latch_n   clk      vdd       vdd  sg13_lv_pmos  w=0.3u  l=0.26u  as=0.102p ad=0.102p ps=1.28u  pd=1.28u
Xprecharge_sp sense_p   clk      vdd       vdd  sg13_lv_pmos  w=0.3u  l=0.26u  as=0.102p ad=0.102p ps=1.28u  pd=1.28u
Xprecharge_sn sense_n   clk      vdd       vdd  sg13_lv_pmos  w=0.3u  l=0.26u  as=0.102p ad=0.102p ps=1.28u  pd=1.28u

* ------------------------------------------------------------------------------
* SR latch and output
* ------------------------------------------------------------------------------

* latch buffers
* The latch outputs drive inverters, not the SR gates, so their load does not
* depend on the stored decision, which would otherwise add hysteresis.
* A weak PMOS keeps the threshold low, below the dip of the losing side.
Xbuffer_pp    set       latch_n  vdd       vdd  sg13_lv_pmos  w=0.15u l=0.26u  as=0.051p ad=0.051p ps=0.98u  pd=0.98u
Xbuffer_pn    set       latch_n  vss       vss  sg13_lv_nmos  w=0.3u  l=0.13u  as=0.102p ad=0.102p ps=1.28u  pd=1.28u
Xbuffer_np    reset     latch_p  vdd       vdd  sg13_lv_pmos  w=0.15u l=0.26u  as=0.051p ad=0.051p ps=0.98u  pd=0.98u
Xbuffer_nn    reset     latch_p  vss       vss  sg13_lv_nmos  w=0.3u  l=0.13u  as=0.102p ad=0.102p ps=1.28u  pd=1.28u

* NOR pair
Xstate_pa     state_mid set      vdd       vdd  sg13_lv_pmos  w=0.3u  l=0.26u  as=0.102p ad=0.102p ps=1.28u  pd=1.28u
Xstate_pb     state_b   state    state_mid vdd  sg13_lv_pmos  w=0.3u  l=0.26u  as=0.102p ad=0.102p ps=1.28u  pd=1.28u
Xstate_na     state_b   set      vss       vss  sg13_lv_nmos  w=0.3u  l=0.26u  as=0.102p ad=0.102p ps=1.28u  pd=1.28u
Xstate_nb     state_b   state    vss       vss  sg13_lv_nmos  w=0.3u  l=0.26u  as=0.102p ad=0.102p ps=1.28u  pd=1.28u

Xhold_pa      hold_mid  reset    vdd       vdd  sg13_lv_pmos  w=0.3u  l=0.26u  as=0.102p ad=0.102p ps=1.28u  pd=1.28u
Xhold_pb      state     state_b  hold_mid  vdd  sg13_lv_pmos  w=0.3u  l=0.26u  as=0.102p ad=0.102p ps=1.28u  pd=1.28u
Xhold_na      state     reset    vss       vss  sg13_lv_nmos  w=0.3u  l=0.26u  as=0.102p ad=0.102p ps=1.28u  pd=1.28u
Xhold_nb      state     state_b  vss       vss  sg13_lv_nmos  w=0.3u  l=0.26u  as=0.102p ad=0.102p ps=1.28u  pd=1.28u

* output inverter
Xout_p        below     state_b  vdd       vdd  sg13_lv_pmos  w=0.5u  l=0.13u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
Xout_n        below     state_b  vss       vss  sg13_lv_nmos  w=0.3u  l=0.13u  as=0.102p ad=0.102p ps=1.28u  pd=1.28u

* ------------------------------------------------------------------------------
* estimated wire load
* ------------------------------------------------------------------------------

Cw_tail       tail      vss  2f
Cw_sense_p    sense_p   vss  2f
Cw_sense_n    sense_n   vss  2f
Cw_latch_p    latch_p   vss  2f
Cw_latch_n    latch_n   vss  2f
Cw_state      state     vss  2f
Cw_state_b    state_b   vss  2f
Cw_set        set       vss  2f
Cw_reset      reset     vss  2f
Cw_state_mid  state_mid vss  1f
Cw_hold_mid   hold_mid  vss  1f

.ends hebarr_comparator
