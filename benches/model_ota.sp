Hebarr model bench: integrator OTA differential DC gain
* ==============================================================================
* model_ota.sp    Open-loop gain of the integrator OTA at v_d = 0
* ==============================================================================

.include ../cells/hebarr_analog.sp

.param idiv = 200p

* ------------------------------------------------------------------------------
* Integrator opened at the OTA inputs
* ------------------------------------------------------------------------------

* The integrator is built from its own blocks, as in the ota bench. An
* inductor closes each input break at DC and a capacitor injects the test
* signal, so the break adds no load.
.subckt model_ota_fixture vdd vss injp injn
Iib     ibint  vss     20n
Rib     ibint  vss     1G
Iirep   irep   vss     {idiv}
Isrc    vdd    sump    {idiv}
Xbias   vdd vss ibint nbias ncas pcas vcml vcm vcmh hebarr_integrator_bias
Xota    vdd vss gatep gaten outp outn outp outn vcml vcm vcmh ibint pcas ncas hebarr_integrator_ota
Xcmloop vdd vss ibint irep vcm vcml sump sumn sumn hebarr_integrator_cmloop
Xfp     sump   outp    cap_cmim w=44.7u l=44.7u
Xfn     sumn   outn    cap_cmim w=44.7u l=44.7u
Ccp     outp   vss     5f
Ccn     outn   vss     5f

* DC feedback
Lfp     outp   sump    1e15
Lfn     outn   sumn    1e15

* input breaks
Lgp     sump   gatep   1e15
Cgp     gatep  injp    1
Lgn     sumn   gaten   1e15
Cgn     gaten  injn    1
.ends model_ota_fixture

Vdd     vdd    0       {vdd}
Vinjp   injp   0       0 ac 1
Vinjn   injn   0       0 ac -1
Xfix    vdd 0 injp injn model_ota_fixture

.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Gain
* ------------------------------------------------------------------------------

.control
ac dec 10 0.1 10
let gain = mag((v(xfix.outp) - v(xfix.outn))/(v(xfix.gatep) - v(xfix.gaten)))
meas ac gain_low find gain at=0.1
echo "ota_gain = $&gain_low"
.endc

.end
