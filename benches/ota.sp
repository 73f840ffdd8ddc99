Hebarr ota bench: integrator OTA gain and loop margins at v_d of 0 and 0.6 V
* ==============================================================================
* ota.sp    Integrator OTA gain, differential and common-mode margins
* ==============================================================================

.include ../cells/hebarr_integrator.sp

.param idiv = 200p

* ------------------------------------------------------------------------------
* Integrator opened at the OTA pins
* ------------------------------------------------------------------------------

* The integrator is built from its own blocks, so that the differential loop
* can be opened at the OTA inputs and the common-mode loop at the CMFB sense
* pins. Both are gates or wells, so the break adds no load. An inductor closes
* each break at DC and a capacitor injects the test signal. Vsplit moves each
* summing node off its output at DC, which sets the output split.
.subckt ota_fixture vdd vss injp injn senseinj split=0
Iib     ibint  vss     20n
Rib     ibint  vss     1G
Iirep   irep   vss     {idiv}
Isrc    vdd    sump    {idiv}
Xbias   vdd vss ibint nbias ncas pcas vcml vcm vcmh hebarr_integrator_bias
Xota    vdd vss gatep gaten outp outn sensep sensen vcml vcm vcmh ibint pcas ncas hebarr_integrator_ota
Xcmloop vdd vss ibint irep vcm vcml sump sumn sumn hebarr_integrator_cmloop
Xfp     sump   outp    cap_cmim w=44.7u l=44.7u
Xfn     sumn   outn    cap_cmim w=44.7u l=44.7u
Ccp     outp   vss     5f
Ccn     outn   vss     5f

* DC feedback and split
Lfp     outp   fbp     1e15
Vfp     fbp    sump    {split}
Lfn     outn   fbn     1e15
Vfn     fbn    sumn    {-split}

* breaks
Lgp     sump   gatep   1e15
Cgp     gatep  injp    1
Lgn     sumn   gaten   1e15
Cgn     gaten  injn    1
Lsp     outp   sensep  1e15
Csp     sensep senseinj 1
Lsn     outn   sensen  1e15
Csn     sensen senseinj 1
.ends ota_fixture

* ------------------------------------------------------------------------------
* Two bias points
* ------------------------------------------------------------------------------

Vdd    vdd    0      {vdd}
Vinjp  injp   0      0 ac 0
Vinjn  injn   0      0 ac 0
Vinjc  injc   0      0 ac 0
X0     vdd 0 injp injn injc ota_fixture split=0
X6     vdd 0 injp injn injc ota_fixture split=0.3

* ------------------------------------------------------------------------------
* Closed integrator held in clear
* ------------------------------------------------------------------------------

* The common-mode level that both loops settle to while clear is high.
Iibc    ibintc  0       20n
Iirepc  irepc   0       {idiv}
Isrcc   vdd     sumpc   {idiv}
Vclear  clearc  0       {vdd}
Rpacket packetc 0       1k
Ccpc    outpc   0       5f
Ccnc    outnc   0       5f
Xclosed vdd 0 ibintc irepc sumpc sumnc outpc outnc packetc clearc hebarr_integrator

.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Loop gains
* ------------------------------------------------------------------------------

.control
op
let clear_cm_mv = 1000*((v(outpc) + v(outnc))/2 - v(xclosed.vcm))
let open_cm_v0_mv = 1000*((v(x0.outp) + v(x0.outn))/2 - v(x0.vcm))
let open_cm_v600_mv = 1000*((v(x6.outp) + v(x6.outn))/2 - v(x6.vcm))
print clear_cm_mv open_cm_v0_mv open_cm_v600_mv

* differential loop, T = -v(return)/v(gate)
alter @vinjp[acmag] = 1
alter @vinjn[acmag] = -1
ac dec 20 0.1 100meg
let gate0 = v(x0.gatep) - v(x0.gaten)
let gate6 = v(x6.gatep) - v(x6.gaten)
let a0  = db((v(x0.outp) - v(x0.outn))/gate0)
let a6  = db((v(x6.outp) - v(x6.outn))/gate6)
let t0  = -(v(x0.sump) - v(x0.sumn))/gate0
let t6  = -(v(x6.sump) - v(x6.sumn))/gate6
let tdb0 = db(t0)
let tdb6 = db(t6)
let tph0 = 180/pi*cph(t0)
let tph6 = 180/pi*cph(t6)
meas ac gain_v0_db   find a0 at=0.1
meas ac gain_v600_db find a6 at=0.1
meas ac fd0 when tdb0=0 fall=1
meas ac fd6 when tdb6=0 fall=1
meas ac pd0 find tph0 at=$&fd0
meas ac pd6 find tph6 at=$&fd6
* phase at crossover wrapped into (-360, 0] before the margin is taken
let phase_margin_v0_deg   = 180 + pd0 - 360*ceil(pd0/360)
let phase_margin_v600_deg = 180 + pd6 - 360*ceil(pd6/360)
let gains    = vector(2)
let gains[0] = gain_v0_db
let gains[1] = gain_v600_db
let gain_db  = vecmin(gains)
let margins    = vector(2)
let margins[0] = phase_margin_v0_deg
let margins[1] = phase_margin_v600_deg
let phase_margin_deg = vecmin(margins)
print gain_v0_db gain_v600_db gain_db
print phase_margin_v0_deg phase_margin_v600_deg phase_margin_deg

* common-mode loop through the sense pins
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @vinjc[acmag] = 1
ac dec 20 0.1 100meg
let sense0 = v(x0.sensep) + v(x0.sensen)
let sense6 = v(x6.sensep) + v(x6.sensen)
let c0  = -(v(x0.outp) + v(x0.outn))/sense0
let c6  = -(v(x6.outp) + v(x6.outn))/sense6
let cdb0 = db(c0)
let cdb6 = db(c6)
let cph0 = 180/pi*cph(c0)
let cph6 = 180/pi*cph(c6)
meas ac fc0 when cdb0=0 fall=1
meas ac fc6 when cdb6=0 fall=1
meas ac pc0 find cph0 at=$&fc0
meas ac pc6 find cph6 at=$&fc6
let cm_phase_margin_v0_deg   = 180 + pc0 - 360*ceil(pc0/360)
let cm_phase_margin_v600_deg = 180 + pc6 - 360*ceil(pc6/360)

* Low-frequency loop gain shows whether the common-mode loop still holds.
meas ac cm_loop_v0_db   find cdb0 at=0.1
meas ac cm_loop_v600_db find cdb6 at=0.1

print cm_loop_v0_db cm_loop_v600_db

* A loop without 20 dB of gain at low frequency has no margin to report, and
* the worst margin is printed only when both bias points have one.
let cm_held_v0   = cm_loop_v0_db ge 20
let cm_held_v600 = cm_loop_v600_db ge 20
if cm_held_v0
  print cm_phase_margin_v0_deg
end
if cm_held_v600
  print cm_phase_margin_v600_deg
end
if cm_held_v0 and cm_held_v600
  let cm_margins    = vector(2)
  let cm_margins[0] = cm_phase_margin_v0_deg
  let cm_margins[1] = cm_phase_margin_v600_deg
  let cm_phase_margin_deg = vecmin(cm_margins)
  print cm_phase_margin_deg
end
.endc

.end
