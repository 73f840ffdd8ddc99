Hebarr comparator bench: decisions and kickback at 32.768 kHz
* ==============================================================================
* comparator.sp    Comparator decisions over small and large inputs
* ==============================================================================

.include ../cells/hebarr_comparator.sp

* ------------------------------------------------------------------------------
* Supply and clock
* ------------------------------------------------------------------------------

Vdd     vdd      0        {vdd}

.include benches/include/clock.inc

* comparator input for the step bound at each decision
Bedge_input edge_input 0 v = v(inp) - v(inn)

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------

* v_d steps at each falling clock edge, through a source impedance and the
* 3 pF of a feedback capacitor, as the integrator outputs present them:
* +20 mV, -20 mV, +2 mV, -2 mV, +0.45 V, -0.30 V, +2 mV, then 0, +10 uV and
* -10 uV for the decision time. A PWL source holds its last value, where a
* B-source pwl would extend its last segment past the end of the list.
.param half = 30.517578125u/2
.param first = 7.62939453125u + 30.517578125u/2
Vcm     cm       0        {vdd/2}
Vdiff   diff     0        pwl(
+ 0 20m
+ {first+0*2*half} 20m    {first+0*2*half+1u} -20m
+ {first+1*2*half} -20m   {first+1*2*half+1u} 2m
+ {first+2*2*half} 2m     {first+2*2*half+1u} -2m
+ {first+3*2*half} -2m    {first+3*2*half+1u} 0.45
+ {first+4*2*half} 0.45   {first+4*2*half+1u} -0.3
+ {first+5*2*half} -0.3   {first+5*2*half+1u} 2m
+ {first+6*2*half} 2m     {first+6*2*half+1u} 0
+ {first+7*2*half} 0      {first+7*2*half+1u} 10u
+ {first+8*2*half} 10u    {first+8*2*half+1u} -10u)
Bsrcp   srcp     0        v = v(cm) + v(diff)/2
Bsrcn   srcn     0        v = v(cm) - v(diff)/2
Rinp    srcp     inp      100k
Rinn    srcn     inn      100k
Cinp    inp      0        3p
Cinn    inn      0        3p

Xdut    vdd 0 clk inp inn below hebarr_comparator
Cbelow  below    0        5f

.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Decisions
* ------------------------------------------------------------------------------

* Each decision is read a microsecond before the falling edge that follows
* its rising edge, where the sequencer registers it. The expected levels are
* below high for a negative v_d.
.control
save v(below) v(inp) v(inn) v(srcp) v(srcn) v(vdd) vdd#branch
+ v(xdut.latch_p) v(xdut.latch_n)
tran 50n 315u 0 200n
let period = 30.517578125e-6
let first_edge = 7.62939453125e-6
let expected = vector(7)
let expected[0] = 0
let expected[1] = 1
let expected[2] = 0
let expected[3] = 1
let expected[4] = 0
let expected[5] = 1
let expected[6] = 0
let errors = 0
let index = 0
while index < 7
  let when = first_edge + index*period + period/2 - 1e-6
  meas tran level find v(below) at=$&when
  let decided = level gt v(vdd)[0]/2
  if decided ne expected[index]
    let errors = errors + 1
  end
  let index = index + 1
end
echo "errors = $&errors"

* kickback from each rising edge to 3 us after it
let kick = abs(v(inp) - v(inn) - (v(srcp) - v(srcn)))
let cm_kick = abs((v(inp) + v(inn))/2 - (v(srcp) + v(srcn))/2)
let kickback_mv = 0
let cm_kickback_mv = 0
let index = 0
while index < 10
  let from = first_edge + index*period
  let to = from + 3e-6
  meas tran kick_max max kick from=$&from to=$&to
  meas tran cm_kick_max max cm_kick from=$&from to=$&to
  let kickback_mv = max(kickback_mv, 1000*kick_max)
  let cm_kickback_mv = max(cm_kickback_mv, 1000*cm_kick_max)
  let index = index + 1
end
echo "kickback_mv = $&kickback_mv"
echo "cm_kickback_mv = $&cm_kickback_mv"

* decision time at 0, +10 uV and -10 uV
* The decision counts as made once the latch nodes are vdd/2 apart, so one of
* them has passed vdd/2. The flag also rises at the falling edge, so a latch
* still balanced there reads the whole half period instead of voiding the run.
let apart = abs(v(xdut.latch_p) - v(xdut.latch_n)) gt v(vdd)[0]/2
let index = 7
while index < 10
  let from = first_edge + index*period
  let late = from + period/2
  let resolved = apart or (time ge late)
  meas tran decided_at when resolved=0.5 rise=1 from=$&from
  let decision_ns = 1e9*(decided_at - from)
  if index eq 7
    echo "decision_time_zero_ns = $&decision_ns"
  end
  if index eq 8
    echo "decision_time_plus_10uv_ns = $&decision_ns"
  end
  if index eq 9
    echo "decision_time_minus_10uv_ns = $&decision_ns"
  end
  let index = index + 1
end

* mean supply current over each clock period
let index = 0
while index < 10
  let from = first_edge + index*period
  let to = from + period
  meas tran supply_mean avg vdd#branch from=$&from to=$&to
  let supply_na = -1e9*supply_mean
  let number = index + 1
  echo "supply_current_{$&number}_na = $&supply_na"
  let index = index + 1
end
.endc
.end
