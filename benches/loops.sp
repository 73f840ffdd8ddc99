* ==============================================================================
* loops.sp    Divider log loop gain and phase margin
* ==============================================================================
* The divider has one OTA-closed log loop (the numerator log). The divisor log
* is a source follower and closes no loop. The core brings both sides of the
* loop out, the log source x1 and the OTA's inverting input x1_sense, a gate,
* so the break adds no load and the drawn core's wells stay on x1. The
* inductor closes the loop for the operating point and the capacitor injects
* the test signal.
* The worst margin, phase_margin_deg, also takes the integrator's input
* common-mode loop, which this bench does not open yet, so it is not printed.

.include ../cells/hebarr_core.sp

* ------------------------------------------------------------------------------
* Supply, bias and loads
* ------------------------------------------------------------------------------
Vsupply  vdd      0      {vdd}
Ibias    0        ibias  20n
Rbias    ibias    0      1g
Vsum     nsum     0      0.55
Rsum     src      nsum   1k
Vrep     nrep     0      0.55
Rrep     rep      nrep   1k
Vint     nint     0      0.5
Rint     ibint    nint   1k

* ------------------------------------------------------------------------------
* Core with the loop opened
* ------------------------------------------------------------------------------
Xcore    vdd 0 ibias src rep ibint x1 inn hebarr_core
Lbreak   x1       inn    1meg
Cinject  inn      ninj   1m
Vinject  ninj     0      dc 0 ac 1

.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Margin
* ------------------------------------------------------------------------------
* With 1 V injected at inn the return ratio is -v(x1), so the phase of v(x1)
* at unity gain, taken in (-180, 180], is the phase margin. A failed measure
* leaves its vector undefined, and the line then prints no number.
.control
ac dec 40 1 100meg
meas ac loop1_ugf_hz when vdb(x1)=0 fall=1
meas ac loop1_phase_rad find vp(x1) when vdb(x1)=0 fall=1
let loop1_pm_deg = loop1_phase_rad*180/pi
echo "loop1_ugf_hz = $&loop1_ugf_hz"
echo "loop1_pm_deg = $&loop1_pm_deg"
.endc

.end
