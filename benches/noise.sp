Hebarr noise bench: current noise of I_DIV and of the packet sink
* ==============================================================================
* noise.sp    Small-signal noise of the counted currents
* ==============================================================================

.include ../cells/hebarr_core.sp
.param ea_sel=0
.include benches/include/select.inc

* The junction reference starts at its own levels, vsb one V_EB and vsh the
* tap's share of it below vdd, at the run's temperature. A start from the
* solution of another temperature or from nothing failed gmin and source
* stepping at the pnp on the drawn core.
.param junction_temp = 25
.nodeset v(vsb)={vdd - (1.190 - 1.907m*(junction_temp + 273.15))}
+        v(vsh)={vdd - (1.190 - 1.907m*(junction_temp + 273.15))*(ea_sel == 1 ? 1/7 : ea_sel == 2 ? 3/7 : 2/7)}
.include ../cells/hebarr_integrator.sp

* ngspice has no periodic noise analysis, so the clocked loop is not analysed.
* The count follows the charge of I_DIV on sump over the charge of the packet
* sink, and this bench takes the small-signal noise of those two currents at
* the operating point, each into a source at the summing-node level.

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

Vsupply  vdd      0      {vdd}
Vbias    bsup     0      dc 1.2 ac 1
Ibias    bsup     ibias  20n
Rbias    ibias    0      20g
Cbias    ibias    0      1p

* ------------------------------------------------------------------------------
* Core and integrator, each counted current into the summing-node level
* ------------------------------------------------------------------------------

* The core biases the integrator as in hebarr_analog, but its I_DIV goes into
* a source of its own. Clear is released and both summing nodes are held, so
* no DC current but the packet sink's reaches the sump source. The OTA outputs
* then rest against a rail, which the cascoded sink does not see.
Vsum     nsum     0      {vdd/2}
Vsump    nsump    0      {vdd/2}
Vsumn    nsumn    0      {vdd/2}
Vpacket  packet   0      {vdd}
Vclear   clear    0      0
Ccp      outp     0      5f
Ccn      outn     0      5f
Xcore    vdd 0 ibias sel0_n sel1_n sel2_n nsum rep ibint x1 x1 vsb vsb vsh vsh hebarr_core
Xint     vdd 0 ibint rep nsump nsumn outp outn packet clear hebarr_integrator

* ------------------------------------------------------------------------------
* Currents as voltages for .noise
* ------------------------------------------------------------------------------

Hidiv    idiv_v   0      Vsum   1
Hsink    sink_v   0      Vsump  1

.nodeset v(x1)={vdd - 0.15}

* KLU gives wrong .noise results in ngspice.
.option sparse

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------

* Five points a decade from 1 uHz, about 12 days, to 16.4 kHz, half the
* clock, so index 30 is 1 Hz and index 45 is 1 kHz.
.control
op
let idiv_a = i(vsum)
let sink_a = -i(vsump)

noise v(idiv_v) Vbias dec 5 1u 16.384k 1
noise v(sink_v) Vbias dec 5 1u 16.384k 1

let idiv_na = op1.idiv_a*1e9
let sink_na = op1.sink_a*1e9
let idiv_1hz_fa = noise1.onoise_spectrum[30]*1e15
let idiv_1khz_fa = noise1.onoise_spectrum[45]*1e15
let sink_1hz_fa = noise3.onoise_spectrum[30]*1e15
let idiv_relative_ppm = noise2.onoise_total / abs(op1.idiv_a) * 1e6
let sink_relative_ppm = noise4.onoise_total / abs(op1.sink_a) * 1e6
* Mean over one hour: the spectrum weighted by sinc^2 of pi f T, on the
* log grid of the sweep
let hour = 3600
let x1 = pi*noise1.frequency*hour
let x3 = pi*noise3.frequency*hour
let df1 = noise1.frequency*ln(10)/5
let df3 = noise3.frequency*ln(10)/5
let var1 = (noise1.onoise_spectrum)^2 * (sin(x1)/x1)^2 * df1
let var3 = (noise3.onoise_spectrum)^2 * (sin(x3)/x3)^2 * df3
let idiv_hour_ppm = sqrt(mean(var1)*length(var1)) / abs(op1.idiv_a) * 1e6
let sink_hour_ppm = sqrt(mean(var3)*length(var3)) / abs(op1.sink_a) * 1e6
let idiv_shot_ratio = (noise1.onoise_spectrum[45])^2 / (2*1.602e-19*abs(op1.idiv_a))
let band_low_hz = noise1.frequency[30]
let band_high_hz = noise1.frequency[45]
echo "idiv_na = $&idiv_na"
echo "sink_na = $&sink_na"
echo "idiv_1hz_fa = $&idiv_1hz_fa"
echo "idiv_1khz_fa = $&idiv_1khz_fa"
echo "sink_1hz_fa = $&sink_1hz_fa"
echo "idiv_relative_ppm = $&idiv_relative_ppm"
echo "sink_relative_ppm = $&sink_relative_ppm"
echo "idiv_hour_ppm = $&idiv_hour_ppm"
echo "sink_hour_ppm = $&sink_hour_ppm"
echo "idiv_shot_ratio = $&idiv_shot_ratio"
echo "index_check_hz = $&band_low_hz $&band_high_hz"
.endc

.end
