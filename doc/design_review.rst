==========================
Hebarr Design Review Table
==========================

1 Findings
==========

The plan was read by reviewers who had only the requirements and the plan, and who worked concrete cases
through it by hand. No circuit was simulated in the review. Each finding below was confirmed against the
plan, and the plan was changed before design work started. Findings 10 and 11 came from a second reading
of the plan against the specification. The last column names the bench of the sign-off configuration, or
the run, that covers the finding in this project.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With I_DIV sourced into one summing node and its replica sunk from the other, v_d moves at
       2 I_DIV / C_F, so a packet with C_F = 1.5 pF moves it by 0.81 V. At slow_cold both outputs come
       within 133 mV of the rails, and at 70 C with wcs capacitors they clip and lose charge.
     - fatal
     - C_F = 3 pF on each side, a packet step of 0.41 V and a window of -0.3 V to 0.45 V.
     - whole (output headroom printed at each temperature), linearity
   * - 2
     - A weak-inversion difference-difference-pair CMFB loses 49 dB of loop gain at 0.2 V on each output,
       so the output common mode wanders over a ramp. A stability bench at v_d = 0 does not show it.
     - serious
     - Degenerated pairs that stay linear over 0.3 V on each output at slow_cold.
     - ota (common-mode margin at v_d of 0 and 0.6 V), linearity
   * - 3
     - A log loop has a pole at g_m,log / C_X near 11 kHz at the smallest log current, while its OTA
       crosses near 450 kHz, which leaves about 1 degree of phase margin.
     - fatal
     - Compensation sized against the smallest log current.
     - loops at slow_cold and fast_hot
   * - 4
     - A few percent of mismatch between the sourced current and the replica sink puts 100 to 250 pA of
       common-mode current on the summing nodes, and a periodic refresh leaves an error near 1 V.
     - fatal
     - A continuous input common-mode loop that trims the sink on the second summing node.
     - whole (summing-node excursion printed), loops, startup
   * - 5
     - A PMOS-input log OTA needs 1.27 V at slow_cold, more than the 1.08 V supply.
     - fatal
     - NMOS-input five-transistor OTAs with vref set 90 mV above the log device's V_SG.
     - loops and divider at slow_cold
   * - 6
     - A self-biased string of ten diodes across one diode drop carries about 0.2 fA at -20 C, so its taps
       settle in seconds and are set by gate tunnelling current.
     - fatal
     - Every fraction comes from a short string spanning fed diodes, so every tap carries real current.
     - startup at slow_cold, divider (tap currents printed)
   * - 7
     - An uncascoded ibias mirror moves the tap current by 15% over the supply range, which moves the slope
       by 6.8%.
     - serious
     - Cascoded mirrors and tap feed.
     - supply
   * - 8
     - Clock power, leakage and decap fill of the logic take the total to 560 to 585 nW.
     - serious
     - Fill cells only, a clock-gated counter and a 100 nW logic budget taken from the routed database.
     - power: 409.9 nW at typical, of which the routed logic takes 88.4 nW (56.8 nW leakage) with 1474
       fill cells and no decap (clean-clone sign-off run of commit 4cf7b7b). The logic bench checks that
       the count clock pulses once a packet and never while saturated.
   * - 9
     - A 32-bit count saturates after 69 days at the fast corner.
     - minor
     - A 40-bit count, with the limit compared against count[39:24].
     - logic bench: the count is preloaded near the top, holds at all ones over four packets with
       overflow high and never wraps, and a carry from 0x7ffffffffd reaches bit 39 (0 failures in the
       run of commit 4cf7b7b). With I_DIV and Q_snk from that run's model bench, fast_hot at 70 C gives
       about 3400 packets a second, which fill the count after about 10 years.
   * - 10
     - An integrator OTA with a 40 nA tail delivers at most 20 nA at each output, no more than a packet
       needs. With packet mirrors 10% high and the tail 10% low, about 120 fC is lost in each packet, the
       summing nodes move several hundred millivolts and the count runs fast.
     - serious
     - OTA tail of at least 60 nA with output branches of at least 30 nA.
     - ota, whole (summing-node excursion printed)
   * - 11
     - The 0.3 nA target gives 5 nA at fast_hot, so a +3 sigma part carries about 9.6 nA against the
       10 nA that the packet loop can remove, and the integrator saturates without a flag.
     - serious
     - I_DIV at 25 C set to 0.2 nA.
     - divider, whole at fast_hot (the run with I_DIV at +3 sigma is not built yet)

2 Review of the first circuit
=============================

The first whole circuit was read as netlists and as the waveforms of its sign-off run on a clean clone
(commit ef94ce9), and the operating-point logs of every bench were searched. The eight findings below
came from that reading. The last column names the bench or run that covers each, and the README's
results table gives the figures of the last sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The input loop removes every net common-mode charge through the sink on sumn, so the count is set
       by the charge of the packet sink on sump. The settled step was 0.45 V against 0.407 V, so that
       sink carried about 22 nA.
     - minor
     - The sink's drains swung 0.35 V to 0.7 V above its reference diode. It is cascoded and its
       reference is fed from whole 10 nA units.
     - packet (the packet_charge row, 18 nA to 22 nA, with the sink biased from the core), whole (packet
       step against 2 Q_snk / C_F), model (Q_snk from the packet bench's circuit)
   * - 13
     - The CMFB held the shorted summing nodes at vcmo during clear while the input loop balanced 30 to
       50 mV lower, so each release of clear moved v_d by about 80 mV over about 2 ms.
     - serious
     - The old trim mirror ran at I_DIV / 2 below the leakage of its own NMOS. The input loop now has a
       fixed 5 nA tail, cascoded halves and a sink of half its tail plus a copy of I_DIV, and balances
       within a few millivolts of the CMFB.
     - arrhenius (ramp slope against 2 I_DIV / C_F at each temperature), supply, linearity
   * - 14
     - A PMOS sense pair of the CMFB has no input range above about vcmo + 0.12 V at slow_cold, which
       gave 29.5 dB of gain and no common-mode margin at v_d = 0.6 V, and 30.3% linearity.
     - serious
     - The sense pairs take their inputs on the n-wells of PMOS devices, which reach both rails. Their
       body effect is not odd about vcmo, so pairs on vcml, vcmo, vcmh and vdd are weighted to hold
       the output common mode within about 4 mV over v_d = 0 to 0.6 V.
     - ota at v_d of 0 and 0.6 V (61.6 dB at slow_cold), linearity (1.16% at slow_cold, clean-clone
       sign-off run of commit 4cf7b7b)
   * - 15
     - At fast_hot an output went 121 mV past a rail, from the comparator's kickback, and the bcs packet
       step of 0.452 V exceeded the 0.45 V top of the window.
     - serious
     - A comparator input pair of 0.3/0.5 um, and the integrator's new CMFB and input loop. The outputs
       keep more than 400 mV of headroom at fast_hot. v_d still reaches about 0.53 V there, above the
       plan's window, which stays on the pending list.
     - comparator (kickback printed), whole (headroom and excursion at every corner)
   * - 16
     - The operating point failed in whole at slow_cold and -20 C and at typical and 25 C, and in
       arrhenius at typical and 1.08 V, and the slow_cold run stopped at 13.5 us.
     - serious
     - The sequencer's wrapper brings clear out inverted, so the operating point sees clear asserted
       before Icarus first runs. The comparator's SR latch gets an initial state and x1 a nodeset. The
       arrhenius bench loads its second core's pins as the integrator does, and the divider bench runs
       from a steady supply.
     - every bench's log at every corner
   * - 17
     - The whole bench took 0.8 s a clock period on an idle core with a 1 us step limit, and two packets at
       slow_cold and -20 C need about 2700 periods.
     - serious
     - The false packets came from a decision taken at the edge that ends a packet. That decision is
       dropped and the step limit removed. The bench takes 0.5 s a period at typical and slow_cold and
       about 1 s at fast_hot, which keeps reltol = 1e-4, and stays on the pending list.
     - whole (CPU time a period printed), CI CPU time in the README
   * - 18
     - The loops bench opened the log loop inside the divider, a break that does not exist in the flat
       extracted core.
     - serious
     - The core brings the two sides of the loop out as the labelled pins x1 and x1_sense, which
       hebarr_analog joins.
     - loops on the extracted core
   * - 19
     - 14 kOhm rhigh test resistors sat inside the integrator as loop test points.
     - minor
     - Removed. The benches open the loops at subcircuit pins.
     - ota, loops

3 Review of the whole specification built
==========================================

The landed project was run on a clean clone and its cells, benches, model, logic, flow, power and drawn
core were read, with short single-threaded runs of their own. The findings below were checked against the
files and the sign-off logs of that run. Findings 25, 28 and 30 to 35 of the same review concern the
logic's clock-domain crossings, the logic's LVS and the junction-referenced taps, and are still open. The
figures in the table come from the clean-clone sign-off run of commit 876052b.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - The comparator at slow_cold with inputs of 0 and +-10 uV held its latch balanced for 15 us and drew
       1.65 uA under a 1 us step limit, and resolved within 10 ns under 0.5 ns. The power and whole
       benches let Gear integration damp the latch's unstable mode.
     - serious
     - Every bench that clocks the comparator includes one clock, whose gated oscillator holds the step
       at 0.45 ns or less for 50 ns from each rising edge at which the comparator's input lies within
       10 mV of zero. A bound at every edge cost 1.3 to 2.6 s of CPU a period in the whole bench, which
       put CI past its budget. The balanced-latch current is gone from the power bench.
     - comparator (decisions at 0 and +-10 uV with their decision times and each period's supply
       current), power (largest half-period mean at every corner), whole, model
   * - 21
     - The comparator bench's B-source pwl extended its last segment, so v(inp) reached 3.16 V and the
       seventh decision and the 91 mV kickback meant nothing.
     - serious
     - A PWL voltage source, which holds its last value. The kickback is 0.21 to 0.27 mV.
     - comparator
   * - 22
     - The model's week count was the integral of its own rate law with the reference's parameters, so
       the row read 2e-5% whatever the circuit did.
     - serious
     - The model counts the week through its clocked loop with the logic in compressed time, with I_DIV
       and Q_snk from block runs at -20, 25 and 70 C. The reference is the closed form of the Arrhenius
       fit of I_DIV / Q_snk. The age error against 0.307 eV over a cold-chain profile is printed.
     - model (model_week at every corner, age_error_pct), the fifth-sink-unit fault on
       model_packet_charge_max
   * - 23
     - model_slope compared the model with the ramps that fitted it, and the whole circuit at fast_hot
       and -20 C ramped 12.6% faster than the arrhenius bench.
     - serious
     - The model's slope is 2 I_DIV / C_F with the OTA's finite gain, from block runs, against a
       clocked transistor ramp of the analog top level that the model bench runs itself. The excess at
       fast_hot was the 1 pS left by a failed gmin stepping (finding 36), and the two slopes now agree
       within 0.6%.
     - model (model_slope), whole at fast_hot
   * - 24
     - The only circuit fault that moved a model figure was judged by packet_charge alone, and
       comparator_offset took an inverted comparator (42 of 65 decisions inconsistent) without error.
     - serious
     - The model's packet deck gives its sump-sink charge, held to the packet_charge limits as charge
       by two project rows, and a fault entry plants the fifth sink unit against them. comparator_offset refuses a
       record with more than a quarter of its decisions inconsistent.
     - model_packet_charge_max fault, test_model (inverted record)
   * - 26
     - The string's top element s1 sat 108 um off the string's centroid with no dummy, the log OTA's
       input pair alternated ABAB with centroids 11.3 um apart, and its load sat 0.31 um from a well
       edge. Neither LVS nor the mismatch run sees a placement.
     - serious
     - The string's seven elements sit in one row, each in two halves mirrored about the centre, with a
       dummy at each end. The log OTA's input pair, the base buffer's loads and the replica sink have a
       dummy at their centre, and the load mirrors are split in halves, L O O L, between dummies. The
       layout script holds every matched group's members to within 0.1 um of its common centroid, and
       every unit to a unit or dummy of its group on both sides, and writes no layout on a failure.
     - layout script, the swapped anti-log and replica fault, LVS with the G2 length fault
   * - 27
     - Power was given at typical alone, with packet held at 0 and an ideal bias source.
     - minor
     - The power bench closes the loop through the sequencer in d_cosim at every corner and prints
       analog, bias and logic power, and the datasheet tables them and says that the bias reference's
       own power is not included.
     - power at typical, slow_cold and fast_hot
   * - 29
     - The whole bench left below unloaded and drove packet and clear from ideal bridges, and startup's
       figure was the time to the bench's own final value, so a wrong final state passed.
     - minor
     - 5 fF on below and 1 kOhm after each bridge. The startup bench holds the replica node to a second
       core powered from the start and prints the final error.
     - whole, startup (final_error_pct)
   * - 36
     - A failed gmin stepping that source stepping rescued left 1 pS from every node to ground, and the
       whole bench at fast_hot and -20 C ran so with a 12.6% error.
     - serious
     - The whole bench starts its latch from an .ic on state, with which dynamic gmin stepping completes
       at every corner and temperature. One module frames the command benches' decks and fails a run on
       a failed gmin or source stepping or a transient operating point, and every deck bench runs the
       same check after ngspice.
     - every bench's log at every corner, in CI

4 Review of the honest model and clean operating points
=======================================================

The review read a clean clone of commit 5495345, run with an empty HOME: its sign-off tables, bench
logs, whole-bench waveforms and comparator records. The finding below concerns CI's cost.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 37
     - CI took 90 to 100 min of CPU against the 100 min budget, 54 min of it in the whole bench, and the
       programmable settings and the drawn integrator and comparator will add to every clocked run.
     - serious
     - The step bound's window is computed from the time instead of a pulse source, whose corners cut
       the step 50 ns after every edge, and the oscillator runs at 1 nHz while gated off, so a clocked
       period holds about 57 time points instead of 80.
       The model's charge rows read the model's packet deck as a short bench of their own, so the sink
       fault no longer reruns the model bench. The README gives CI's CPU time and its share by bench,
       59.8 min in the clean-clone run of commit 5fc50b6, 32.7 min of it in the whole bench.
     - .ci/run under /usr/bin/time, the whole bench's CPU a period, the model_charge fault

5 Review of the plan beyond the specification
=============================================

The plan for junction-referenced taps, programmable energy and an energy multiplier was reviewed by hand
calculation from the device characterisation, the divider logs and the routed netlist. The four findings
below concern the taps and settings, which are built. The two on the multiplier's power and register
widths wait for the multiplier. The benches named under Covered by ran in the clean-clone run of
commit 7e299ee, on the drawn core, except the settings' loop margins and generator drops, which stand
on the pending list (loops_settings, divider_settings).

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - With one threshold-tracking diode and two V_EB fractions in the divider, either the divisor log
       had to absorb 0.213 V at -20 C or the generators stopped following V_X, and the numerator current
       spanned about 3000 times over corners and temperature.
     - fatal
     - Every generator and log device keeps its threshold content. The junction term enters as a source
       shift of the anti-log, which stands in for the first generator, because a shift of G1's source
       left G1 no V_SD against the log loop's node x1. Both generators and the divisor log share the fed
       tap vg2, so the loop carries fixed currents at every temperature.
     - divider (the default's generator V_SD), core, loops at the default setting
   * - 33
     - With fixed devices the 25 C current moved 8 times up at 0.2 eV and 17 times down at 0.45 eV,
       past the loop's carrying capacity at 70 C and below the log OTA's compensated current at -20 C.
     - serious
     - Each setting switches the generator groups' ratio G1/G2 (1 at the default, 1/16 and 16 at the
       others), a PTAT term only, and holds I_DIV at 25 C within 15% of the default's 300 pA. The log
       loop's current is the generators' and no longer falls with temperature.
     - energy_setting at every corner, divider and loops at the default setting
   * - 34
     - A string across the junction drew its current from the pnp's base, up to 13 nA a square at ff
       and 70 C against 3.5 to 6.4 nA of base current, and a string narrow enough to spare it carried
       1.7 pA at ss and -20 C.
     - serious
     - The string hangs from a buffer that copies the base voltage onto its bottom node, and a second
       buffer drives the anti-log's source from the selected tap through one input device per tap, so
       no switch's gate current loads a tap. Both buffers' loops are opened at core pins.
     - loops (both buffers), startup (junction settle), divider
   * - 35
     - A three-point fit lands 5% to 11% above df V_EB0 / eta because eta rises with temperature, the
       emitter-on-vdd bias lowers the intercept by about 30 mV, and the first estimate of process spread
       was 0.3%.
     - moderate
     - V_EB is characterised as biased in the circuit (``make devchar``: 1.190 V at every hbt corner),
       df is 2/7 from a fit of the circuit, and the string's lower elements are longer to centre the
       default energy.
     - arrhenius and energy_setting at every corner, core

6 Review of the documents
=========================

The finding below is covered by ``make crossings`` on commit 1754b2a and by the rate row of the
clean-clone sign-off run of commit 7e299ee.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 38
     - OTA gain miss at 1.08 V and 70 C given at ff only; packet interval and slopes from the first
       core.
     - moderate
     - Miss stated at tt, ss and ff; interval from the rate row; slope table withdrawn.
     - crossing_ota_gain, rate_spread
