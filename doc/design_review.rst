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
     - power (logic part not built yet)
   * - 9
     - A 32-bit count saturates after 69 days at the fast corner.
     - minor
     - A 40-bit count, with the limit compared against count[39:24].
     - logic bench saturation case (not built yet)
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
