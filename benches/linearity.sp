* hebarr linearity: integrator ramp from 0 to 0.6 V differential
* ==============================================================================
* linearity.sp    Integrator ramp linearity over 50 mV steps
* ==============================================================================

.include ../cells/hebarr_integrator.sp

.param idiv     = 20p
.param trelease = 2m

* Clear is released at 2 ms and the ramp is taken from 10 us later. The
* control block repeats that time because it cannot read parameters.

* ------------------------------------------------------------------------------
* Supply, bias and stand-in core
* ------------------------------------------------------------------------------

* The stand-in currents ramp with the supply, as the core's mirrors do.

Vdd   vdd   0     pwl(0 0 10u {vdd})
Iib   ibint 0     pwl(0 0 10u 20n)
Iirep irep  0     pwl(0 0 10u {idiv})
Isrc  vdd   sump  pwl(0 0 10u {idiv})
Rsrc  vdd   sump  1T
Csrc  sump  0     20f
Csnk  sumn  0     20f

* comparator inputs
Ccp   outp  0     5f
Ccn   outn  0     5f

* sequencer stand-in, 1 ns edges through 1 kOhm
Vpk   pk    0     0
Rpk   pk    packet 1k
Vcl   cl    0     pwl(0 0 10u {vdd} {trelease} {vdd} {trelease+1n} 0)
Rcl   cl    clear 1k

Xint  vdd 0 ibint irep sump sumn outp outn packet clear hebarr_integrator

.option method=gear reltol=1e-4
.save v(outp) v(outn)
.tran 1u {trelease+60m} 0 20u

* ------------------------------------------------------------------------------
* Local slopes
* ------------------------------------------------------------------------------

.control
run
let vd = v(outp) - v(outn)
let t0 = 2.01e-3
meas tran v0 find vd at=2.01e-3
meas tran t1  when vd=-0.05 cross=1
meas tran t2  when vd=-0.10 cross=1
meas tran t3  when vd=-0.15 cross=1
meas tran t4  when vd=-0.20 cross=1
meas tran t5  when vd=-0.25 cross=1
meas tran t6  when vd=-0.30 cross=1
meas tran t7  when vd=-0.35 cross=1
meas tran t8  when vd=-0.40 cross=1
meas tran t9  when vd=-0.45 cross=1
meas tran t10 when vd=-0.50 cross=1
meas tran t11 when vd=-0.55 cross=1
meas tran t12 when vd=-0.60 cross=1
* Every crossing must exist, otherwise the sum below fails and nothing is printed.
let found  = t1+t2+t3+t4+t5+t6+t7+t8+t9+t10+t11+t12+v0
let times  = 0*found + vector(13)
let levels = -0.05*vector(13)
let times[0]  = t0
let times[1]  = t1
let times[2]  = t2
let times[3]  = t3
let times[4]  = t4
let times[5]  = t5
let times[6]  = t6
let times[7]  = t7
let times[8]  = t8
let times[9]  = t9
let times[10] = t10
let times[11] = t11
let times[12] = t12
let levels[0] = v0
let mean  = (levels[12] - levels[0])/(times[12] - times[0])
let local = (levels[1,12] - levels[0,11])/(times[1,12] - times[0,11])
let error_pct     = 100*vecmax(abs(local/mean - 1))
let slope_v_per_s = abs(mean)
print error_pct
print slope_v_per_s
.endc

.end
