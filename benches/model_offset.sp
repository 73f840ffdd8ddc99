Hebarr model bench: comparator offset from a slow differential ramp
* ==============================================================================
* model_offset.sp    Comparator switching level at 32.768 kHz
* ==============================================================================

.include ../cells/hebarr_analog.sp
.include benches/include/clock.inc

* comparator input for the step bound at each decision
Bedge_input edge_input 0 v = v(inp) - v(inn)

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------

Vdd     vdd      0        {vdd}

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------

* v_d runs from -4 mV to +4 mV over 32 periods and back, 0.25 mV a period,
* through the source impedance and 3 pF that the integrator outputs present.
* A B-source pwl extrapolates its last segment, so the waveform ends flat.
.param period = 30.517578125u
.param first  = 7.62939453125u
.param span   = 4m
Vcm     cm       0        {vdd/2}
Bdiff   diff     0        v = pwl(time,
+ 0, {-span},
+ {first}, {-span},
+ {first+32*period}, {span},
+ {first+64*period}, {-span},
+ {first+70*period}, {-span})
Bsrcp   srcp     0        v = v(cm) + v(diff)/2
Bsrcn   srcn     0        v = v(cm) - v(diff)/2
Rinp    srcp     inp      100k
Rinn    srcn     inn      100k
Cinp    inp      0        3p
Cinn    inn      0        3p

Xdut    vdd 0 clk inp inn below hebarr_comparator
Cbelow  below    0        5f

* The NOR latch is bistable while the clock is low, so it starts holding a
* decision rather than at its metastable point.
.nodeset v(xdut.state_b)=0

.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Decisions
* ------------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(inp) v(inn) v(below)
tran 100n 1.98m 0 200n
let vd = v(inp) - v(inn)
let clk = v(clk)
let below = v(below)
wrdata offset.txt clk vd below
.endc
.end
