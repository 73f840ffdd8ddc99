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

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------

* v_d steps at each falling clock edge, through a source impedance and the
* 3 pF of a feedback capacitor, as the integrator outputs present them:
* +20 mV, -20 mV, +2 mV, -2 mV, +0.45 V, -0.30 V, then +2 mV again.
.param half = 30.517578125u/2
.param first = 7.62939453125u + 30.517578125u/2
Vcm     cm       0        {vdd/2}
Bdiff   diff     0        v = pwl(time,
+ 0, 20m,
+ {first+0*2*half}, 20m,   {first+0*2*half+1u}, -20m,
+ {first+1*2*half}, -20m,  {first+1*2*half+1u}, 2m,
+ {first+2*2*half}, 2m,    {first+2*2*half+1u}, -2m,
+ {first+3*2*half}, -2m,   {first+3*2*half+1u}, 0.45,
+ {first+4*2*half}, 0.45,  {first+4*2*half+1u}, -0.3,
+ {first+5*2*half}, -0.3,  {first+5*2*half+1u}, 2m)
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
save v(below) v(inp) v(inn) v(srcp) v(srcn) v(vdd)
tran 50n 220u 0 200n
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
* kickback from each rising edge to 3 us after it
let kick = abs(v(inp) - v(inn) - (v(srcp) - v(srcn)))
let cm_kick = abs((v(inp) + v(inn))/2 - (v(srcp) + v(srcn))/2)
let kickback_mv = 0
let cm_kickback_mv = 0
let index = 0
while index < 7
  let from = first_edge + index*period
  let to = from + 3e-6
  meas tran kick_max max kick from=$&from to=$&to
  meas tran cm_kick_max max cm_kick from=$&from to=$&to
  let kickback_mv = max(kickback_mv, 1000*kick_max)
  let cm_kickback_mv = max(cm_kickback_mv, 1000*cm_kick_max)
  let index = index + 1
end
echo "errors = $&errors"
echo "kickback_mv = $&kickback_mv"
echo "cm_kickback_mv = $&cm_kickback_mv"
.endc
.end
