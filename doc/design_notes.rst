===================
Hebarr Design Notes
===================

1 Failures met while building
=============================

Each note gives what failed, its cause and the fix. Where the fix is still open, the note says so and the
figure stands on the pending list of the sign-off configuration.

1.1 Benches and simulator
-------------------------

**d_cosim in a second transient.** A deck that ran a second ``tran`` after ``set temp`` either hung or
warned of mismatched co-simulator input counts, because the Icarus process of d_cosim is not restarted.
The whole bench is therefore a command bench (``benches/whole.py``) that writes one deck for each
temperature and runs the three decks as separate ngspice processes.

**Time step too small at the bias pin.** The first whole and arrhenius runs stopped at a clock or clear
edge with "trouble with node ibias". The bench fed the pin from an ideal current source and 20 GOhm with no
capacitance, which leaves a node with nothing to integrate. The benches now give the bias source 1 pF of
line capacitance, as the microcontroller's bias line has.

**CPU time per clock period.** The first whole run took 1.46 s for each clock period at 70 C, about 200 time
steps a period. XSPICE devices make ngspice cut its truncation-error tolerance trtol from 7 to 1, and
reltol was 1e-4. With ``xtrtol=7`` and the default reltol of 1e-3 the same deck needs about 290 Newton
iterations a period, at 1.5 ms of device evaluation each.

1.2 Integrator
--------------

**Folding nodes at 28 mV.** An equal-size self-cascode set the NMOS cascode gate, so the folding nodes sat
far below 4 V_T. A self-cascode over six 0.15/10 devices now sets it, and the folding nodes sit at 131 to
144 mV over the three corners.

**Dead common-mode feedback.** The degeneration chain was connected with its pins out of order, so the
feedback had no effect and both outputs sat at 0.89 V. The pins were reordered.

**Bias at zero supply.** A bench stand-in of 20 nA at zero supply drove ibint negative and the operating
point failed. The stand-in currents now ramp with the supply.

**Trim mirror below 4 V_T.** The diode of the input common-mode trim mirror sat at 5 to 50 mV of V_DS at
typical and fast_hot, so the sink gain was off by up to three times and the summing-node common mode
moved by up to 50 mV. Long devices (0.15/10) fix slow_cold. Typical and fast_hot are still open.

**Common-mode feedback range.** The degenerated difference-difference pair saturates beyond about 0.2 V on
each output, because triode PMOS degeneration reaches only 24 to 72 MOhm, so the tail current times the
degeneration is 0.06 to 0.18 V. At v_d = 0.6 V the output common mode rises by about 146 mV at slow_cold,
one output runs out of headroom, and gain and linearity fail. Three attempts were recorded: 20 devices
(+28 mV of common-mode drift at v_d = -0.34 V), driven pairs (97 mV offset, reverted) and 60 devices
(+146 mV at -0.65 V, 28.2% linearity at slow_cold). Holding 0.3 V on each output needs about 120 MOhm at
2.5 nA. The fix is open.

**Packet step.** The packet step measured 0.470 V at typical against 0.407 V for 2 Q_P / C_F. The input
common-mode loop, whose tail is I_DIV, is overdriven by the packet source and sink mismatch during each
packet and recovers at I_DIV afterwards. The fix is open.

**Supply current.** The integrator draws 170 nA without the packet currents against a budget of 150 nA,
because the OTA alone takes 120 nA.
