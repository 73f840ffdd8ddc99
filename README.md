# Hebarr

Hebarr is a shelf-life monitor IP for the always-on domain of a low-power microcontroller in cold-chain
tags. Subthreshold currents of sg13_lv PMOS devices in a translinear divider emulate an Arrhenius rate with
an activation energy of 0.307 eV. A fully differential integrator accumulates that current, a StrongARM
comparator clocked at 32.768 kHz decides, and a sequencer removes the charge in fixed packets of
20 nA for one clock period and counts them. Firmware reads the count, so it knows how much of a product's
life its thermal history has used. The process is IHP SG13G2, the supply 1.08 V to 1.32 V and the
temperature range -20 C to 70 C. The datasheet is doc/datasheet.rst.

The principle follows T. Hirose et al., "Watch-Dog Circuit for Quality Guarantee with Subthreshold MOSFET
Current", IEICE Transactions on Electronics, vol. E87-C, no. 11, 2004, sections 2.1 and 2.3, and
K. Ueno et al., "CMOS Quality Degradation Monitor Sensor for a Wide Range of Activation Energies" (title
translated from Japanese), System LSI Workshop 2005.

## 1 Block diagram

```
 ibias --> hebarr_taps --vg2 vcas------------> hebarr_divider --idiv_src irep--> hebarr_integrator --outp outn--> hebarr_comparator
              |  ibint                        ^                                   ^      ^                              | below
              |       hebarr_junction --vsh---+                                   |      |                              v
              +-------------------------------------------------------------------+      |
 clk --------------------------------------------------------------------------------> packet clear <-- hebarr_logic --> count, alarm
                                              sel_n[2:0] <---------------------------------------------------- ea_sel[1:0]
```

| Block | File | Function |
|---|---|---|
| hebarr_taps | cells/hebarr_taps.sp | Cascoded mirrors of ibias, fed diode stack for the tap vg2, cascode bias, ibint |
| hebarr_junction | cells/hebarr_junction.sp | pnpMPA with its base sunk, a buffer copying the base, a seven-element string across V_EB and a buffer driving the anti-log source vsh to the selected tap |
| hebarr_log_ota | cells/hebarr_log_ota.sp | NMOS-input five-transistor OTA of the numerator log loop |
| hebarr_divider | cells/hebarr_divider.sp | Switched generator groups on vg2, log devices, the anti-log and replica on vsh, cascoded source output and replica sink output |
| hebarr_core | cells/hebarr_core.sp, layout/hebarr_core.py | Taps, junction reference and divider, the part that is drawn, with both sides of each loop break (x1 and x1_sense, vsb and vsb_sense, vsh and vsh_sense) as pins |
| hebarr_integrator_bias | cells/hebarr_integrator_bias.sp | Bias currents, cascode gates and the common-mode references vcml, vcm and vcmh |
| hebarr_integrator_ota | cells/hebarr_integrator_ota.sp | Folded-cascode OTA whose CMFB senses the outputs on the n-wells of weighted PMOS pairs against vcml, vcmo, vcmh and vdd, with rail pairs that clip v_d hard |
| hebarr_integrator_cmloop | cells/hebarr_integrator_cmloop.sp | Input common-mode loop, a cascoded pair with a fixed tail that trims the sink on sumn |
| hebarr_integrator | cells/hebarr_integrator.sp | 3 pF cap_cmim pair, packet steering, clear switches, drivers |
| hebarr_comparator | cells/hebarr_comparator.sp | StrongARM latch with a 0.3/0.5 um input pair and a NOR SR latch |
| hebarr_analog | cells/hebarr_analog.sp | The analog top level that the benches include |
| hebarr_sequencer | rtl/hebarr_sequencer.sv | Reset release, decision register and packet timing; the decision taken at the edge that ends a packet is dropped |
| hebarr_counter | rtl/hebarr_counter.sv | 40-bit saturating packet count on a clock gated by sg13g2_lgcp_1, limit alarm and overflow |
| hebarr_select | rtl/hebarr_select.sv | Gate-only decode of the energy select code into three active-low switch lines |
| hebarr_logic | rtl/hebarr_logic.sv | The logic top level, routed by the OpenROAD flow |
| hebarr_model | model/hebarr_model.sv | Real-number model of the divider, integrator and comparator, with parameters from block runs |

The ports of hebarr_analog are listed below.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V |
| ibias | input | 20 nA into the pin, temperature-independent |
| sel0_n, sel1_n, sel2_n | input | Energy select, active low, exactly one low: the logic's sel_n[2:0], static while rst_n is high |
| clk | input | 32.768 kHz |
| packet | input | High for one clock period to remove one charge packet |
| clear | input | High while reset is asserted, shorts the feedback capacitors |
| below | output | High when v(outp) - v(outn) was below zero at the last rising clock edge |

The ports of hebarr_logic are listed below.

| Port | Direction | Description |
|---|---|---|
| clk | input | 32.768 kHz, the analog part's clock |
| rst_n | input | Asynchronous reset, active low |
| below | input | The analog part's decision |
| limit[15:0] | input | Alarm limit, compared with count[39:24] |
| ea_sel[1:0] | input | Activation energy select, written only while rst_n is low |
| packet, clear | output | To the analog part |
| sel_n[2:0] | output | Energy select lines, active low, exactly one low: sel_n[0] for codes 0 and 3, sel_n[1] for 1, sel_n[2] for 2 |
| count[39:0] | output | Packets since reset, saturating at all ones and never wrapping |
| alarm | output | High once count[39:24] reaches limit, until rst_n falls |
| overflow | output | High while the count is saturated |

## 2 Results

Every figure below comes from the `signoff run` of `.ci/run` on a clean clone of commit 7e299ee, at the
corners of the locked limits: typical (tt, 1.2 V, 25 C), slow_cold (ss, 1.08 V, -20 C, wcs passives)
and fast_hot (ff, 1.32 V, 70 C, bcs passives). The core (taps, junction reference and divider) was
drawn, extracted with its capacitance, its parallel fingers merged (`make extract`), and simulated as
extracted in every row that uses it. The integrator and comparator are schematics with estimated wire
loads, and signoff reports such rows as met on the schematic. The table marks them "extracted core".
Met means met at every corner that the row names, at the default energy setting. No bench log of the
run holds a failed gmin or source stepping or a transient operating point, and every bench fails its
run on one. The commits after 7e299ee change only the documents, the pending list and the text of the
divider bench (c23dc0b drops its loop over a single setting). A clean-clone run of 2966548, with the
locked limits beside it, gave SIGNOFF PASS and the same worst figure as the table for every row.

| Row | Limit | Figure | Source | Status |
|---|---|---|---|---|
| energy | 0.307 eV within 15% | 0.305 to 0.307 eV typical, 0.313 to 0.314 eV slow_cold, 0.304 to 0.307 eV fast_hot, at 1.08, 1.2 and 1.32 V | extracted core | met |
| energy_stretch | 0.307 eV within 5% | 0.304 to 0.314 eV at all 9 points | extracted core | met, gates nothing |
| supply | 5% at most | 1.21% typical, 2.61% slow_cold, 0.39% fast_hot | extracted core | met |
| mismatch | sigma/mean 25% at most | 11.5% over 30 samples at 25 C | extracted core | met |
| ota_gain | 60 dB at least | 61.5, 61.6 and 60.9 dB (worst of v_d = 0 and 0.6 V) | schematic | met at the three sign-off corners, not at 1.08 V and 70 C at tt, ss and ff (pending, crossing_ota_gain) |
| ota_phase_margin | 60 degrees at least | 76.6, 76.7 and 76.8 degrees | schematic | met |
| ota_cm_phase_margin | 50 degrees at least | 63.3, 57.9 and 63.5 degrees (worst of v_d = 0 and 0.6 V) | schematic | met |
| linearity | 3% at most | 2.16% at slow_cold | extracted core | met |
| function_typical | 5% at most | 0.78% | extracted core | met |
| function | 5% at most | 0.78% typical, 3.17% slow_cold, 1.78% fast_hot | extracted core | met |
| packets_typical | 2 at least | 2 | extracted core | met |
| packets | 2 at least | 2 at every corner | extracted core | met |
| power | 500 nW at most | 440.6 nW at typical with the packet loop running: analog 352.2 nW with its bias, logic 88.4 nW | extracted core and routed logic | met |
| loop_phase_margin | 45 degrees at least | 62.7, 67.8 and 66.8 degrees (log loop, both junction buffers and the input common-mode loop) | extracted core | met |
| startup | 10 ms at most | 0.62, 3.06 and 0.46 ms, to the replica level and the anti-log source level of a core powered from the start | extracted core | met |
| model_slope | 5% at most | 0.55%, 0.12% and 1.53%, against a clocked transistor ramp of the analog top level | model against the extracted core | met |
| model_week | 3% at most | 0.54%, 1.01% and 0.20%, counted through the clocked loop with the logic, against the closed form of the fitted rate law | model | met |
| logic_failures | 0 | 0 failed checks | RTL and model | met |
| logic_unknown | 0 | 0 unknown outputs | RTL | met |
| flow_violations | 0 | 0 routed DRC and antenna violations, 0 KLayout rule items | routed logic | met |
| setup_slack | 0 ns at least | 10258.4 ns, worst of slow and fast with 5% derate | routed logic | met |
| hold_slack | 0 ns at least | 0.133 ns, worst of slow and fast with 5% derate | routed logic | met |

The project's own rows are listed below, from the same run.

| Configuration | Row | Limit | Figure | Status |
|---|---|---|---|---|
| hebarr | packet_charge | 18 nA to 22 nA | 19.5, 18.8 and 21.2 nA | met |
| hebarr | comparator_decisions | 0 wrong decisions | 0 at every corner | met |
| hebarr | model_packet_charge_min, model_packet_charge_max | 549.316 fC to 671.387 fC | 573.3 fC smallest (slow_cold), 646.1 fC largest (fast_hot) | met |
| hebarr | rate_spread | 10% at most from 491.52 Hz, the packet rate of 300 pA | 5.8%, 1.1% and 8.7% at 1.2 V (I_DIV at 25 C of 317, 297 and 326 pA) | met |
| hebarr | energy_setting_1 | 0.1546 eV within 5% | 0.1521, 0.1533 and 0.1601 eV | met |
| hebarr | energy_setting_2 | 0.4714 eV within 5% | 0.4704, 0.4939 and 0.4519 eV | met |
| core | core_energy, the core alone with its outputs held at vdd/2 | 0.26095 to 0.35305 eV | 0.306, 0.313 and 0.304 eV | met |
| core | DRC, LVS, extraction | no error, match | no error, 164 devices and 15 ports match | met |

The energy comes from a pnpMPA's emitter-base voltage, whose linear fit reaches 1.190 V at 0 K at every
hbt corner, so the nine points lie within 0.010 eV of each other where the first circuit spread 19%. The
untrimmed 25 C current differs by 10% between slow_cold and fast_hot, where it differed ten times. The
line residual of the arrhenius ramps is 1.4% to 3.7%, from the curvature that eta's rise with
temperature puts into a junction-referenced exponent. The energy select and its write rule are in the
datasheet, section 4.4. Over a cold-chain week the untrimmed count differs from the closed form at
0.307 eV, calibrated at 25 C, by 0.5% at typical, 1.9% at slow_cold and 2.0% at fast_hot (age_error_pct,
printed only), where the first circuit gave +3.4%, -3.1% and +11.3%. The model also fits each setting's
energy from its own core runs: 0.152 and 0.471 eV at typical at ea_sel 1 and 2.

The power bench runs the IP with the sequencer closing the loop and averages 32 whole periods from the
first packet after reset. The logic's power comes from OpenSTA's report_power on the routed database.
The power row is stated at typical. The bias figure is the 20 nA at the pin, and the power of the
microcontroller's own reference is not included.

Every bench that clocks the comparator holds its time step at 0.45 ns or less for 50 ns from each rising
clock edge at which the comparator's input lies within 10 mV of zero, because Gear integration with long
steps holds a balanced latch balanced. The bound is not set at every edge, as finding 20 of the design
review proposed, because that cost 1.3 to 2.6 s of CPU a clock period in the whole bench (design notes,
section 1.1).

The core measures 203.3 um by 240.3 um, 48868 um2, with 13 matched groups whose centroids the layout
script holds within 0.1 um. Its picture, drawn by `make picture`, is doc/hebarr_core_layout.png. The six
planted faults were caught: a swapped comparator input pair by comparator_decisions, a fifth packet sink
unit by packet_charge and by model_packet_charge_max, the decision register clocked on the rising edge
by logic_failures, the generator G2 drawn at half its length by LVS, and the anti-log and replica halves
swapped on one side by the layout script's centroid check.

The whole circuit at -20, 25 and 70 C took 0.44, 0.51 and 0.63 s of CPU a clock period at typical,
0.40, 0.47 and 0.61 s at slow_cold and 0.75, 0.88 and 1.01 s at fast_hot, against an aim of 0.25 s, and
its slow_cold run at -20 C took 3.9 min, where it took 13.8 min with the first core's slower ramp.

`.ci/run` on that clean clone, with an empty HOME, took 14 min 7 s of wall time on 8 cores and 71.2 min
of CPU time (user 4230 s plus system 44 s, from /usr/bin/time), against a budget of 100 min. `signoff
run` took 68.7 min of it for hebarr.toml and 0.6 min for core.toml, as `.ci/run` prints, and the tests
and the build (logic, layout, extraction and routed logic) the rest. The whole bench took 21.7 min of
ngspice CPU time over its nine decks (5.9 min at typical, 6.0 at slow_cold and 9.8 at fast_hot), down
from 32.7 min with the first core, and the settings bench, new here, about 1 min. No run was made on two
cores. From the CPU time and the 6.2 min of the longest run, such a machine should need about 40 min of
wall time, within CI's 120 min.

On the 8-core machine of this session (Xeon at 2.0 GHz), `.ci/run` on a clean clone of 2966548, with
an empty HOME, took 27 min 8 s of wall time and 137.9 min of CPU time (user 8211.6 s plus system
61.5 s, from /usr/bin/time -v), over the budget of 100 min; the item stands on the pending list as
ci_cpu. `signoff run` took 133.1 min of it for hebarr.toml and 1.3 min for core.toml. The whole bench
took 45.0 min of ngspice CPU (12.3 min at typical, 12.6 at slow_cold and 20.1 at fast_hot), and its
longest deck, fast_hot at -20 C, 12.6 min. Two earlier clean-clone runs of e7b6885 on the same machine
took 133.7 and 142.5 min. A two-core machine of this speed would need at least 69 min of wall time,
within CI's 120 min but over its aim of 30.

## 3 Device characterisation

The pnpMPA of the junction reference, with its emitter on vdd and its base sunk by 5 nA, gives the V_EB
fit below (`make devchar PROCESS=tt`, and ss and ff, in the work that became 3e0d9df). The kit's mismatch library holds no
mismatch parameter for it, and ten seeds gave the same V_EB.

| hbt corner | V_EB at 0 K (V) | Slope (mV/K) | V_EB at -20, 25, 70 C (V) |
|---|---|---|---|
| typ | 1.190 | -1.907 | 0.707, 0.622, 0.536 |
| wcs | 1.190 | -1.919 | 0.704, 0.618, 0.532 |
| bcs | 1.190 | -1.899 | 0.709, 0.624, 0.538 |

The table below gives V_X and eta of sg13_lv_pmos with its body on its source, from `make devchar
PROCESS=tt` (and ss, ff) on commit f6e37ed. V_X is the 0 K intercept of V_SG at a constant current
density, and eta comes from the decade between 0.3 nA and 3 nA per square at V_SD = 0.2 V.

| Device | Process | V_X (V) | eta at -20 C | eta at 25 C | eta at 70 C |
|---|---|---|---|---|---|
| unit, 2/8 um | tt | 0.540 | 1.196 | 1.209 | 1.229 |
| unit, 2/8 um | ss | 0.585 | 1.197 | 1.208 | 1.227 |
| unit, 2/8 um | ff | 0.493 | 1.197 | 1.211 | 1.234 |
| generator 1, 1.1/8 um | tt | 0.538 | 1.194 | 1.207 | 1.227 |
| generator 1, 1.1/8 um | ss | 0.584 | 1.195 | 1.206 | 1.224 |
| generator 1, 1.1/8 um | ff | 0.489 | 1.195 | 1.210 | 1.233 |
| anti-log and replica, 2/16 um | tt | 0.540 | 1.196 | 1.208 | 1.233 |
| anti-log and replica, 2/16 um | ss | 0.585 | 1.196 | 1.208 | 1.230 |
| anti-log and replica, 2/16 um | ff | 0.493 | 1.197 | 1.213 | 1.243 |
| log, 5/1 um | tt | 0.552 | 1.217 | 1.226 | 1.240 |
| log, 5/1 um | ss | 0.596 | 1.211 | 1.221 | 1.235 |
| log, 5/1 um | ff | 0.506 | 1.222 | 1.231 | 1.246 |

V_X / eta is about 0.45 V, not the 0.58 V that the plan assumed, so the taps give an effective
gate-source voltage of one third of V_X at 0 K, not 0.47. The taps are vg1 at two thirds of a fed
deep-subthreshold diode drop and vg2 at one drop, and the divider forms 2 vg1 - vg2. The taps and
generators use one 8 um unit length, and the anti-log and replica the same W/L at 16 um, so that V_X
tracks over process. The design notes explain the change from three log loops to one, and the narrow
spanning string that keeps the fed diodes' current constant at the fast corner.

## 4 Set-up and use

The project needs the `signoff` command, ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus
Verilog 13 (`iverilog` and `vvp`), OpenROAD-flow-scripts in `$FLOW_HOME` with OpenROAD and Yosys, Python 3.11
or later with pytest (which `make test` installs where it is missing) and a Python with the klayout module
in `$PYTHON_EXE` for the layout. `signoff` is the project's sign-off. Its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the pending
list, signoff/pending.

On a fresh machine, these two commands do all the set-up:

```
make whole      # builds the logic, the core's GDS and the routed logic, runs the whole circuit at typical
make test       # the measurement and model tests
```

`make bench BENCH=arrhenius CORNER=slow_cold` runs one bench at one corner, and `make signoff` runs the
whole sign-off. `make layout` draws build/layout/hebarr_core.gds and `make picture` draws
doc/hebarr_core_layout.png from it. `make flow` runs the logic through the stock OpenROAD flow into
build/flow, and `make logic` runs the self-checking logic bench and the reset test. Outside CI, `make
crossings` runs each block's shortest bench at the crossings of the specification's ranges
(benches/crossings.toml), `make whole_plus3sigma` runs the whole circuit at fast_hot with I_DIV raised by
three sigma, `make noise` runs the noise estimate and `make plots` draws the datasheet's curves (it
installs matplotlib where it is missing). The design notes and the datasheet keep their results.
`.ci/run` installs what it uses, runs the tests, builds the logic, the layout and the routed logic, and
runs `signoff run` on every configuration in signoff/: hebarr.toml for every locked row, and core.toml
for the drawn core's DRC, LVS and its own energy row.

## 5 Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit for each block |
| rtl/ | Sequencer, counter and logic top level in SystemVerilog, and the d_cosim wrapper |
| model/ | Real-number model and the model bench's Icarus testbench |
| tb/ | Self-checking logic testbench and the reset test |
| flow/ | Configuration and constraints of the stock OpenROAD flow |
| benches/ | ngspice decks, one for each bench of the sign-off configuration, and the whole-circuit runner |
| measure/ | Slope, Arrhenius, linearity, packet, settling, model-fit, power, logic-report and flow-report measurements that the benches' scripts use, and the deck framing and log check of every bench |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| tests/ | Tests of the measurements, with cases that the project writes in tests/cases/, and the planted faults in tests/faults/ |
| layout/ | klayout.db script of the drawn core and its picture |
| doc/ | Datasheet, design review table, design notes, the plots' script and the PNG curves |
