Hebarr loops bench: divider log loop and integrator input common-mode loop margins
* ==============================================================================
* loops.sp    Log loop and input common-mode loop gain and phase margin
* ==============================================================================
* The divider has one OTA-closed log loop (the numerator log). The divisor log
* is a source follower and closes no loop. The core brings both sides of the
* loop out, the log source x1 and the OTA's inverting input x1_sense, a gate,
* so the break adds no load and the drawn core's wells stay on x1. The two
* buffers of the junction reference are opened the same way, at vsb_sense
* and vsh_sense. Each inductor closes its loop for the operating point and
* each capacitor injects the test signal.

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
* Core with the log loop opened
* ------------------------------------------------------------------------------

Xcore    vdd 0 ibias sel0_n sel1_n sel2_n src rep ibint x1 inn vsb vsbs vsh vshs hebarr_core
Lbreak   x1       inn    1meg
Cinject  inn      ninj   1m
Vinject  ninj     0      dc 0 ac 0
Lbase    vsb      vsbs   1meg
Cbase    vsbs     nbase  1m
Vbase    nbase    0      dc 0 ac 0
Lsource  vsh      vshs   1meg
Csource  vshs     nsrc   1m
Vsource  nsrc     0      dc 0 ac 0

* ------------------------------------------------------------------------------
* Integrator with the input common-mode loop opened
* ------------------------------------------------------------------------------

* The loop is opened at the sense pins of its pair, which are gates. The
* inductors from each output to its summing node hold the integrator at DC
* without changing the loop above 0.1 Hz.
.subckt cm_open vdd vss ibint irep sump inject
Xbias   vdd vss ibint nbias ncas pcas vcml vcm vcmh hebarr_integrator_bias
Xota    vdd vss sump sumn outp outn outp outn vcml vcm vcmh ibint pcas ncas hebarr_integrator_ota
Xcmloop vdd vss ibint irep vcm vcml sensep sensen sumn hebarr_integrator_cmloop
Xfp     sump   outp    cap_cmim w=44.7u l=44.7u
Xfn     sumn   outn    cap_cmim w=44.7u l=44.7u
Ccp     outp   vss     5f
Ccn     outn   vss     5f
Csp     sump   vss     5f
Csn     sumn   vss     5f
Lfp     outp   sump    1e15
Lfn     outn   sumn    1e15
Lsp     sump   sensep  1e15
Cip     sensep inject  1
Lsn     sumn   sensen  1e15
Cin     sensen inject  1
.ends cm_open

* I_DIV of the corner from a second core
Xcore2   vdd 0 ibias2 sel0_n sel1_n sel2_n sump2 rep2 ibint2 x12 x12 vsb2 vsb2 vsh2 vsh2 hebarr_core
Ibias2   0        ibias2 20n
Rbias2   ibias2   0      1g
Xopen2   vdd 0 ibint2 rep2 sump2 ncm cm_open

* smallest I_DIV, below the core's at slow_cold and -20 C
Iint3    ibint3   0      20n
Irep3    rep3     0      10p
Isrc3    vdd      sump3  10p
Xopen3   vdd 0 ibint3 rep3 sump3 ncm cm_open

Vcm      ncm      0      dc 0 ac 0

* closed integrator held in clear
Iint4    ibint4   0      20n
Irep4    rep4     0      200p
Isrc4    vdd      sump4  200p
Vclear4  clear4   0      {vdd}
Rpack4   packet4  0      1k
Xint4    vdd 0 ibint4 rep4 sump4 sumn4 outp4 outn4 packet4 clear4 hebarr_integrator

* Default reltol. Under reltol=1e-4 the operating point at typical found no
* solution after a 1 fF load was added in the integrator bias.
.option method=gear

* ------------------------------------------------------------------------------
* Margins
* ------------------------------------------------------------------------------

* With 1 V injected at the break the return ratio is minus the returned
* voltage, so its phase at unity gain, taken in (-180, 180], is the phase
* margin. A failed measure leaves its vector undefined, and the line then
* prints no number.
.control
op
let idiv_pa = -1e12*i(vsum)
let clear_cm_mv = 1000*((v(outp4) + v(outn4))/2 - v(xint4.vcm))
print idiv_pa clear_cm_mv

alter @vinject[acmag] = 1
ac dec 40 1 100meg
meas ac loop1_ugf_hz when vdb(x1)=0 fall=1
meas ac loop1_phase_rad find vp(x1) when vdb(x1)=0 fall=1
let loop1_pm_deg = loop1_phase_rad*180/pi
echo "loop1_ugf_hz = $&loop1_ugf_hz"
echo "loop1_pm_deg = $&loop1_pm_deg"
set loop1_margin = $&loop1_pm_deg
alter @vinject[acmag] = 0

* junction buffers at the default setting
alter @vbase[acmag] = 1
ac dec 40 1 100meg
meas ac base_ugf_hz when vdb(vsb)=0 fall=1
meas ac base_phase_rad find vp(vsb) when vdb(vsb)=0 fall=1
let base_pm_deg = base_phase_rad*180/pi
echo "base_ugf_hz = $&base_ugf_hz"
echo "base_pm_deg = $&base_pm_deg"
set base_margin = $&base_pm_deg
alter @vbase[acmag] = 0
alter @vsource[acmag] = 1
ac dec 40 1 100meg
meas ac source_ugf_hz when vdb(vsh)=0 fall=1
meas ac source_phase_rad find vp(vsh) when vdb(vsh)=0 fall=1
let source_pm_deg = source_phase_rad*180/pi
echo "source_ugf_hz = $&source_ugf_hz"
echo "source_pm_deg = $&source_pm_deg"
set source_margin = $&source_pm_deg
alter @vsource[acmag] = 0


alter @vinject[acmag] = 0
alter @vcm[acmag] = 1
ac dec 40 0.01 10meg
let ret2 = -(v(sump2) + v(xopen2.sumn))/2
let ret3 = -(v(sump3) + v(xopen3.sumn))/2
let ret2_db = db(ret2)
let ret3_db = db(ret3)
let ret2_deg = 180/pi*cph(ret2)
let ret3_deg = 180/pi*cph(ret3)
meas ac cm_ugf_hz when ret2_db=0 fall=1
meas ac cm_small_ugf_hz when ret3_db=0 fall=1
meas ac cm_phase find ret2_deg at=$&cm_ugf_hz
meas ac cm_small_phase find ret3_deg at=$&cm_small_ugf_hz
let cm_pm_deg       = 180 + cm_phase - 360*ceil(cm_phase/360)
let cm_small_pm_deg = 180 + cm_small_phase - 360*ceil(cm_small_phase/360)
echo "cm_pm_deg = $&cm_pm_deg"
echo "cm_small_pm_deg = $&cm_small_pm_deg"

let margins    = vector(5)
let margins[0] = $loop1_margin
let margins[1] = cm_pm_deg
let margins[2] = cm_small_pm_deg
let margins[3] = $base_margin
let margins[4] = $source_margin
let phase_margin_deg = vecmin(margins)
echo "phase_margin_deg = $&phase_margin_deg"
.endc

.end
