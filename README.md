# Hebarr

Hebarr is a shelf-life monitor IP for the always-on domain of a low-power microcontroller in cold-chain
tags. Subthreshold currents of sg13_lv PMOS devices in a translinear divider emulate an Arrhenius rate with
an activation energy of 0.307 eV. A fully differential integrator accumulates that current, a StrongARM
comparator clocked at 32.768 kHz decides, and a sequencer removes the charge in fixed packets of
20 nA for one clock period and counts them. Firmware reads the count, so it knows how much of a product's
life its thermal history has used. The process is IHP SG13G2, the supply 1.08 V to 1.32 V and the
temperature range -20 C to 70 C.

The principle follows T. Hirose et al., "Watch-Dog Circuit for Quality Guarantee with Subthreshold MOSFET
Current", IEICE Transactions on Electronics, vol. E87-C, no. 11, 2004, sections 2.1 and 2.3, and
K. Ueno et al., "CMOS Quality Degradation Monitor Sensor for a Wide Range of Activation Energies" (title
translated from Japanese), System LSI Workshop 2005.

## 1 Block diagram

```
 ibias --> hebarr_taps --vg1 vg2 vcas--> hebarr_divider --idiv_src irep--> hebarr_integrator --outp outn--> hebarr_comparator
              |  ibint                                                     ^      ^                              | below
              +------------------------------------------------------------+      |                              v
 clk ---------------------------------------------------------------------> packet clear <-- hebarr_sequencer --> count
```

| Block | File | Function |
|---|---|---|
| hebarr_taps | cells/hebarr_taps.sp | Cascoded mirrors of ibias, fed diode stack and spanning string for the taps vg1 and vg2, cascode bias, ibint |
| hebarr_log_ota | cells/hebarr_log_ota.sp | NMOS-input five-transistor OTA of the numerator log loop |
| hebarr_divider | cells/hebarr_divider.sp | Generators, log devices and anti-log, cascoded source output and replica sink output |
| hebarr_core | cells/hebarr_core.sp | Taps and divider, the part that is drawn |
| hebarr_integrator_ota | cells/hebarr_integrator_ota.sp | Folded-cascode OTA with degenerated difference-difference-pair CMFB |
| hebarr_integrator | cells/hebarr_integrator.sp | 3 pF cap_cmim pair, packet steering, clear switches, input common-mode loop, drivers |
| hebarr_comparator | cells/hebarr_comparator.sp | StrongARM latch with a NOR SR latch |
| hebarr_analog | cells/hebarr_analog.sp | The analog top level that the benches include |
| hebarr_sequencer | rtl/hebarr_sequencer.sv | Decision register, packet timing and 40-bit packet counter |

The ports of hebarr_analog are listed below.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V |
| ibias | input | 20 nA into the pin, temperature-independent |
| clk | input | 32.768 kHz |
| packet | input | High for one clock period to remove one charge packet |
| clear | input | High while reset is asserted, shorts the feedback capacitors |
| below | output | High when v(outp) - v(outn) was below zero at the last rising clock edge |

## 2 Results

Every figure below comes from the transistor-level schematic, with estimated wire loads, simulated by
`signoff sim signoff/hebarr.toml BENCH --corner CORNER` on the revision that carries this table. No
layout exists yet, so no figure is extracted, and no model exists yet. The rows are those of the
specification's table and its locked limits. Met means met at the corners that were run, and the last
column names them.

| Row | Limit | Figure | Source | Status | Run |
|---|---|---|---|---|---|
| energy | 0.307 eV within 15% | 0.298 to 0.303 eV at 1.08, 1.2 and 1.32 V | schematic | met at typical; pending, 0.256 eV from the divider alone at fast_hot | arrhenius, typical; divider at fast_hot's process and supply |
| energy_stretch | 0.307 eV within 5% | 0.298 to 0.303 eV | schematic | met at typical, gates nothing | arrhenius, typical |
| supply | 5% at most | 7.26% | schematic | missed, pending | supply, typical |
| mismatch | sigma/mean 25% at most | 6.5% over 30 samples, mean 0.203 nA | schematic | met | divider, typical, 30 samples |
| ota_gain | 60 dB at least | 62.6 dB at v_d = 0, 55.0 dB at v_d = 0.6 V | schematic | missed, pending | ota, typical |
| ota_phase_margin | 60 degrees at least | 94.0 degrees | schematic | met | ota, typical |
| ota_cm_phase_margin | 50 degrees at least | 88.4 degrees at v_d = 0, none at 0.6 V | schematic | missed, pending | ota, typical |
| linearity | 3% at most | 51.1% | schematic | missed, pending | linearity, slow_cold |
| function_typical | 5% at most | WHOLE_RESIDUAL | schematic | WHOLE_STATUS | whole, typical |
| function | 5% at most | as function_typical at typical | schematic | pending at slow_cold and fast_hot | whole, typical |
| packets_typical | 2 at least | WHOLE_PACKETS | schematic | WHOLE_STATUS | whole, typical |
| packets | 2 at least | as packets_typical at typical | schematic | pending at slow_cold and fast_hot | whole, typical |
| power | 500 nW at most | 299 nW analog, logic not routed | schematic | pending | power, typical |
| loop_phase_margin | 45 degrees at least | 85.0 degrees for the log loop, input common-mode loop not measured | schematic | pending | loops, typical |
| startup | 10 ms at most | 0.26 ms | schematic | met at typical | startup, typical |
| model_slope | 5% at most | none | model | not built, pending | none |
| model_week | 3% at most | none | model | not built, pending | none |
| logic_failures | 0 | none | RTL | not built, pending | none |
| logic_unknown | 0 | none | RTL | not built, pending | none |
| flow_violations | 0 | none | routed netlist | not built, pending | none |
| setup_slack | 0 ns at least | none | routed netlist | not built, pending | none |
| hold_slack | 0 ns at least | none | routed netlist | not built, pending | none |

The whole circuit at typical (the `whole` bench with the sequencer in d_cosim) counted RESULTS_PACKETS.
The CPU time of the whole bench is RESULTS_CPU.

## 3 Device characterisation

The table below gives V_X and eta of sg13_lv_pmos with its body on its source, from `make devchar
PROCESS=tt` (and ss, ff). V_X is the 0 K intercept of V_SG at a constant current density, and eta comes
from the decade between 0.3 nA and 3 nA per square at V_SD = 0.2 V.

| Device | Process | V_X (V) | eta at -20 C | eta at 25 C | eta at 70 C |
|---|---|---|---|---|---|
| unit, 2/8 um | tt | 0.540 | 1.196 | 1.209 | 1.229 |
| unit, 2/8 um | ss | 0.585 | 1.197 | 1.208 | 1.227 |
| unit, 2/8 um | ff | 0.493 | 1.197 | 1.211 | 1.234 |
| generator 1, 1.4/8 um | tt | 0.539 | 1.195 | 1.208 | 1.228 |
| log, 5/1 um | tt | 0.552 | 1.217 | 1.226 | 1.240 |
| log, 5/1 um | ss | 0.596 | 1.211 | 1.221 | 1.235 |
| log, 5/1 um | ff | 0.506 | 1.222 | 1.231 | 1.246 |

V_X / eta is about 0.45 V, not the 0.58 V that the plan assumed, so the taps give an effective
gate-source voltage of one third of V_X at 0 K, not 0.47. The taps are vg1 at two thirds of a fed
deep-subthreshold diode drop and vg2 at one drop, and the divider forms 2 vg1 - vg2. Every exponential
device uses the same 8 um unit length so that V_X tracks over process. The design notes explain the
change from three log loops to one.

## 4 Set-up and use

The project needs the `signoff` command, ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus
Verilog 13 and Python 3 with pytest. `signoff` is the project's sign-off. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the pending
list, signoff/pending.

On a fresh machine, these two commands do all the set-up:

```
make whole      # builds the sequencer and runs the whole circuit at the typical corner
make test       # the measurement tests
```

`make bench BENCH=arrhenius CORNER=slow_cold` runs one bench at one corner, and `make signoff` runs the
whole sign-off. `.ci/run` installs what it uses, runs the tests, builds the sequencer and runs
`signoff run` on every configuration in signoff/.

## 5 Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit for each block |
| rtl/ | Sequencer in SystemVerilog and its d_cosim wrapper |
| benches/ | ngspice decks, one for each bench of the sign-off configuration, and the whole-circuit runner |
| measure/ | Slope, Arrhenius, linearity, packet and settling measurements that the benches' scripts use |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| tests/ | Tests of the measurements, with cases that the project writes in tests/cases/ |
| doc/ | Design review table and design notes |
