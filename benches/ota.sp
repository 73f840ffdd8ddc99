* hebarr ota: integrator OTA gain and loop margins at v_d of 0 and 0.6 V
* ==============================================================================
* ota.sp    Integrator OTA gain, differential and common-mode margins
* ==============================================================================

.include ../cells/hebarr_integrator.sp

.param idiv = 200p

* ------------------------------------------------------------------------------
* Integrator at v_d = 0
* ------------------------------------------------------------------------------

Vdd0   vdd0   0      {vdd}
Iib0   ibint0 0      20n
Rib0   ibint0 0      1G
Iirep0 irep0  0      {idiv}
Isrc0  vdd0   sump0  {idiv}
Rsrc0  vdd0   sump0  1T
Csrc0  sump0  0      20f
Csnk0  sumn0  0      20f
Ccp0   outp0  0      5f
Ccn0   outn0  0      5f
Rpk0   packet0 0     1k
Rcl0   clear0  0     1k
Xint0  vdd0 0 ibint0 irep0 sump0 sumn0 outp0 outn0 packet0 clear0 hebarr_integrator

* The inductors close the loop at DC only and set the output split.
Lfp0   outp0  fbp0   1e15
Vfp0   fbp0   sump0  0
Lfn0   outn0  fbn0   1e15
Vfn0   fbn0   sumn0  0

* injection across the series test resistors
Idp0   sump0  xint0.gatep  0 ac 0
Idn0   sumn0  xint0.gaten  0 ac 0
Icp0   outp0  xint0.sensep 0 ac 0
Icn0   outn0  xint0.sensen 0 ac 0

* ------------------------------------------------------------------------------
* Integrator at v_d = 0.6 V
* ------------------------------------------------------------------------------

Vdd6   vdd6   0      {vdd}
Iib6   ibint6 0      20n
Rib6   ibint6 0      1G
Iirep6 irep6  0      {idiv}
Isrc6  vdd6   sump6  {idiv}
Rsrc6  vdd6   sump6  1T
Csrc6  sump6  0      20f
Csnk6  sumn6  0      20f
Ccp6   outp6  0      5f
Ccn6   outn6  0      5f
Rpk6   packet6 0     1k
Rcl6   clear6  0     1k
Xint6  vdd6 0 ibint6 irep6 sump6 sumn6 outp6 outn6 packet6 clear6 hebarr_integrator

Lfp6   outp6  fbp6   1e15
Vfp6   fbp6   sump6  0.3
Lfn6   outn6  fbn6   1e15
Vfn6   fbn6   sumn6  -0.3

Idp6   sump6  xint6.gatep  0 ac 0
Idn6   sumn6  xint6.gaten  0 ac 0
Icp6   outp6  xint6.sensep 0 ac 0
Icn6   outn6  xint6.sensen 0 ac 0

.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Loop gains
* ------------------------------------------------------------------------------

.control
op

* differential loop, T = -v(return)/v(gate)
alter @idp0[acmag] = 1
alter @idn0[acmag] = -1
alter @idp6[acmag] = 1
alter @idn6[acmag] = -1
ac dec 20 0.1 100meg
let gate0 = v(xint0.gatep) - v(xint0.gaten)
let gate6 = v(xint6.gatep) - v(xint6.gaten)
let a0  = db((v(outp0) - v(outn0))/gate0)
let a6  = db((v(outp6) - v(outn6))/gate6)
let t0  = -(v(sump0) - v(sumn0))/gate0
let t6  = -(v(sump6) - v(sumn6))/gate6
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

* common-mode loop through the sense inputs
alter @idp0[acmag] = 0
alter @idn0[acmag] = 0
alter @idp6[acmag] = 0
alter @idn6[acmag] = 0
alter @icp0[acmag] = 1
alter @icn0[acmag] = 1
alter @icp6[acmag] = 1
alter @icn6[acmag] = 1
ac dec 20 0.1 100meg
let sense0 = v(xint0.sensep) + v(xint0.sensen)
let sense6 = v(xint6.sensep) + v(xint6.sensen)
let c0  = -(v(outp0) + v(outn0))/sense0
let c6  = -(v(outp6) + v(outn6))/sense6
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
