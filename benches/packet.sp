Hebarr packet bench: charge of the packet sink on sump over one clock period
* ==============================================================================
* packet.sp    Packet sink current and charge on the integrator
* ==============================================================================

.include ../cells/hebarr_integrator.sp

.param idiv = 200p

* ------------------------------------------------------------------------------
* Integrator with its bias currents
* ------------------------------------------------------------------------------

Vdd     vdd     0       {vdd}
Iib     ibint   0       20n
Rib     ibint   0       1G
Iirep   irep    0       {idiv}
Isrc    vdd     sump    {idiv}
Ccp     outp    0       5f
Ccn     outn    0       5f
Xdut    vdd 0 ibint irep sump sumn outp outn packet clear hebarr_integrator

.nodeset v(sump)={vdd/2} v(sumn)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}
+        v(xdut.vcm)={vdd/2}

* ------------------------------------------------------------------------------
* Clear released at 50 us, one packet of 2^-15 s from 100 us
* ------------------------------------------------------------------------------

* Edges of 2^-29 s and times on binary fractions of a second, as the clock of
* the whole circuit.
Vclear  clear_src  0 pwl(0 {vdd} 50u {vdd} 50.001862645u 0)
Rclear  clear_src  clear 1k
Vpacket packet_src 0 pwl(0 0 100u 0 100.001862645u {vdd} 130.517578125u {vdd}
+                        130.519440770u 0)
Rpacket packet_src packet 1k

.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Sink charge
* ------------------------------------------------------------------------------

.control
save @n.xdut.xqk5.nsg13_lv_nmos[ids] v(outp) v(outn)
tran 0.1u 250u 0 0.2u
let isink = @n.xdut.xqk5.nsg13_lv_nmos[ids]
let vd = v(outp) - v(outn)
meas tran charge_fc integ isink from=95u to=140u
meas tran vd_before find vd at=95u
meas tran vd_after  find vd at=240u
let packet_fc   = charge_fc*1e15
let sink_na     = charge_fc/30.517578125u*1e9
let step_v      = vd_after - vd_before
print packet_fc sink_na step_v
.endc

.end
