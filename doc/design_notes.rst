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

**Operating point of the whole bench.** Every whole run fell back to a transient operating point, and the
-20 C run at slow_cold then stopped 13.5 us in with "trouble with node ibias". d_cosim reads every
sequencer output as 0 until Icarus first runs, which is after the operating point, so clear was low there
and the integrator had no DC feedback. The wrapper now brings clear out inverted and the bench's bridge
inverts it back, so clear is high at the operating point as it is in reset. The comparator's NOR latch is
bistable while the clock is low, and gmin and source stepping ended near its metastable point, so the
bench starts it holding a decision (an ``.ic`` on its state, see Gmin left on every node below). At
fast_hot and -20 C the stepping also left the numerator log loop with x1 0.2 V below its working point. A
nodeset puts x1 at the generator's drop below vdd, 95 mV at -20 C and about 1.2 mV/K more above that. In
scratch runs of the whole deck the operating point then converged at all three corners and temperatures,
and the startup and power benches converged at every corner. The power bench steers the latch and x1 with
nodesets, because an ``.ic`` on the latch made its operating point fail at slow_cold. With the 0.3/0.5 um
comparator pair the start-up run at slow_cold stopped at 28.6 us with a time step too small at ibias while
the supply rose in 10 us. It runs through with a 20 us ramp, which the bench now uses.

**False packets.** The comparator samples v_d at the rising edge that ends a packet, while the integrator
still carries the packet's transient. With the 2/0.5 um input pair the kickback at each edge moved the
summing nodes' common mode by up to 66 mV on its own, and the first whole runs stalled at the first clock
edges under the default reltol (scratch run at typical, trouble at the taps' mirror). At fast_hot the
packet sink outruns the integrator OTA and the summing nodes leave virtual ground during each packet (sump
fell from 0.66 V to 0.18 V at -20 C), so v_d at the edge that ends the packet read up to 0.6 V low and a
second packet started with v_d at +0.41 V. The input pair is now 0.3/0.5 um, and the sequencer drops the
decision taken at the edge that ends a packet. The 1 us step limit is removed and reltol is back at its
default, and in the typical sign-off run every packet was decided with v_d between -22 mV and -6 mV.

**Time step too small at fast_hot.** Under the default reltol the fast_hot runs stop about 3 us after the
first packet ends (trouble at ibias at -20 C and at clk at 70 C), while the summing nodes return to
virtual ground. The fast_hot runs keep reltol 1e-4. The cause is in the integrator and the fix is open.

**CPU time per clock period.** With ``xtrtol=7`` and the default reltol each period takes about 65 time
points and 240 Newton iterations, at about 2 ms of device evaluation each. Most of the time points follow
the two clock edges, where ngspice restarts from a small step after each breakpoint and at most doubles
it. A longer clock edge (15 ns) gave fewer time points but more iterations, KLU gave no gain and a larger
vntol changed nothing. The sign-off runs (``signoff sim signoff/hebarr.toml whole --corner CORNER``, three
runs sharing the machine with other work) took the CPU times below.

.. list-table::
   :header-rows: 1

   * - Corner
     - CPU at -20 C
     - CPU at 25 C
     - CPU at 70 C
     - Seconds a period
   * - typical
     - 431 s
     - 155 s
     - 46 s
     - 0.41 to 0.52
   * - slow_cold
     - 1373 s
     - 484 s
     - 90 s
     - 0.53 to 0.57
   * - fast_hot (reltol 1e-4)
     - 263 s
     - 156 s
     - 61 s
     - 1.03 to 1.44

The slow_cold -20 C run needs 2400 periods for its two packets (73.1 ms), and the whole bench at three
corners took 51 minutes of CPU, against a budget of about 40 minutes. A scratch run of the typical -20 C
deck alone took 0.37 s a period. The 0.25 s a period that the budget needs is not reached, and the fix is
open.

**Packet step against the sump sink.** The whole bench prints the settled packet step, taken from lines
fitted to the later half of the idle stretch on each side of a packet, against 2 Q_snk / C_F. Q_snk is the
charge of the sump sink's switch (xqk5) over the packet, and C_F is measured on a copy of the feedback
capacitor in the bench (3.00, 3.30 and 2.70 pF at typical, slow_cold and fast_hot). The sign-off runs gave
the figures below. The -20 C figures are left out, because the first packet there follows the release of
clear too closely for a settled stretch before it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step at 25 C
     - 2 Q_snk / C_F at 25 C
     - Step at 70 C
     - 2 Q_snk / C_F at 70 C
   * - typical
     - 0.467 V
     - 0.528 V
     - 0.484 V
     - 0.549 V
   * - slow_cold
     - 0.387 V
     - 0.385 V
     - 0.405 V
     - 0.403 V
   * - fast_hot
     - 0.561 V
     - 0.705 V
     - 0.601 V
     - 0.776 V

At slow_cold the two agree within 0.4%. At typical the step is 12% short and at fast_hot 20% to 23%. The
sump sink carries 26 nA at typical and 25 C, and 31 nA to 34 nA at fast_hot, against 20 nA. If the count
follows the charge balance of sump alone, the idle slope between packets is short of 2 I_DIV / C_F by the
same fraction. Both belong to the integrator and are open.

**I_DIV at +3 sigma.** The divider's mismatch row gave a sigma/mean of 6.5% over 30 samples at 25 C, so +3
sigma is about +20%. ``make whole_plus3sigma`` runs the whole bench at fast_hot with a 0.2/8 um copy of
the 2/8 um anti-log output device beside it, which adds 20.2% of I_DIV on sump at 70 C, and is not part of
CI. The run below was made with ``make whole_plus3sigma PLUS3SIGMA_OUT=build/w/whole``, and the nominal
figures come from the fast_hot sign-off run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - +3 sigma
   * - Idle slope at -20, 25 and 70 C
     - 67.6, 439 and 1675 V/s
     - 80.0, 495 and 1918 V/s
   * - Packets at -20, 25 and 70 C
     - 2, 4 and 4
     - 2, 4 and 4
   * - Periods between packets at 70 C
     - 10 to 13
     - 9 to 11
   * - v_d after the first packet at 70 C
     - -0.41 V to +0.51 V
     - -0.45 V to +0.52 V
   * - Smallest output headroom
     - 52.6 mV
     - 62.1 mV
   * - Line residual
     - 2.39%
     - 0.55%

The packet loop still removes the charge, since v_d returns below the threshold between packets and no
output reaches a rail. The slope rises by 12.8% to 18.3%, less than the 20.2% added at the output device,
and that difference was not studied.

**Time step too small after 16 ms.** Every -20 C whole run with a clock period of 30.5176 us stopped at a
rising clock edge between 15.7 ms and 19.5 ms with a time step of about 1e-18 s, whatever the
integration method, reltol, gmin, rshunt, minbreak, clock edge or comparator node capacitance. The
step is at the resolution of a double near 17 ms, so a breakpoint could not be reached. With the period
and edges set to binary fractions of a second (2^-15 s and 2^-29 s) the same run reached its second
packet at 26.6 ms. The clock of the whole bench is set that way.

**Packet guard.** The idle slope trimmed 40 us at each packet edge, which left no stretch at fast_hot, where
packets come every other period. The guard is now 8 us, a quarter period.

**Power-up glitch taken as ramp.** The arrhenius bench at 1.08 V measured 57,600 V/s at -20 C, because
v_d reached 0.28 V during power-up while clear was still high and the slope was taken from the first
crossing. Every ramp is now measured from the release of clear.

**Repeated time points.** ngspice writes some breakpoints twice, which the table reader refused. It now
keeps the later of two equal time points and still refuses time that runs backwards.

**Voided ota runs.** The ota bench printed no common-mode margin where the loop has no gain, and the
follow-on lines then raised ngspice errors, which void the gain and the differential margin as well.
The bench now prints each figure as it is measured and guards the lines that need a missing one.

**Divider bench from zero supply.** The divider bench started its supply and bias from zero, so every
node of the core began without current. At slow_cold, and at ss with bcs passives and with 1.32 V,
gmin and source stepping failed and the run began from a transient operating point. The bench now
applies a steady supply and the bias source of the other benches (20 nA with 20 GOhm and 1 pF), and
its operating point converges at typical, slow_cold and fast_hot. Power-up stays with the startup
bench.

**Temperature option in the characterisation.** ``option temp=$temp`` in a loop variable named temp gave
"bad type given for option temp". The loop variable was renamed and the temperature is set with
``set temp``.

**Gmin left on every node.** The whole bench at fast_hot and -20 C ramped at 72.3 V/s, 12.6% above the
arrhenius bench. Dynamic and true gmin stepping failed in its operating point, source stepping then
completed, and after that path ngspice keeps its gmin of 1 pS from every node to ground for the whole
run. That conductance drew current from the tap vg1 and raised I_DIV. The failure came with the bench's
``.ic`` on the latch node state_b. Scratch operating points of the whole decks, with the transient cut to
40 us, gave the results below.

.. list-table::
   :header-rows: 1

   * - Start of the latch
     - Result
   * - ``.ic`` on state_b
     - gmin stepping failed at fast_hot and -20 C, source stepping completed
   * - Nodesets on state_b and state, with or without the other latch nodes
     - Dynamic gmin stepping completed everywhere, but it picked the latch state, and at typical and
       70 C the latch ended balanced (state = state_b = 0.48 V)
   * - ``.ic`` on state_b, nodesets at the typical converged levels of the taps, cascode bias and
       integrator outputs
     - gmin stepping still failed at fast_hot and -20 C
   * - ``.ic`` on state_b, nodesets on every node at the converged state of fast_hot and -20 C
     - Converged at once, without stepping
   * - ``.ic`` on state at vdd, the same decision
     - Dynamic gmin stepping completed at typical, slow_cold and fast_hot, at -20, 25 and 70 C, with
       below high

The bench now holds state at vdd, since a full set of nodesets would have to follow every corner. The
bench logs of every whole run are checked by ``measure/hebarr_spice.py``, which fails a run on a failed
stepping or a transient operating point. ``signoff sim signoff/hebarr.toml whole --corner fast_hot`` on
commit 8d7534f then gave an idle slope of 64.57 V/s at -20 C, against 64.23 V/s from
``signoff sim signoff/hebarr.toml arrhenius --corner fast_hot --at vdd=1.32`` on the same commit
(+0.53%), and a line residual (the function figure) of 0.50% at fast_hot, against 4.88% before. The
arrhenius ramp there is 0.24% below 2 I_DIV / C_F.

**Comparator input past the supply.** The comparator bench built v_d from a B-source ``pwl``, which
extends its last segment past its last point, so v(inp) reached 3.16 V on a 1.2 V supply during the
seventh decision and the printed kickback was 91 mV. A PWL voltage source now holds the last value. Over
ten edges the kickback is 0.21 to 0.27 mV differential and 0.15 to 0.33 mV common mode at the three
corners.

**Latch held balanced by long steps.** In the power bench at slow_cold, with a 1 us step limit, the
comparator's latch sat at latch_p = latch_n = 0.555 V for whole half periods and drew 0.9 to 1.9 uA
(section 1.4). Gear integration with a step far longer than the latch's regeneration time damps its
unstable mode, so a balanced latch stays balanced in the simulator while the circuit would resolve. It
is an artefact of the step, not a fault of the comparator. Every bench that clocks the comparator now
includes ``benches/include/clock.inc``, which bounds the step for 50 ns after each rising edge, at first
at every edge and now where the comparator's input is near zero (see below). The comparator bench follows its seven checked decisions with v_d = 0, +10 uV and -10 uV,
and prints the decision time, from the rising clock edge until the latch nodes are vdd/2 apart, so one of
them has passed vdd/2. A latch that does not resolve within the half period reads the whole half period
(15.26 us), which is printed as a figure and does not void the run. The runs
``signoff sim signoff/hebarr.toml comparator --corner CORNER`` on commit de00085 gave the figures below.
The mean supply current is taken over each of the ten clock periods.

.. list-table::
   :header-rows: 1

   * - Corner
     - Decision time at 0
     - At +10 uV
     - At -10 uV
     - Mean supply current
   * - typical
     - 8.56 ns
     - 6.78 ns
     - 6.80 ns
     - 1.49 to 2.01 nA
   * - slow_cold
     - 12.76 ns
     - 10.68 ns
     - 10.70 ns
     - 0.91 to 1.40 nA
   * - fast_hot
     - 7.26 ns
     - 5.78 ns
     - 5.80 ns
     - 9.43 to 11.70 nA

The latch resolves within 13 ns at slow_cold, and no period draws more than 1.4 nA there.

**Operating points of the deck benches.** Every deck bench's log was searched for 'gmin stepping
failed', 'source stepping failed' and 'Transient op started' after ``signoff sim signoff/hebarr.toml
BENCH --corner CORNER`` on commit 8d7534f (the divider with ``--samples 0``), and the core's after
``signoff sim signoff/core.toml core --corner CORNER``. Each deck's operating point converged, directly
or with dynamic gmin stepping, at every corner where it runs, so no bench needed a change. The table
lists the runs.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corners
     - Operating points
     - Result
   * - arrhenius
     - typical, slow_cold, fast_hot, each at 1.08, 1.2 and 1.32 V
     - 3 temperatures in each run
     - clean
   * - supply
     - typical, slow_cold, fast_hot, at 25 C
     - 2 supplies in each run
     - clean
   * - divider, ota, loops, startup, packet, noise
     - typical, slow_cold, fast_hot
     - 1 to 3 in each run
     - clean
   * - linearity
     - slow_cold
     - 1
     - clean
   * - comparator
     - typical, slow_cold, fast_hot (commit de00085)
     - 1
     - clean
   * - core (core configuration)
     - typical, slow_cold, fast_hot
     - 3 temperatures in each run
     - clean
   * - whole
     - typical, slow_cold, fast_hot (commit 8d7534f, see below)
     - 3 decks each
     - clean

**Whole bench with bounded steps.** With ``benches/include/clock.inc`` every clock period holds about 500
time points instead of about 65, because each of the 100 breakpoints after a rising edge restarts the
step small. The figures below come from ``signoff sim signoff/hebarr.toml whole --corner fast_hot`` and
``--corner slow_cold`` on commit 8d7534f. At typical, the three decks were framed by the bench's own
edits with the sign-off header and netlist of that corner and run one at a time with ngspice, to stay
within three simulator processes, and ``measure/post.py whole`` took the figures from their tables. The
slow_cold run reached the bench's 60 min time-out before its -20 C deck finished (about 60 min of CPU, at
an estimated 2000 of its 2400 periods), so slow_cold has no function or packet figure, and its 25 C
and 70 C columns below were measured from the tables that the run left.

.. list-table::
   :header-rows: 1

   * - Corner
     - Idle slope at -20, 25, 70 C
     - Packets
     - Headroom
     - Function (line residual)
     - CPU a period
   * - typical
     - 16.20, 124.9, 608.5 V/s
     - 2, 4, 4
     - 396 mV
     - 4.29%
     - 1.77, 1.73, 1.81 s
   * - slow_cold
     - not finished, 40.29, 222.1 V/s
     - not finished, 4, 4
     - 355 mV at 25 and 70 C
     - not measured
     - more than 1.5, 1.77, 1.71 s
   * - fast_hot
     - 64.57, 414.5, 1648 V/s
     - 2, 4, 4
     - 430 mV
     - 0.50%
     - 1.98, 2.06, 2.55 s

The typical decks took 1397 s, 548 s and 131 s of CPU, and the fast_hot decks 458 s, 236 s and 90 s. At
every corner the run is four to seven times over the aim of 0.25 s a period, and the slow_cold run no
longer fits the bench's time-out. The logs of all nine decks show no failed stepping, the slow_cold -20 C
deck's included. The packet step lies within -0.6% and +1.3% of 2 Q_snk / C_F at typical and fast_hot.

**Step bound gated to near-balanced decisions.** The bound at every edge made the whole bench too slow
for CI. A scratch copy of the whole deck at slow_cold and -20 C, run for 4.2 ms (about 130 periods),
took 0.42 s a period without a bound (59 time points a period), 1.79 s with breakpoints every 0.5 ns for
50 ns, 1.27 s with breakpoints every 0.9 ns (the widest spacing that still holds the step under 0.5 ns,
because ngspice starts each step after a breakpoint at a tenth of the gap and at most doubles it) and
0.88 s with 0.9 ns over 25 ns. The slow_cold run needs about 3000 periods at -20 C, so every choice with a
bound at each edge puts the whole bench alone past CI's CPU budget. The balanced latch is only at risk
where the comparator's input is near zero, so the clock include now runs an XSPICE square oscillator of
1.8 ns with 0.45 ns edges for 50 ns from each rising edge at which the differential input lies within
10 mV of zero, and each clocked bench names that input. Its corners keep every step at 0.45 ns or less
there, about 210 time points a decision, and other decisions take the long steps. At slow_cold the
comparator bench resolves 0 and +-10 uV in 11.3, 10.3 and 10.3 ns with the gated bound (``signoff sim
signoff/hebarr.toml comparator --corner slow_cold`` on commit caf1278, as every gated run in this paragraph),
against 12.8 and 10.7 ns with a bound at every edge, and its
larger decisions stay correct. The whole bench at fast_hot gave 64.86, 416.1 and 1654 V/s and a line
residual of 0.501% with the gated bound, against 64.57, 414.5 and 1648 V/s and 0.503% with a bound at every
edge, at 0.91 to 1.09 s a period against 1.98 to 2.55 s. Its -20 C slope lies 1.0% above the arrhenius
bench's 64.23 V/s. The model bench at typical took 194 s of CPU against 382 s, and the power bench's
analog run 43 s against 74 s, with the same figures.
In the clean-clone run of ``.ci/run`` on commit 7b1c61a the comparator bench's zero input at fast_hot
resolved in 51.6 ns with the gated bound, against 7.3 ns with a bound at every edge. The exactly balanced
latch leaves the bounded 50 ns before it resolves, and then resolves within the next steps. Inputs of
+-10 uV resolve in 5.6 to 5.8 ns there, so the figure marks a simulator limit at an input of exactly
zero, not a slow latch.

**Breakpoints of the window source.** The gated bound first took its 50 ns window from a pulse source
with 0.1 ns edges. Its corners are breakpoints whether the oscillator runs or not, and after each one
ngspice restarts the step at a tenth of the last and at most doubles it. A scratch copy of the whole deck
at slow_cold and -20 C, run to 3.1 ms with the sign-off header and netlist of that corner, held 79.9 time
points a period after its first millisecond, 17 of them between 50 and 100 ns after each rising edge,
where the window's falling corner had cut the step. The window is now computed from the time in the
B-source that gates the oscillator, which sets no breakpoint. The same deck then held 56.6 time points a
period, about 31 after the rising edge and 24 after the falling edge, nearly all of them the regrowth
of the step from the clock's corners. Its CPU time moved with the machine's load by up to a third
between repeated runs, so the time points are the figure to compare. On commit 6afca08 the comparator
bench at slow_cold resolved 0, +10 uV and -10 uV in 11.4, 10.2 and 10.3 ns, the whole bench at fast_hot
gave 64.88, 416.2 and 1655 V/s with a line residual of 0.534% at 0.82 to 1.17 s a period (1.14 to
1.60 s in the clean-clone run of 876052b), and the power bench at typical gave 409.2 nW as before.

**Time step too small at a decision.** The first clean-clone run of ``.ci/run`` with that window (commit
d4a00b5) stopped the whole bench's slow_cold -20 C deck at 75.63 ms, 5.3 ns after a rising edge, with
"Timestep too small ... cause unrecorded", while the latch regenerated from v_d = 12 mV with steps of
1.3 ns. The gate was off there, so the only breakpoints near that edge were the clock's own and the
oscillator's, which at its 1 kHz gated-off rate toggled every 0.5 ms at times rounded from its phase.
Three scratch runs of that deck, one ngspice process each, settled it. As committed it failed again at
the same time point. With the old pulse window it reached its second packet, and so did it with the
oscillator's gated-off rate at 1 nHz, which never toggles between windows, with 28% fewer time points
than the old window (157143 against 217601 rows). The oscillator now runs at 1 nHz while gated off. The
fix removes a source of rounded breakpoints, but a decision outside the bound still runs on long steps,
and a whole run that meets such a failure again stops with an error and fails CI.
The clean-clone run of ``.ci/run`` on commit 5fc50b6 passed, and its whole bench took 32.7 min of CPU
for its nine decks (54 min in the clean-clone run of 5495345), 13.8 min of it in the slow_cold -20 C
deck at 0.32 s a period.

**Exactly balanced input at fast_hot.** With the 1 nHz oscillator the comparator bench's input of exactly
zero at fast_hot stayed balanced for the whole high phase (15.26 us) where it had resolved in 51.6 ns.
The old window's falling corner cut the step just after the bound ended, and no corner does now. Inputs of +-10 uV resolve in 5.5 ns there, and
at slow_cold 0, +10 uV and -10 uV resolve in 11.0, 10.3 and 10.3 ns (``signoff sim signoff/hebarr.toml
comparator --corner CORNER`` on commit 5fc50b6). A symmetric latch with an exactly zero input resolves in
simulation only from numerical residue, so the figure is printed and judged by no row. The whole and
power benches hold no input at exactly zero.
The model bench's offset deck, whose input steps by 0.25 mV a period, gave -0.125 mV at typical in the
clean-clone run of 5fc50b6 where it gave -0.76 uV before, because the decision at its centre step, an
input of a few microvolts, changed side. model_slope and model_week moved by 0.01 percentage points or
less.

**Bound at every edge against the gated bound.** The power bench at slow_cold was run once from a
scratch copy of the project whose clock include bounds the step at every rising edge, and once as
committed (``signoff sim signoff/hebarr.toml power --corner slow_cold`` on commit 1a57e56). Both gave an
analog power of 260.01 nW, with a largest half-period mean of 236.99 nW against 236.97 nW, and took 85 s
and 55 s of CPU for the analog run.

**Tolerance check.** Each bench was rerun once at the corner where its locked figure lies closest to its
limit, with reltol ten times tighter than its own, from a scratch configuration under build/ whose decks
add ``.option reltol=...`` at their end. The figures before come from the runs of the operating-point
table above, and the mismatch figure from ``signoff sim signoff/hebarr.toml divider --corner typical``
with its 30 samples, on commit bbf8ca8. The runs after were made on commit bbf8ca8.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - reltol
     - Figure
     - Before
     - After
   * - arrhenius
     - fast_hot
     - 1e-3 to 1e-4
     - Energy at 1.08 V and 1.2 V
     - 0.26979 and 0.27063 eV
     - 0.26979 and 0.27063 eV
   * - supply
     - fast_hot
     - 1e-3 to 1e-4
     - Slope change
     - 0.722%
     - 0.724%
   * - divider
     - typical
     - 1e-4 to 1e-5
     - Mismatch, sigma/mean
     - 8.0005%
     - 7.9999%
   * - ota
     - fast_hot
     - 1e-4 to 1e-5
     - Gain, phase margin, common-mode margin
     - 60.920 dB, 76.788 and 63.528 degrees
     - 60.920 dB, 76.788 and 63.528 degrees
   * - ota
     - slow_cold
     - 1e-4 to 1e-5
     - Common-mode margin
     - 57.913 degrees
     - 57.913 degrees
   * - linearity
     - slow_cold
     - 1e-4 to 1e-5
     - Error
     - 1.155%
     - 1.142%
   * - loops
     - fast_hot
     - 1e-3 to 1e-4
     - Phase margin
     - 64.458 degrees
     - 64.458 degrees
   * - startup
     - slow_cold
     - 1e-4 to 1e-5
     - Settling time
     - 3.943 ms
     - 3.937 ms
   * - packet
     - slow_cold
     - 1e-4 to 1e-5
     - Sink current
     - 18.782 nA
     - 18.778 nA
   * - comparator
     - slow_cold
     - 1e-4 to 1e-5
     - Wrong decisions, decision time at 0
     - 0, 12.76 ns
     - 0, 12.86 ns
   * - core (core configuration)
     - fast_hot
     - 1e-4 to 1e-5
     - Energy
     - 0.26903 eV
     - 0.26899 eV

No figure moved by more than 1.2% of itself. Two runs gave no figure, because their operating point
failed gmin stepping at the tighter reltol: the arrhenius bench at fast_hot and 1.32 V (reltol 1e-4), and
the whole bench at fast_hot (reltol 1e-5) at -20 C and 25 C, whose -20 C deck also stopped at 2.28 ms
with a time step too small. The whole bench at slow_cold was not rerun, since it takes over an hour of
CPU.

**CI over its CPU budget on a slower machine.** A clean-clone run of ``.ci/run`` on commit 2966548, on an
8-core Xeon at 2.0 GHz, passed but took 137.9 min of CPU against the budget of 100 min, where the
clean-clone run of 7e299ee took 71.2 min with the same benches on another machine. Two runs of e7b6885
on the same machine took 133.7 and 142.5 min. The cause is the machine's speed, not one bench: the whole
bench grew from 21.7 to 45.0 min (0.84 to 2.12 s a clock period) and the rest of the hebarr run from
47.0 to 88.1 min. It is not mended. Meeting the budget on such a machine needs about 38 min of CPU
less, more than four fifths of the whole bench's share, and the item stands on the pending list as
ci_cpu.

1.2 Divider and taps
--------------------

**Three log loops cannot close.** With the anti-log source on vdd, any other source node must carry
I_DIV, and an OTA that drives such a node adds an offset of I_DIV / G_m that changes with temperature.
The anti-log now plays the part of the first generator, the divisor log is a source follower and the
numerator log is the one loop closed by an OTA, so I_DIV = I_A(vg1) I_1 / I_2.

**Fraction of a diode drop.** The characterisation gave V_X / eta near 0.45 V, so the fraction c of 0.47
from the plan gives too low an energy. The taps set an effective gate-source voltage of V_X / 3 at 0 K.

**Log OTA input pair in triode.** The inputs sit about 0.1 V below vdd, and the pair gave a 16 mV offset
at -20 C. Longer input stacks and narrower loads keep the mirror node high.

**Mirror ratio drifting with corner.** The 0.15 um sink devices' narrow-width effect moved the feed
ratio with corner and temperature. The sink is now a series stack of devices at the input width.

**Energy spread of 20% over process.** V_X differs between lengths. Every exponential device now uses
one L = 8 um unit.

**Residual of -6%.** The fed diodes were too sparse. Their density was raised to 5.7 nA a square.

**Errors of 20% to 60% at 70 C.** Gate-induced drain leakage and gate tunnelling of the log devices with
their drains at vss. Drain cascodes biased at vcas, from an NMOS follower, fix it.

**I_DIV 6% high with a pin dependence of 3.5%.** Gate tunnelling from g1 through a large output cascode.
A small 8/0.5 um self-cascode replaced it.

**Energy at the fast corner.** The drawn core gave 0.2580 eV at fast_hot with the summing nodes held at
vdd/2 (``signoff run signoff/core.toml``), against a minimum of 0.26095 eV. Between 25 C and 70 C it
gave 0.249 eV, against 0.265 eV between -20 C and 25 C. Every exponential device stayed in weak
inversion (g_m V_T / I_D of 0.78 to 0.82 at every corner and temperature), and the OTA levels and
cascode drains were the same as at typical, so the anti-log density suspected before was not the cause.
Five earlier attempts had not reached it: one unit length everywhere, a shorter first generator,
shorter string elements, four times the anti-log area and a larger PTAT lift of the taps.

The cause was the spanning string. It hangs beside the fed stack from vbot and shares the fed sink
current with it. The string's share grows with temperature as the fed diode drop V_D falls, and V_D is
smallest at ff (137 mV at 70 C). At fast_hot the string took 8% of the fed current at -20 C and 30% at
70 C, so the fed unit current fell by 21% over the range and vg2 and vg1 followed. The 16-fold string
elements also sat at a V_SD of 2 V_T (59 mV) at 70 C, outside saturation, which moved vg1 up by a
further 2.7 mV or so. Both effects cut I_DIV at 70 C only.

The string unit is now 0.5/8 um, a quarter of the fed unit, and the fed sink is four series devices
instead of seven (10 nA instead of 5.7 nA). At fast_hot the string now takes 2.6% of the fed current at
-20 C and 11% at 70 C, the fed unit current falls by 4.9% and the 16-fold elements sit at 2.6 V_T.
G1 was narrowed to 1.1 um to hold I_DIV. The anti-log and replica halves are now 2/16 um, the same W/L
as before, which raised the energy at fast_hot by about 0.003 eV and moved typical and slow_cold by less
than 0.001 eV. Why the longer anti-log helps is not known. ``make devchar PROCESS=tt`` (and ss, ff)
gives the 2/16 um device the unit's V_X within 0.5 mV at all three processes, so it is not a V_X offset.
The same characterisation puts G1 at 1.1/8 um 1.6, 0.6 and 3.3 mV below the unit's V_X at tt, ss and
ff, which is why each narrowing of G1 lowered the energy at fast_hot.

The attempts are listed below. The scratch rows are plain ngspice runs of the core bench on copies of
the schematic deck that ``signoff sim signoff/core.toml core --corner CORNER --schematic`` writes, with
the change made in the copy. The other rows are on the extracted core, from
``signoff sim signoff/core.toml core --corner CORNER``.

.. list-table::
   :header-rows: 1

   * - Change
     - Core
     - typical (eV)
     - slow_cold (eV)
     - fast_hot (eV)
   * - None
     - schematic, scratch
     - 0.2973
     - 0.3261
     - 0.2573
   * - Fed stack of 2 + 2 units
     - schematic, scratch
     - 0.2936
     - 0.3227
     - 0.2555
   * - Fed stack of 1 + 1 units
     - schematic, scratch
     - 0.2860
     - 0.3163
     - 0.2482
   * - Fed sink of five devices (8 nA)
     - schematic, scratch
     - 0.2979
     - 0.3261
     - 0.2602
   * - String unit 1/8 um
     - schematic, scratch
     - 0.2995
     - 0.3277
     - 0.2613
   * - String unit 0.5/8 um
     - schematic, scratch
     - 0.3004
     - 0.3277
     - 0.2637
   * - String unit 0.5/8 um, fed sink of four devices
     - schematic, scratch
     - 0.3009
     - 0.3280
     - 0.2670
   * - The same with G1 at 1/8 um
     - extracted
     - 0.3002
     - 0.3265
     - 0.2661
   * - The same with anti-log and replica halves at 2/16 um, G1 at 1.2/8 um
     - extracted
     - 0.3017
     - 0.3272
     - 0.2695
   * - The same with G1 at 1.1/8 um (kept)
     - extracted
     - 0.3014
     - 0.3266
     - 0.2690

Three more scratch changes were dropped. Anti-log and replica halves of 0.3/1 um moved slow_cold up by
0.009 eV and fast_hot down by 0.004 eV. G1 at 1/16 um pulled slow_cold down to 0.318 eV, and G1 at
1/32 um with 1/2 um anti-log halves to 0.308 eV. A string unit of 0.5/16 um with G1 at 1/8 um or 1.4/16 um
gave a wrong operating point at slow_cold and -20 C, with the string collapsed to 9 mV across s2.

The kept core gives the energies below on the extracted core, from
``signoff sim signoff/core.toml core --corner CORNER --at vdd=VDD``. The aim was 0.268 eV to 0.345 eV.

.. list-table::
   :header-rows: 1

   * - Supply
     - typical (eV)
     - slow_cold (eV)
     - fast_hot (eV)
   * - 1.08 V
     - 0.3017
     - 0.3266
     - 0.2694
   * - 1.2 V
     - 0.3014
     - 0.3264
     - 0.2692
   * - 1.32 V
     - 0.3009
     - 0.3259
     - 0.2690

I_DIV on the extracted core is 188 pA at typical and 25 C and 2.22 nA at fast_hot and 70 C. With the
mismatch of 8.3% at fast_hot, three sigma take it to 2.77 nA.

**Line residual after the fast-corner fix.** The compression at 70 C had also straightened the typical
curve. With it removed, the core alone puts I_DIV at 25 C 3.26% below the Arrhenius line through -20 C
and 70 C on the extracted core, against 1.93% before on the schematic core (core bench currents). The
whole bench gives a line residual of 5.36% at typical on the extracted core, against a limit of 5%, with
slopes of 14.9, 112.3 and 548.4 V/s and 0.2994 eV (``signoff sim signoff/hebarr.toml whole --corner
typical``). About 2% of that is the dip at 25 C of the whole run noted in 1.5. The fix is open.

**Generator headroom at slow_cold.** The generators' V_SD is 73.7 mV (3.38 V_T) at slow_cold and
-20 C on the schematic core, against 4 V_T = 87 mV. It was 78.6 mV before the fed current was raised
for the fast corner, because the divisor logs now carry more current. The top device of the log OTA's
input stack fell from 3.86 V_T to 3.66 V_T in the same way. Their saturation factor cancels in
I_1 / I_2. A larger lift of the taps reaches 86.9 mV but lowered the energy at the fast corner. The fix
is open.

**ibint at slow_cold.** ibint is 5% low at slow_cold, against 2%. 1.4% of that is the bench's 1 GOhm
source leak, and the rest is the mirror in the cold. The fix is open.

1.3 Comparator and sequencer
----------------------------

**Previous decision returned for 5 mV.** A strong tail (1/0.5 um) made the integration shorter than a
nanosecond, and ngspice stepped over it. The tail is now 0.3/4 um, which gives a few nanoseconds of
integration.

**Hysteresis of 2.7 mV.** A NAND SR latch loaded the StrongARM outputs with a capacitance that depended
on the stored state. Inverters now buffer the latch outputs into a NOR SR latch, and the offset is within
0.5 mV.

**No d_cosim outputs.** The Icarus interface carries at most 32 bits a port, and a 42-bit output vector
gave no outputs and no message. The wrapper brings out packet, clear and count[15:0].

**Time step too small at a clock edge.** XSPICE devices make ngspice cut trtol to 1. The sequencer's
include sets ``xtrtol=7``.

**Sequencer path in lower case.** ngspice lowercases the sim_args path of d_cosim, so a project folder with
capitals would not load. The whole bench copies the compiled sequencer beside its decks and names it
without a folder.

**Kickback.** The 2/0.5 um input pair's gate charge stepped the integrator outputs, and through C_F the
summing nodes, at every clock edge, because the OTA cannot answer within the edge. Scratch runs of the
whole deck at fast_hot and 70 C compared pairs over the idle edges before the first packet. The
common-mode step at a falling edge was 66 mV with 2/0.5 um, 18 mV with 0.5/0.5 um, 20 mV with 0.3/1 um and
7 mV with 0.3/0.26 um, and the output headroom over the first 450 us rose from -123 mV to -33 mV (0.5/0.5
um) and -11 mV (0.3/0.26 um). The pair is now 0.3/0.5 um. Scaling the 5.5 mV of the 1 um2 pair gives about
14 mV of offset sigma, which moves the window and not the count. A 0.3/1 um pair was also tried, and its
slow_cold -20 C whole run stopped at 69.5 ms with a time step too small at a rising clock edge. The larger
excursions that remain come with the packets and are set by the integrator.

**Decision at the end of a packet.** The sequencer now ignores the decision made at the rising edge that
ends a packet, because the integrator outputs still carry the packet's transient there (see False packets
above). Packets can then come at most every third period, so the loop carries up to 6.7 nA, which is still
more than twice I_DIV at fast_hot and 70 C (2.4 nA at the anti-log output).

**Window at bcs.** The top of the v_d window is the comparator's threshold plus the packet step. The
threshold sits near zero (decisions between -22 mV and +5 mV in the typical and slow_cold runs), so the
bcs step of 0.452 V for 20 nA, and more with the sink excess, lies above the 0.45 V top. A threshold of
about -50 mV would fit both ends at bcs. An input pair of 0.45/0.3 um was tried for it at fast_hot and 70
C, and that run stopped with a time step too small at 254 us, as the symmetric pair did under the default
reltol, so no threshold figure was taken. The fix is open, and it also needs the sump sink at 20 nA.

1.4 Integrator
--------------

The integrator is split into four subcircuits so that the benches can open its loops at subcircuit pins.
hebarr_integrator_bias holds the reference diode, the NMOS reference, both cascode gates and the vcml,
vcm and vcmh taps of the four-diode string. hebarr_integrator_ota is the folded-cascode OTA with its CMFB.
hebarr_integrator_cmloop is the input common-mode loop, with separate sense and sink pins that
hebarr_integrator joins to sump and sumn. The figures below come from
``signoff sim signoff/hebarr.toml BENCH --corner CORNER --out build/w/integrator/BENCH`` on the schematic.

**Folding nodes at 28 mV.** An equal-size self-cascode set the NMOS cascode gate, so the folding nodes sat
far below 4 V_T. A self-cascode over six 0.15/10 devices now sets it, and the folding nodes sit at 131 to
144 mV over the three corners.

**Dead common-mode feedback.** The degeneration chain of the first CMFB was connected with its pins out of
order, so the feedback had no effect and both outputs sat at 0.89 V. The pins were reordered.

**Bias at zero supply.** A bench stand-in of 20 nA at zero supply drove ibint negative and the operating
point failed. The stand-in currents now ramp with the supply.

**CMFB input range.** A PMOS sense pair with its input on the gate needs vcmo + 0.3 V + V_SG + V_SD of
supply, which 1.08 V cannot give, so the first CMFB lost its gain above about vcmo + 0.12 V at slow_cold
(29.5 dB of OTA gain at v_d = 0.6 V). Triode PMOS degeneration would need about 100 devices of
0.15/10 um for each pair, and NMOS about 460, because a 0.15/10 um device in triode is 1.0 to 1.3 MOhm
(PMOS) or 0.26 MOhm (NMOS). The sense pairs now take their input on the n-well, with the gates on the
sense diode. The well input reaches both rails and moves the current by one e-fold in about 0.16 V, so a
pair splits 7 to 1 at 0.3 V and still has 44% of its centre gain there. A centre pair on vcmo (5 nA a
side) and two weaker outer pairs on vcml and vcmh (1.25 nA a side) hold the CMFB. With three equal pairs
the output common mode sat 7.5 to 11 mV low at v_d = 0, and with the centre pair alone it rose by 18 to
23 mV at v_d = 0.6 V and the gain there fell to 60.5 dB. The 0.15/10 um mirror load keeps the sense
diode at the level of cmfb. The ota bench results are listed below.

========== ============ ============ =========== ======================= =======================
Corner     Gain (dB)    Margin (deg) CM (deg)    CM level, v_d = 0 (mV)  CM level, 0.6 V (mV)
========== ============ ============ =========== ======================= =======================
typical    60.7         75.6         66.3        -3.7                    +11.4
slow_cold  60.2         75.8         59.3        -3.2                    +11.9
fast_hot   61.1         75.9         67.8        -4.8                    +9.7
========== ============ ============ =========== ======================= =======================

**Linearity at slow_cold.** The linearity bench gives 11.8% at slow_cold against 3%. The local slope rises
steadily from 4.81 V/s at 0.05 V to 5.29 V/s at 0.55 V. The well inputs have a body effect that is not
odd about vcmo, so the output common mode rises by about 15 mV from v_d = 0 to 0.6 V. The input loop then
removes that common-mode charge through sumn alone, which moves v_d by about twice the common-mode change.
Three arrangements gave the same rise of 14 to 18 mV (three equal pairs, the centre pair alone, and the
present weighting). The weighted pairs of the fourth CMFB, below, hold the level within about 4 mV and
bring the linearity to 1.16%.

**Test resistors.** The 14 kOhm rhigh resistors that gave the loops a test point are removed. The ota
bench builds the integrator from its subcircuits and opens the differential loop at the OTA inputs and the
common-mode loop at the sense pins, both of which are gates or wells. The n-well inputs draw 7 fA at
0.3 V of forward bias at slow_cold, so the break adds no load. The old injection across the resistors
reported 10 to 20 dB of common-mode loop gain at v_d = 0.6 V where the L and C break gives 64 to 82 dB.

**Input loop balanced 30 to 50 mV low.** The trim mirror of the first loop ran at I_DIV / 2, and a
0.15/10 um NMOS leaks 0.15 nA at zero gate voltage at typical and 70 C and 1 nA at fast_hot and 70 C,
more than I_DIV. The sink could not fall below about 2 nA at fast_hot and 70 C, and the pair balanced up
to 138 mV off vcmi. The loop now has a fixed 5 nA tail from ibint, PMOS cascodes on vcml on both halves,
and a sink on sumn of half the tail plus a PMOS copy of irep through a self-cascoded 1:1 NMOS mirror. The
pair therefore balances at vcmi whatever I_DIV is, and no NMOS runs below 2.5 nA. The pair balances
1.2 to 3.0 mV below vcmi at every corner from -20 C to 70 C, and 6.1 mV below at fast_hot and 70 C,
against 3.2 to 4.9 mV for the CMFB.

The loops bench opens the input loop at the sense pins of its pair, once with I_DIV from a second core
at the corner temperature and once with 10 pA, below the slow_cold figure at -20 C. The results are
listed below.

========== ================== ================= ==================== ============
Corner     Log loop (deg)     Input loop (deg)  Input loop, 10 pA    Crossover
========== ================== ================= ==================== ============
typical    85.0               90.1              90.1                 895 Hz
slow_cold  90.7               80.9              80.6                 585 Hz
fast_hot   81.0               91.0              91.0                 1.55 kHz
========== ================== ================= ==================== ============

The supply bench gives a slope change of 0.17% at typical, 0.31% at slow_cold and 0.29% at fast_hot,
against 7.24%, 6.60% and 3.79% with the first input loop.

**Loop sign.** The first cut of the new loop drove sumn from the vcmi half of the pair, which is positive
feedback. The loops bench showed a phase of -270 degrees at crossover, and the halves were swapped.

**Packet sink at 27 nA.** The four sink units sat with their drains at 0.5 to 0.9 V while the nbias diode
sat at 0.15 V, and the sink gave 27 nA at typical. A 2/2 um cascode on ncas holds the sink drains low, and
the NMOS reference is fed from a whole 10 nA unit. This gave 19.95 nA at typical, 18.4 nA at slow_cold and
24.7 nA at fast_hot.

**Packet sink off 20 nA at the extremes.** At idle the sink drains sat at 87 mV (slow_cold), 94 mV
(typical) and 111 mV (fast_hot), while the nbias diode sat at 236, 146 and 60 mV. The sink therefore ran
below the diode where the diode was high, and above it at fast_hot, where the diode sat below 4 V_T. The
diode now has its own cascode on ncas (2/2 um at 10 nA), so the diode and sink units see one drain level.
That cascode needs nbias above the drain level, so every unit of the diode, the sink and the pcas source
is made of 0.15/10 um devices in series (three for a 5 nA unit, six for the pcas source). The new
ndiode node first had no capacitance, and the startup bench at typical and the power bench at
slow_cold stopped with a time step too small at ibias. Its 1 fF wire load cured both. The attempts
are listed below, each from ``signoff sim signoff/hebarr.toml packet --corner CORNER --out
build/w/integrator2/pkN_CORNER``.

============================================ ========== ========== ==========
Diode and sink units                         typical    slow_cold  fast_hot
============================================ ========== ========== ==========
0.5/4 um, no diode cascode (before)          19.95 nA   18.4 nA    24.7 nA
0.15/10 um, 1/2 um diode cascode             21.9 nA    21.5 nA    24.7 nA
two 0.15/10 um in series, 1/2 um cascode     22.0 nA    21.7 nA    23.1 nA
two 0.15/10 um in series, 2/2 um cascode     20.7 nA    20.3 nA    22.2 nA
three 0.15/10 um in series, 2/2 um cascode   20.5 nA    20.2 nA    21.6 nA
============================================ ========== ========== ==========

With the last set the diode drain sits at 93, 98 and 103 mV (slow_cold, typical, fast_hot) against 85,
94 and 115 mV on the sink, and nbias at 334, 236 and 135 mV. The sink is 1.96, 1.98 and 2.06 times the
reference current, and the reference unit gives 10.4, 10.5 and 10.6 nA because its drain sits low, on
nbias. The fast_hot figure is still 8% high, and the fault is open.

**Operating points of the arrhenius bench.** With the second hebarr_core in the deck, four of the nine
runs started at -20 C from a transient operating point, and the fast_hot run at 1.32 V stopped at 47 us
with a time step too small at ibias. The same stop was seen at 78 us at typical and 1.32 V. Two faults
were found by running the deck with ``op`` alone. The second core's ibint and irep pins were held by
fixed sources at vdd - 0.3 V and vdd - 0.28 V, while the integrator's diodes hold them near vdd - 0.36 V
and vdd - 0.28 V. Both pins now load the same PMOS diodes as in the integrator (two 0.5/4 um units on
ibint, the self-cascoded 0.15/10 um pair on irep). This fixed every -20 C run, but slow_cold at 1.32 V
then failed at 25 C. That operating point also failed from nodesets on all 168 nodes at the transient
solution, so Newton could not meet the bench's reltol of 1e-4 even there. It converges with the default
reltol, which the bench now uses. At 1.32 V the slope ratios at reltol 1e-3 and 1e-4 agree within 0.06%
at all three corners. Every run now converges with dynamic gmin stepping, and none has a time step fault.
The same fault later appeared in the supply bench (slow_cold at 1.32 V) and the loops bench (typical)
when the 1 fF load on ndiode described above was added. A capacitor does not change the operating point,
so those operating points had been on the edge of convergence under reltol=1e-4. The supply and loops
benches now use the default reltol as well. The ota, packet and linearity benches keep reltol=1e-4 and
converge at every corner. The linearity bench is kept there because its figure moved from 10.3% to 9.4%
at typical under the default reltol, while the ramp slope moved by less than 0.01%.

**Ramp slope against 2 I_DIV / C_F.** The arrhenius bench measures I_DIV from a second hebarr_core whose
output is held at half supply and C_F from a reference cap_cmim ramped by 0.3 V, and prints the ratio of
each ramp slope to 2 I_DIV / C_F. The worst deviation of each run is listed below, from
``signoff sim signoff/hebarr.toml arrhenius --corner CORNER --out build/w/integrator2/v5_arrhenius_CORNER``
with the present cells.

=========== =========== =========== ===========
Corner      1.08 V      1.2 V       1.32 V
=========== =========== =========== ===========
typical     4.3%        3.7%        3.1%
slow_cold   5.1%        4.6%        4.0%
fast_hot    4.4%        4.3%        4.2%
=========== =========== =========== ===========

The ratios are 1.010 to 1.052, so every ramp still runs fast. The worst points are -20 C at typical and
slow_cold and 70 C at fast_hot. Most of the excess comes from the output common mode. A copy of the
typical 1.2 V deck run at 25 C with the common modes saved shows the output common mode rising by 3.5 mV
while v_d runs from -0.05 V to -0.30 V (596.4 mV to 599.9 mV), against 0.7 mV on the summing nodes. The
input loop returns that charge through sumn alone, which moves v_d by twice the common-mode change, so
2 x 3.5 mV over 0.25 V predicts 2.8% where 2.4% is measured. The ramp error and the linearity error have
this one cause. Splitting the trim current of the input loop between sump and sumn was considered and
not built, because any mismatch between two halves of a 2.5 nA trim enters the differential current
directly, and I_DIV is 7.6 pA at slow_cold and -20 C. The fourth CMFB, below, removes most of the
common-mode rise and brings the ratios within 1.2% below and 2.4% above 1.

**Linearity at typical and fast_hot.** At fast_hot the linearity measurement failed with "the ramp never
reaches 0.000207 V". There v_d sits at +5.7 mV before the release of clear and the ramp runs negative,
so the magnitude of v_d falls through zero before it rises, and a copy of the fast_hot deck with the
cells from before the packet sink change failed in the same way. The measurement now starts the ramp at
its smallest magnitude. From ``signoff sim signoff/hebarr.toml linearity --corner CORNER --out
build/w/integrator2/v3_linearity_CORNER`` the linearity error is 10.3% at typical, 11.8% at slow_cold and
8.1% at fast_hot, against 3%. The ota bench showed the same common-mode rise at every corner, which the
fourth CMFB, below, removes.

The other benches were rerun with the present cells, each from ``signoff sim signoff/hebarr.toml BENCH
--corner CORNER --out build/w/integrator2/vN_BENCH_CORNER``. The results are listed below.

================================ ========== ========== ==========
Figure                           typical    slow_cold  fast_hot
================================ ========== ========== ==========
ota gain_db                      60.7       60.2       60.7
ota phase_margin_deg             75.5       75.8       75.4
ota cm_phase_margin_deg          66.3       59.3       67.8
loops phase_margin_deg           70.6       80.6       64.6
supply slope_change_pct          0.35       0.43       0.09
startup settle_ms                0.44       2.57       0.23
power analog_nw                  304        249        406
================================ ========== ========== ==========

No run of these benches, of packet or of arrhenius logs a transient operating point or a time step
fault.

**Packet bench bias.** The packet bench fed ibint from a bench source of 20 nA with 1 GOhm beside it,
which drew another 0.87 nA from the integrator's bias diode at 0.87 V. The bench's sink then carried
20.46 nA at typical, while the whole circuit's sink carried 19.51 nA (``signoff sim signoff/hebarr.toml
whole --corner typical`` on commit 1b19c9b, the current of the sump steering device during a packet).
The packet bench now takes its bias and I_DIV from the core through hebarr_analog, with the clock idle.
``signoff sim signoff/hebarr.toml packet --corner CORNER`` then gives 19.52 nA at typical, 18.78 nA at
slow_cold and 21.19 nA at fast_hot. v_d also ramps with I_DIV in that bench, so it no longer prints a
step, and the settled step is the whole bench's. In the clean-clone sign-off run of commit 9401ee2 the
operating point of that bench failed at typical under the planted fault of a fifth sink unit, and a
transient operating point was used. The bench now starts the summing nodes, the outputs and vcm at half
supply, as the linearity bench does, and the faulted runs converge at all three corners while the
figures of the unfaulted runs are unchanged.

**Supply current.** The CMFB tails take 15 nA against 10 nA before, the input loop 10 nA plus I_DIV against
twice I_DIV before, and the NMOS reference 5 nA more. The integrator was already at 170 nA against its
110 to 150 nA budget. The power bench figures are in the table of rerun results above.

**Unequal outer pairs (fourth CMFB attempt).** The weights of the CMFB pairs were first swept with plain
ngspice operating points of the ota bench's open integrator, with v_d forced from 0 to 0.6 V in 0.1 V
steps (scratch decks under build/, not kept). With the vcml and vcmh pairs unequal and nothing else
changed, a vcmh pair twice as strong moved the balance at v_d = 0 by +36 mV and cut the rise only from
15.1 mV to 14.2 mV at slow_cold. The centre pair then sits off its own balance, and its curvature undoes
most of what the outer pairs add. A fixed tail unit into cmfb restores the balance at v_d = 0, and with
it a vcmh pair 1.5 times the vcml pair held the output common mode within 0.9 mV from v_d = 0 to 0.6 V
at slow_cold. The same weights gave a rise of 3.5 mV at typical and 4.7 mV at fast_hot. The even term
that a saturating pair adds falls roughly as 1/T in millivolts, while the body-effect term hardly moves
with temperature, so no weighting of the three pairs holds at both ends of the range.

**Weighted pairs with a vdd pair.** A fourth pair with its reference well on vdd sits far enough into
saturation that its even term changes little from -20 C to 70 C. The weights of the five tails were
found by a least-squares fit of the common-mode rise and of the balance level against the input loop, at
seven points of process, supply and temperature, and then rounded to 0.15 um wide devices. In units of
one 0.15/9.6 tail (1.25 nA at typical) they are 2 for the vcmo pair, 1.5 for vcml, 1.9 for vcmh, 0.3 for
vdd (a stack of four 0.15/7.8 devices) and 1 for the fixed unit into cmfb. The table below gives the
change of the output common mode of the final cell from v_d = 0, from the same operating-point sweeps at
each corner's models with the supply and temperature given, its level at v_d = 0 against the input
loop's own balance, and the rise of the first CMFB at v_d = 0.6 V.

=========== ====== ====== ========== ========== ========== ========== ===============
Corner      Supply Temp   CM, 0.2 V  CM, 0.4 V  CM, 0.6 V  Level      First CMFB, 0.6 V
=========== ====== ====== ========== ========== ========== ========== ===============
slow_cold   1.08 V -20 C  -0.16 mV   -0.50 mV   -0.57 mV   -0.53 mV   +15.1 mV
slow_cold   1.32 V 70 C   +0.27 mV   +1.12 mV   +2.75 mV   -2.53 mV   +15.0 mV
typical     1.2 V  25 C   +0.15 mV   +0.62 mV   +1.46 mV   -1.78 mV   +15.1 mV
typical     1.2 V  -20 C  -0.18 mV   -0.59 mV   -1.02 mV   +0.76 mV   +13.5 mV
typical     1.2 V  70 C   +0.39 mV   +1.57 mV   +3.91 mV   -3.82 mV   +16.2 mV
fast_hot    1.32 V 70 C   +0.33 mV   +1.30 mV   +2.83 mV   -1.25 mV   +14.6 mV
fast_hot    1.08 V -20 C  +0.00 mV   +0.03 mV   -0.28 mV   -1.38 mV   +15.3 mV
=========== ====== ====== ========== ========== ========== ========== ===============

At typical the level moves by 4.6 mV from -20 C to 70 C against the input loop, where the first CMFB's
moved by less than 0.1 mV and lay between -2.6 mV and +0.6 mV at all seven points. The vdd pair's offset
follows the temperature while the fixed unit does not. The level at slow_cold and -20 C was set close to
the input loop's, because the linearity row is taken there and the difference enters the first 50 mV
step.

**OTA gain at v_d = 0.6 V.** Once the common mode stopped rising, the gain at v_d = 0.6 V fell from 60.2
dB to 58.3 dB at slow_cold (``signoff sim signoff/hebarr.toml ota --corner slow_cold --out
build/w/cmfb/a4_ota_slow_cold``). The 15 mV rise had been lifting outn, and without it the NMOS cascode
on outn sat at a V_DS of 88 mV against 91 mV of saturation voltage, while the folding sink had 50 mV to
spare. A narrower NMOS cascode lowers the folding nodes, but the folding sink (1/8 um at 60 nA, 119 mV
of saturation voltage at typical) then runs short at typical. At L = 2 um the best widths gave 60.15 to
60.62 dB over the three corners, and 10/2 um NMOS with 10/2 um PMOS cascodes left the operating point of
the ota bench at typical unconverged. A 2/8 um folding sink lowered the gain everywhere and moved the
level at fast_hot to -21 mV. Cascodes on vcml instead of ncas moved the folding nodes too far with
temperature (0.12 V at slow_cold, 0.32 V at fast_hot). Cascodes of L = 4 um raise the gain at v_d = 0 by
about 2 dB. At 24/4 um the NMOS pair left the cascode in triode at slow_cold (52.9 dB), and 11/4 um NMOS
with 20/4 um PMOS balance the headroom. The results of ``signoff sim signoff/hebarr.toml ota --corner
CORNER --out build/w/cmfb/f5_ota_CORNER`` with the final cell are listed below, with the common-mode
levels against vcm, and the crossing from ``signoff sim benches/crossings.toml ota --corner fast_hot_low
--samples 0 --out build/w/cmfb/f6_ota_fast_hot_low``.

============ =========== =========== ============ ========== ============= =============
Corner       Gain at 0 V Gain, 0.6 V Margin (deg) CM (deg)   CM at 0 V     CM at 0.6 V
============ =========== =========== ============ ========== ============= =============
typical      63.4 dB     61.5 dB     76.6         63.3       -3.6 mV       -2.1 mV
slow_cold    64.7 dB     61.6 dB     76.7         57.9       -1.7 mV       -2.3 mV
fast_hot     61.7 dB     60.9 dB     76.8         63.5       -7.0 mV       -4.2 mV
fast_hot_low 60.5 dB     55.9 dB     76.4         61.4       -9.2 mV       -4.1 mV
============ =========== =========== ============ ========== ============= =============

At fast_hot_low the gain at v_d = 0.6 V is 55.9 dB against 53.6 dB before. Both output stacks still run
out of headroom there, because 1.08 V at 70 C leaves 0.24 V under and over the outputs for two devices
of about 0.12 V saturation voltage each. That holds at every process corner, so the miss at 1.08 V and
70 C stays open at tt, ss and ff (section 2).

**Soft rail at slow_cold.** With the common mode held, both outputs approached their rails together, and
v_d crept into a soft limit. The model bench failed at slow_cold with "the ramp does not flatten at a
rail before the end of the record" (``signoff sim signoff/hebarr.toml model --corner slow_cold --out
build/w/cmfb/f3_model_slow_cold``). A copy of its 25 C deck run to 40 ms showed v_d at -0.990 V at 28 ms
and settling at -1.008 V near 35 ms, after the end of the 31 ms record. The first CMFB let the common
mode rise by 43 mV at the rail, which clipped outn hard at vdd and left v_d flat at -0.993 V from 25 ms.
Two rail pairs now restore that behaviour. Each is a gate-input PMOS pair from a 5 nA tail, with a 1.5/2
um device on its output against a 0.15/2 um device on vss, so that it steers its tail into sense only
below about 0.1 V. The reference side dumps to vss, so the pairs leave the balance in the linear range
alone. A first version that sent the reference side into cmfb, with a fixed unit into sense to cancel
it, moved the level at fast_hot by 7 mV through the extra mirror current. A 5/2 um rail device against
0.5/2 um lowered the common-mode margin at slow_cold from 58.7 to 56.0 degrees, and the 1.5/2 um device
lowers it to 57.9 degrees. v_d now clips at -0.945 V at slow_cold, -1.076 V at typical and -1.217 V at
fast_hot (model bench), and the rail pairs take 10 nA.

**Linearity and ramp slope.** ``signoff sim signoff/hebarr.toml linearity --corner CORNER --out
build/w/cmfb/f5_linearity_CORNER`` gives 1.16% at slow_cold, against 11.8% before. Beyond the first step
the local slope stays within 0.7% of the mean there. At typical (6.29%) and fast_hot (7.27%) the error
is the first 50 mV step. The balance levels of the CMFB and the input loop differ by 1.8 mV at typical,
and the input loop removes that difference through sumn within the first step. At fast_hot v_d also
starts at +5.2 mV and runs through zero, and the figure moves by several percent with the point at which
the smallest magnitude is sampled. A rerun of that deck with a 0.2 us step gave 2.94% with the cell
before the rail pairs and 7.24% with them, on ramps that agree within 0.3 mV. The slope ratio of
``signoff sim signoff/hebarr.toml arrhenius --corner CORNER --out build/w/cmfb/f6_arrhenius_CORNER`` is
listed below as the worst deviation of each run, against 3.1% to 5.2% before.

=========== =========== =========== ===========
Corner      1.08 V      1.2 V       1.32 V
=========== =========== =========== ===========
typical     1.30%       0.83%       0.30%
slow_cold   2.04%       1.59%       1.13%
fast_hot    1.00%       1.71%       2.43%
=========== =========== =========== ===========

**Other benches with the final cell.** The other benches were rerun with ``signoff sim
signoff/hebarr.toml BENCH --corner CORNER --out build/w/cmfb/f6_BENCH_CORNER``. No log of these runs,
nor of the ota and linearity runs above, has a transient operating point. The results are listed below.

==================================== ========== ========== ==========
Figure                               typical    slow_cold  fast_hot
==================================== ========== ========== ==========
arrhenius energy_ev                  0.2998     0.3243     0.2698
supply slope_change_pct              0.22       0.18       0.72
loops phase_margin_deg               68.2       79.4       64.5
startup settle_ms                    0.41       3.93       0.22
packet sink_na                       19.52      18.78      21.19
model slope_error_pct                2.20       2.17       2.38
power analog_nw                      321.5      371.6      437.2
==================================== ========== ========== ==========

The energy is the lowest of the three supplies at each corner (0.2998 to 0.3011 eV at typical, 0.3243 to
0.3251 eV at slow_cold, 0.2698 to 0.2715 eV at fast_hot). The power bench stops after the analog run,
because build/flow holds no routed database in this work tree, so its analog_nw is read from the bench's
log and no total was printed. The analog part at typical is 321.5 nW, against 311.2 nW with the weighted
pairs alone and 310 nW with the first CMFB. ``signoff sim signoff/hebarr.toml whole --corner typical
--out build/w/cmfb/f6_whole_typical`` gave a line residual of 4.34% (4.74% before), 2, 4 and 4 packets
at -20, 25 and 70 C and 399 to 413 mV of headroom. That run was held to two cores, so its CPU time (0.60
to 0.69 s a period) is not comparable with earlier whole runs. An unpinned run of an earlier version of
the cell, without the rail pairs, took 0.38 to 0.43 s a period.

**Comparator held metastable in the power bench.** At slow_cold the power bench's analog figure was 394
nW with an earlier version of this cell, against 255 nW with the first CMFB. The supply current was
unchanged at DC (213 nA), but between 450 us and 620 us the comparator's latch sat at latch_p = latch_n
= 0.555 V for whole half periods while v_d was within about 1 mV of zero, and the supply current rose to
1.86 uA in those half periods. Whether v_d sits in that band at a clock edge depends on small
differences in the slow ramp, so the slow_cold figure can move between cells that are equal at DC. No
noise is simulated, so such a latch does not resolve. The slow_cold figure of the table above holds the
same effect, since a rerun of that deck with the supply current saved gave 219 nA outside 400 us to 600
us and 0.94 uA on average from 500 us to 600 us. Section 1.1 (Latch held balanced by long steps) gives
the cause, an artefact of the long steps, and the decision times with bounded steps.

1.5 Layout
----------

The core is drawn by one klayout.db script that places the kit's PCells (pmos, nmos, cmim, pnpMPA, ntap1,
ptap1) one at a time in 18 rows. From the bottom they are the two rows of the bias mirror line, the base
buffer's output stack in two rows with the NMOS cascodes, the base buffer's input pair and loads, the
spanning string with the three capacitors and the pnpMPA, the replica sink with the junction's PMOS bias
devices, the source buffer with its select switches and loads, the log OTA's input pair, four generator
rows, three anti-log rows, the logs with the log and output cascodes, the OTA load and the group
switches, and last the fed stack with the base buffer's tail.

A row holds islands, each one well or one substrate strip with its own 1 um ntap1 or ptap1 strip along
the bottom, so each P+ active lies within a device width plus 1 um of its tie (LU.a). An island on vss
holds NMOS, and any other island holds PMOS in a well on its rail, which is the device's body node in the
schematic. That is vdd for most PMOS, the source for every string element, both log groups, the log and
output cascodes and the anti-log and replica, and the tail t1 for the base buffer's input pair. Gates of
every width in a row share one centre line. Dummies have gate, source and drain on the rail of their
island, and LVS drops them. The generator groups and the anti-log and replica halves are drawn as single
fingers of the schematic's finger width, and the base buffer's output stack and the source buffer's
output device keep their multi-finger PCells.

A channel above each row holds one Metal3 track for each net of that row, and every source, drain, gate
pad and tie reaches its track by a straight Metal2 stub, as the capacitor tabs do by Metal4. Nets that
leave a row climb a Metal4 spine at the left edge, and each port and the probe vg2 end on a labelled
Metal1 pad at the foot of its spine. Nets whose spines do not overlap share one spine position, with at
least two tracks of space between their ends. A gate shorter than 0.5 um leaves no room for its stub
between the source and drain stubs, so the pads of the select switches and the output cascodes run on
Metal1 past the drain.

The order of the tracks in each channel and of the spines is given by hand. The quiet nodes g1, x1,
x1_sense, vsb_sense, vsh_sense, the string taps n1 to n6 and the base vb are kept from idiv_src, idiv_rep,
ibint and the select lines sel0_n, sel1_n and sel2_n by a vss track, which runs the whole channel. The vss
spine runs the whole height between the noisy spines on its left and the others. The script refuses a
channel, or a pair of overlapping spines, with a quiet and a noisy net and no vss between them. In the
extraction the quiet nodes together couple 2.4 fF to the noisy nets. The largest parts are 0.87 fF from
g1 to idiv_src, which meet at the anti-log cascode (gate g1, drain idiv_src), and 0.55 fF from x1 to
sel2_n, which meet at two group switches. On the first drawn core, tracks sorted by name put idiv_src next
to g1 with 22.8 fF between them.

The matched groups are listed below. Where a group spans two rows, the upper row is the lower one reversed
about an axis of its own. A stack of three or five levels cannot share a centroid with its partner in a
plain ABBA row, so those rows have a dummy at the centre.

.. list-table::
   :header-rows: 1

   * - Group
     - Arrangement
     - Reason
   * - Generators G1 and G2, groups A, B and C (1, 3 and 12 series pairs of 1/8 um)
     - Four rows in vdd wells, the inner two holding A and mirrored about one axis, the outer two mirrored
       about the same axis at the same distance from the centre line, a dummy at each row end
     - I_DIV follows G1/G2 at every setting, so all six groups share one centroid
   * - Anti-log and replica (12 + 12 fingers of 5.4/16 um)
     - Three rows in vsh wells, each dummy, A R R A A R R A, dummy
     - The replica must equal I_DIV
   * - Numerator and divisor logs (4 + 16 units of 5/1 um)
     - An x2 well of eight, an x1 well of four and an x2 well of eight, a dummy at each end
     - The divider takes the ratio of the two log currents
   * - Log OTA input pair (stacks of five 0.5/10 um units)
     - Dummy, A B B A A, dummy, B B A B A, dummy
     - Its offset adds to the log loop
   * - Log OTA load mirror (two 2/2 um halves a side)
     - Dummy, L O O L, dummy
     - Its offset adds to the log loop
   * - Replica sink (0.15/10 um stacks of three)
     - Dummy, A B B, dummy, A A B, dummy
     - The replica must equal I_DIV
   * - ibias input, integrator bias, fed-stack sink and base sink (1/10 um stacks of 2, 2, 4 and 8)
     - Two rows, dummy, S F I S B S F S, dummy, and its mirror image
     - The copies of ibias keep their ratios over process and temperature
   * - Fed stack (4 + 4 units of 2/8 um)
     - Dummy, D1 D1, D2 D2 D2 D2 in a vg2 well, D1 D1, dummy
     - vg2 is one fed diode drop
   * - Spanning string, s1 and s2 (two 5/1 um halves each) and s3 to s7 (two 10/2 um halves each)
     - One row of 13 wells, dummy, s7 s6 s5 s4 s3 s2, s1 s1, s2 s3 s4 s5 s6 s7, dummy, each half in a
       well on its element's source
     - The taps divide V_EB by the elements' drops in series, so all seven share one centroid
   * - Base buffer input pair (two 1/8 um halves a side)
     - Dummy, F I I F, dummy, in the t1 well
     - Its offset moves vsb away from the base
   * - Base buffer loads (0.3/10 um stacks of three)
     - Dummy, A B B, dummy, A A B, dummy
     - Their mismatch adds to the buffer's offset
   * - Source buffer inputs (two 0.25/10 um halves each of the feedback input and the three tap inputs)
     - Dummy, F T0 T1 T2 T2 T1 T0 F, dummy
     - The feedback input must match whichever tap input is selected
   * - Source buffer loads (two 1/2 um halves a side)
     - Dummy, L O O L, dummy
     - Their mismatch adds to the buffer's offset

The script checks every group before it writes the layout. Each member's gate-area centroid must lie
within 0.1 um of the group's common centroid, and every unit needs a unit or a dummy of its group beside
it on both sides, in its own well or across one well gap of its row. Every unit of a member must also be
placed exactly as often as the member lists it. All 13 groups print a worst offset of 0.000 um. A failure
prints the group, the member and the unit, and no GDS is written. Two planted faults cover the layout.
Every G2 unit drawn at 4 um instead of 8 um leaves the generator rows mirror images of each other, and LVS
finds the length of G2 wrong. The last anti-log and replica units of the first output row swapped keep
their nets, so LVS still matches, and the script's check fails on both centroids, 1.44 um off.

The kit's PCell library writes and removes files of fixed names in the temporary folder while it loads.
The two layout faults build at the same time, and 2 of 12 builds run three at a time stopped with a
missing file there, so the script loads the library in a temporary folder of its own.

**pnpMPA.** The junction's XQ is the kit's PCell with a 1 x 2 um emitter (a = 2p, p = 6u), drawn by the
script's pnp function at the end of the string row. The PCell's outer p+ ring is the collector and the
substrate tie, so the script refuses a collector other than vss. The base is the n-well ring's contact
and the emitter the centre, and each gets a via and a stub to its track. LVS compares the emitter area
and the terminals, and not p, ac or pc. The extraction writes ``pnpMPA a=2p p=6u``, so the extracted
device takes the model's default ac = 13.33p and pc = 14.64u, which are also the schematic's values.
Before it was placed, a scratch cell with one default device (a = 1.4p) passed signoff's DRC, LVS and
extraction in a configuration of kind analog. Fed 10 nA with base and collector at 0 V, it gave V_EB =
0.630, 0.718 and 0.538 V at typical, slow_cold and fast_hot on both the schematic and the extraction.

The size changes that the layout made are listed below. Parallel units merge in LVS, so each change
keeps the device's total width.

.. list-table::
   :header-rows: 1

   * - Device
     - Schematic
     - Drawn
   * - Log OTA load and output
     - One 4/2 um device each
     - Two 2/2 um halves each
   * - Spanning string s1, s2
     - One 10/1 um device each
     - Two 5/1 um halves each
   * - Base buffer input pair
     - One 2/8 um device each
     - Two 1/8 um halves each
   * - Source buffer feedback and tap inputs
     - One 0.5/10 um device each
     - Two 0.25/10 um halves each
   * - Source buffer loads
     - One 2/2 um device each
     - Two 1/2 um halves each
   * - Wire loads
     - Estimated capacitors in the taps, the divider array and the log OTA
     - Removed, the extraction gives them

The halves are narrower than the schematic's fingers, which moves their thresholds. A scratch copy of the
core bench's deck at slow_cold with only the string halves put into the schematic gave I_DIV of 33.3,
293.3 and 1402 pA at -20, 25 and 70 C, against 31.7, 281.3 and 1353 pA on the schematic, and an energy
of 0.3112 eV against 0.3123 eV.

The figures of the drawn core are listed below. Each was taken on the extracted core by the command
shown, at the temperatures of the corner or the bench, and the schematic's figure from the same command
with ``--schematic`` follows in parentheses.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
     - Command
   * - DRC, LVS
     - no violation, 156 devices and 15 ports match
     -
     -
     - ``signoff run signoff/core.toml``
   * - Area
     - 46398 um2 (193.9 x 239.3 um)
     -
     -
     - ``signoff run signoff/core.toml``
   * - Energy of the core alone
     - 0.3077 eV (0.3068)
     - 0.3171 eV (0.3123)
     - 0.3028 eV (0.3046)
     - ``signoff run signoff/core.toml``
   * - I_DIV of the core alone at 25 C
     - 317.2 pA (300.1)
     - 293.4 pA (281.3)
     - 326.1 pA (303.8)
     - ``signoff run signoff/core.toml``
   * - I_DIV and replica current (divider bench, no mismatch)
     - 317.7 and 333.3 pA (300.7 and 316.2)
     -
     -
     - ``signoff sim signoff/hebarr.toml divider --corner typical --samples 0``
   * - Log loop phase margin at settings 0, 1 and 2
     -
     - 110.3, 101.3 and 123.9 deg (109.0, 105.1 and 121.1)
     -
     - ``signoff sim signoff/hebarr.toml loops --corner slow_cold``
   * - Base and source buffer phase margins
     -
     - 66.3 and 69.2 deg (75.1 and 76.3)
     -
     - ``signoff sim signoff/hebarr.toml loops --corner slow_cold``

The divider bench's tap_vsh_mv line gave no number on either core, because the bench probes xcore.vsh,
which is now the core's port vsh. Its other figures were printed. No run log of the benches above holds
'stepping failed' or 'Transient op'. The arrhenius, divider mismatch, supply, whole-circuit and start-up
figures of the earlier drawn core, before the junction reference, have not been repeated on this one.

**Tap currents lost in the extraction.** The divider bench probed two tap devices by their instance
names, which the flat extraction renumbers. The bench now probes only ports and the labelled tap vg2, and
the tap currents are no longer printed.

**Log loop margin.** The extracted core puts the n-well and wiring capacitance of the sixteen numerator
logs on x1, and the log loop margin at typical fell from 85.7 deg on the schematic (the same command with
``--schematic``) to 70.6 deg. With the changes for the fast corner it was 68.2, 79.4 and 64.5 deg at
typical, slow_cold and fast_hot. On the present core the extraction puts 512 fF on g1 and 132 fF on x1,
and the margin at slow_cold is within 1.3 deg of the schematic's at the default setting.

**Junction buffer margins.** In the first placement of the present core, the buffers' input devices sat
12 and 9 rows from their loads, so the mirror nodes m1 and m2 ran on spines and carried 129 fF and 127 fF.
The loops bench at slow_cold then gave 55.9 and 57.4 deg for the base and source buffers. In a scratch
copy of that deck, removing the extracted capacitors of m1 alone raised the base buffer's margin to 67.7
deg, and removing those of m2 alone raised the source buffer's to 68.4 deg. Each buffer's input devices
and loads now share one row, and the string row with the capacitors sits next to the base buffer. m1 and
m2 carry 31 fF and 15 fF, the first-stage outputs o1 and o2 carry 176 fF and 102 fF, and the margins are
66.3 and 69.2 deg.

**Operating point at slow_cold.** On the present core the core bench's operating point at -20 C and
slow_cold failed gmin and source stepping, and the transient that followed stopped with a time step too
small at the pnpMPA. The schematic converged by dynamic gmin stepping, but the schematic with only the
string halves put in failed the same way. Started from nodesets at the schematic's solution, the extracted
core converged to an I_DIV 1.4% below the schematic's. The bench now starts x1 at vdd - 0.15 V, as the
noise and model_packet benches do, and every corner converges by dynamic gmin stepping. Without the
nodeset, the -20 C operating point at slow_cold also converged with gmin at 10 fS or at the default 1 pS
instead of 1 fS.

**Start-up at slow_cold.** On the extracted core the startup bench stops at slow_cold 29 us into the
run with a time step too small at node ibias, while the integrator's folding nodes still settle after
the supply ramp. The schematic core passes the same run in 0.768 ms. A scratch copy of the extracted
deck ran to the end with trtol = 3, and also with every coupling capacitance of the extraction moved to
ground. A Metal3 track pitch of 1 um instead of 0.5 um did not help. After the changes for the fast
corner (1.2) the same run completes, with 3.90 ms of settling on the extracted core and 1.27 ms on the
schematic core. Why the run no longer stops was not examined. The longer settling comes with a string
that carries a quarter of its former current.

**Line residual of the whole circuit.** Before the fast-corner changes (1.2), the whole bench at typical
gave a line residual of 3.64% on the extracted core and 0.43% on the schematic core, both with the split
generators (the same command with and without ``--schematic``). The integrator slope at 25 C was 119.6
V/s against 124.8 V/s, while the slopes at -20 C and 70 C differ by 1.3% and 0.7%. The core bench gives
I_DIV within 1.3% of the schematic at all three temperatures, so the extra drop at 25 C in the whole run
is not a DC shift of the core. The cause is open.

1.6 Model
---------

The real-number model (``model/hebarr_model.sv``) stands for the divider, integrator and comparator in
Icarus. It steps at the clock edges and at every change of packet, clear or temperature, and v_d is exact
and piecewise linear between those events. Its equations are listed below, with T in kelvin, f_clk the
clock frequency and A the OTA's differential DC gain.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Model
   * - Divider current
     - I_DIV(T) through I_DIV at -20, 25 and 70 C, piecewise linear in ln I_DIV against 1/T and
       extrapolated along the end pieces
   * - Sink charge
     - Q_snk(T) through Q_snk at -20, 25 and 70 C, interpolated in the same way
   * - Idle ramp of v_d
     - dv_d/dt = -(2 I_DIV(T) / C_F) A / (1 + A)
   * - Packet
     - dv_d/dt rises by (2 Q_snk(T) f_clk / C_F) A / (1 + A) while packet is high
   * - Clear
     - v_d is held at 0 while clear is high
   * - Clipping
     - v_d is limited to V_D,low and V_D,high, and every advance that ends on a limit is counted
   * - Decision
     - below is set 100 ns after each rising edge to v_d + V_OS < 0 at that edge

The factor A / (1 + A) follows from the summing node sitting at -v_out / A, so the charge on C_F is C_F
v_out (1 + 1/A). The summing nodes' own capacitance is left out. Because the factor scales the packet as
it scales the ramp, the clocked count over whole cycles is the charge of I_DIV over Q_snk.

The model bench (``benches/model.py``) takes every parameter from block runs at the corner it runs at,
through the sign-off header and netlist and ``measure/hebarr_spice.py``, which fails a run whose log shows
a failed gmin stepping or a transient operating point. The decks are listed below. None of them is a
figure that the model is compared with.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Deck and method
   * - I_DIV at -20, 25 and 70 C
     - ``benches/model_core.sp``, the core alone with its outputs held at vdd/2 through 1 kOhm, an
       operating point at each temperature
   * - Q_snk at -20, 25 and 70 C
     - ``benches/model_packet.sp``, the sump sink's charge over one packet of 2^-15 s on the analog top
       level with the clock idle, as in the packet bench
   * - C_F
     - ``benches/model_packet.sp``, a cap_cmim of 44.7 um by 44.7 um charged at 1250 V/s, taken at 25 C
   * - A
     - ``benches/model_ota.sp``, the integrator opened at the OTA inputs as in the ota bench, the
       differential gain at 0.1 Hz and v_d = 0 at the corner's temperature
   * - V_OS
     - ``benches/model_offset.sp``, the comparator alone with the shared clock include
   * - V_D,low, V_D,high
     - Minus and plus the corner's supply, which v_d can never pass. The bench fails if the model's v_d
       reaches either in any run.

The model's slope at each temperature is held to a clocked transistor ramp that the bench runs itself
(``benches/model_ramp.sp``). The analog top level runs with the shared 32.768 kHz clock, packet is held
low through 1 kOhm, and clear is released at 2^-15 s. After the release the ramp starts slow and settles
with a time constant near 0.3 ms at slow_cold, where its slope over the first 0.12 to 0.25 ms is about 80%
short at -20 C, 40% at 25 C and 10% at 70 C. The run after release is therefore 1.5 ms at -20 C, 1.4 ms at
25 C and 1 ms at 70 C, cut short where 2 I_DIV / C_F would take v_d to 0.35 V. The slope is a
least-squares line over the last third of the run. v_d is sampled every 0.5 us, and samples within 5 us
after either clock edge are left out, because the comparator's kickback moves v_d by 2 to 4 mV for about a
microsecond there and the time steps crowd at the edges (450 of about 490 steps a period fall in the 50 ns
after a rising edge), so a fit to the raw points would weigh the kickback most. A sample beyond 0.45 V
stops the bench. model.slope_error_pct is the largest magnitude of the three errors.

The week is counted through the model's clocked loop with the logic (``rtl/hebarr_logic.sv`` with its
sequencer and counter, and the kit's clock gate), in compressed time. Each hour of the profile runs for
half a simulated second at its temperature, and a ramp is split into parts of at most 30 minutes, each at
the temperature of its midpoint in 1/T. The loop runs through every stretch without a reset, so the
integrator carries its charge across, and the counter's value is scaled back by 7200. One packet a stretch
would be 0.08% to 0.69% of the week's count and at most 0.83% of the cold chain's (slow_cold), and the
bench fails above 1%. The reference is the closed form of the rate equation whose energy and 25 C
prefactor are the least-squares Arrhenius fit of I_DIV / Q_snk at -20, 25 and 70 C. model.week_error_pct
is the magnitude of the count's error against it, so it tests the loop, the packets, the dropped decision
and the offset, and the departure of the block runs from one Arrhenius line.

The same clocked count over the cold-chain profile (``tests/cases/cold_chain_profile.txt``) is held to the
closed form at exactly 0.307 eV with the prefactor I_DIV(25 C) / Q_snk(25 C) from the block runs.
model.age_error_pct is printed without a row, and is the error that a user of the untrimmed IP sees. The
profile holds a chilled week of 2 C to 8 C with a loading dock at 14 C and a power cut at 25 C.

The smallest and the largest of the three sink charges are held to the packet_charge limits as charge over
one period, 549.316 fC to 671.387 fC (rows model_packet_charge_min and model_packet_charge_max). The
planted fifth sink unit is also run against model_packet_charge_max, so a circuit fault moves a model
figure onto a row.

The runs below were made with ``signoff sim signoff/hebarr.toml model --corner CORNER --out
build/w/model_CORNER``, with the extracted core and the schematic integrator and comparator, on commit
85a8366. Every deck's log was searched for a failed gmin stepping, source stepping and a transient
operating point, and none was found.

===================================== =============== =============== ===============
Figure                                typical         slow_cold       fast_hot
===================================== =============== =============== ===============
I_DIV at -20 C (pA)                   24.14           7.202           87.31
I_DIV at 25 C (pA)                    188.3           66.87           561.5
I_DIV at 70 C (pA)                    907.4           366.5           2217
Q_snk at -20 C (fC)                   584.0           573.2           602.8
Q_snk at 25 C (fC)                    595.7           584.6           616.2
Q_snk at 70 C (fC)                    608.4           596.0           646.5
C_F at 25 C (pF)                      3.0043          3.3040          2.7045
OTA gain (dB)                         63.41           64.66           61.43
V_OS (uV)                             -0.76           -0.0004         -0.073
Stray decisions                       0               0               0
Ramp slope at -20 C (V/s)             16.21           4.387           64.36
Ramp slope at 25 C (V/s)              125.5           40.09           415.9
Ramp slope at 70 C (V/s)              605.6           220.5           1665
Model slope error at -20 C (%)        -0.90           -0.67           +0.24
Model slope error at 25 C (%)         -0.18           +0.90           -0.25
Model slope error at 70 C (%)         -0.33           +0.58           -1.61
slope_error_pct                       0.90            0.90            1.61
Fitted energy of I_DIV / Q_snk (eV)   0.2980          0.3234          0.2634
Week count before scaling             15417           5496            44901
Week count                            111002400       39571200        323287200
Week closed form                      111931760       39919255        321754300
Week error (%)                        -0.83           -0.87           +0.48
One packet a stretch (%)              0.25            0.69            0.08
Cold-chain count                      87552000        29678400        271648800
Cold chain at 0.307 eV                84650243        30635662        244060670
age_error_pct, signed                 +3.43           -3.12           +11.30
CPU time (s)                          382             327             266
===================================== =============== =============== ===============

The CPU time is the user and system time of the ``signoff sim`` command, taken with ``/usr/bin/time``
while other simulations shared the machine. The same typical run on commit da3bbdc, with a 1 ms ramp at 25
C, took 283 s, and the packet deck alone took 15.2 s there against 22.7 s here, so the load moves the
figure by about a third. The three clocked ramps take about four fifths of it, and Icarus about 45 s. Each
clocked period costs about 2 s of ngspice time, because 450 of its roughly 490 steps fall in the bounded
50 ns after the rising edge.

The model's slope lies within 1.61% of the clocked ramp at every corner and temperature, and its week
count within 0.87% of the closed form, so model_slope and model_week are met. The week error is the
departure of I_DIV / Q_snk from one Arrhenius line through the three block runs, which the ln-linear
interpolation follows and the fit does not. The age error of the untrimmed IP is 3.4% at typical, -3.1% at
slow_cold and 11.3% at fast_hot, where the fitted energy of I_DIV / Q_snk is 0.263 eV.

The planted fifth sink unit was run on a scratch copy of commit 85a8366 with the patch applied, with
``signoff sim signoff/hebarr.toml model --corner typical``. The sink charge rose to 711.8, 726.6 and 742.5
fC at -20, 25 and 70 C, so model_packet_charge_max failed at 742.5 fC against 671.387 fC, and the other
three model rows were met. The week count fell by 18% to 91015200, and its reference with it, so
model_week read 0.83%. A sink fault moves the count and its reference together, so only the charge rows
can catch it.

**Rows that could not fail.** The first model took SLOPE_GAIN from the arrhenius ramps that model_slope
then compared it with, and counted the week by integrating its own Arrhenius law with the parameters of
the reference, so model_week read 2e-5% whatever the circuit did. The bench now takes no parameter from a
figure that it is compared with, as described above.

**Offset deck framing.** ``hebarr_spice.frame`` refuses a template that includes a cell but not the analog
top level, and the offset deck included the comparator alone. It now includes the analog top level, whose
cells the sign-off netlist holds anyway, and the shared clock. Its B-source ramp also ends on a flat
segment now, because a B-source pwl extrapolates its last segment past the last point.

**Stray comparator decisions.** The first offset deck had a step limit of 200 ns and no bounded steps at
the clock edges, and 2 of 65 decisions at typical (6 at slow_cold and fast_hot) did not follow the input
within about 0.75 mV of zero. With the shared clock's bounded steps no corner gave any.
comparator_offset now refuses a record with more than a quarter of its decisions inconsistent, because an
inverted comparator gave 42 of 65 and an offset of +1.4 mV without an error.

**Gain printed twice.** The first OTA deck named its measure ota_gain and echoed ota_gain, so the bench
stopped with "the OTA run prints ota_gain twice". The measure now has its own name.

**Slow settling at slow_cold.** With a 1 ms run at 25 C the slow_cold ramp was fitted from 0.69 ms to 1.03
ms after the release, still 3% short of its settled slope, and model_slope read 3.22% there (commit
7237af5). The 25 C run is now 1.4 ms, and the error at slow_cold and 25 C is 0.90%.

**Stop time rounding.** The first clocked ramps wrote their stop time with nine digits, and the typical
run stopped with "the stretch 0.00103052 s to 0.00153052 s is not inside the record". Each deck now runs 2
us past its fitted stretch.

**Idle ramp model in the loop.** The model instance that takes the idle ramps was clocked through the
profile runs too and doubled their CPU time (6.4 s against 2.8 s for 11 simulated seconds). Its clock is
now gated off outside the ramps.

**Reset at time zero.** The first model bench declared rst_n with an initial value, which raises no event,
so clear stayed unknown and the loop model stopped with "temperature_c not set at 1". rst_n is now driven
low at time zero, as in the logic testbench, and the loop's temperature is set before the first stretch.

**The sink fault in the model bench.** The clean-clone run of ``.ci/run`` on commit 7b1c61a failed its
new fault entry, which plants the fifth sink unit and expects model_packet_charge_max to fail. At
fast_hot the packet deck's -20 C operating point failed gmin stepping under the fault, and the bench
refused the run. A nodeset of x1 near the log generator's drop below vdd, as in the power bench, lets all
six runs (three corners, with and without the fault) converge with dynamic gmin stepping, and leaves the
unfaulted charges as they were to 0.003 fC. At slow_cold the fault makes each packet a quarter larger,
so one packet a stretch reached 1.01% of the count against the bench's 1% bound, and the bench refused
the run again. The simulated time of the profile runs is now chosen from the closed-form count, at
least half a second a profile hour and long enough that one packet a stretch stays under 0.5% of the
count, so the bound is kept and only the slow runs are lengthened.

**Charge rows on a short bench.** A fault entry reruns the bench of its row at every corner, and the
fifth-sink-unit fault reran the whole model bench, about 10 min of CI's CPU time. The two charge rows now
read the model's packet deck (``benches/model_packet.sp``) as a bench of its own, model_charge, whose post
script takes the range of its three charges. The model bench still runs the same deck for its parameters,
because benches share no results. model_charge took 28 s of CPU at fast_hot and gave 602.8 to 646.5 fC,
as the model bench did. With the fault applied to a scratch copy of commit 1a57e56 it gave 701.5 to
729.4 fC at slow_cold, so model_packet_charge_max failed there against 671.387 fC.

1.7 Logic
---------

The logic bench is a command bench with no corner. It compiles two SystemVerilog testbenches in Icarus
with the RTL (hebarr_sequencer, hebarr_counter and hebarr_logic) and the kit's Verilog models of
sg13g2_lgcp_1. The self-checking testbench drives hebarr_logic from the below output of hebarr_model,
which integrates the packets and the clear that the logic returns. The reset test drives the logic alone.
The bench prints logic.failures, the sum of failed checks over the model cases, and
logic.unknown_outputs from the reset test. It exits non-zero and prints neither figure when a compile or
a simulation fails, when the model is missing, or when a testbench log lacks its summary. A check that
never ran is counted as one failure. The environment variable HEBARR_MODEL names a model file outside
the tree, to try a model before it is committed.

The testbench samples every output 1 ns after each falling edge and holds each period to the rules
below. Hierarchical forces preload the count while the clock is low, to reach the alarm limit, the carry
into bit 39 and saturation in a few periods. The product has no preload input.

.. list-table::
   :header-rows: 1

   * - Check
     - Rule
   * - CLEAR_IN_RESET
     - clear is high, packet, count, alarm and overflow are 0 at once when rst_n falls and while it is low
   * - CLEAR_RELEASE
     - clear falls at the second rising edge after rst_n rises, released with the clock low and high
   * - PACKET_WIDTH
     - Every packet starts at a rising edge and ends at the next one
   * - PACKET_START
     - A packet starts exactly when below was high at the falling edge before, outside clear and the two
       cases below
   * - DECISION_IN_PACKET
     - below high at a falling edge inside a packet starts no packet
   * - DECISION_AT_PACKET_END
     - below high at the falling edge after a packet starts no packet
   * - COUNT_PACKETS
     - The count rises by one for every period with packet high, and stops at all ones
   * - COUNT_RATE
     - Over the run at the case's temperature, the count is within the v_d window (in packets, plus 2) of
       the charge of I_DIV over Q_snk at the case's temperature, and v_d never clips
   * - COUNT_NO_WRAP
     - The count never falls outside reset
   * - COUNT_CARRY
     - The count carries from 0x7ffffffffd into bit 39 with overflow low
   * - COUNT_CLOCK_GATED
     - The counter's gated clock pulses once for each packet and never while saturated
   * - SATURATION
     - From 0xfffffffffd the count stops at 0xffffffffff and stays there for at least four more packets
   * - OVERFLOW
     - overflow is high exactly when the count is all ones
   * - ALARM
     - alarm is set at a rising edge when count[39:24] was at or above limit just before it, and held
   * - ALARM_AT_LIMIT
     - From two below limit x 2^24, alarm is low until the count reaches it and high one period later
   * - ALARM_HELD
     - A limit raised to 0xffff after the alarm leaves it set
   * - RESET_MID_PACKET
     - rst_n asserted a quarter and three quarters into a packet ends the packet at once and leaves a count
       of 0, with no part of that packet counted after release

Each case runs a reset with the clock running, the run at its temperature, an overload at a higher
temperature where below stays high and packets come every third period, two resets inside a packet,
the alarm, the carry, saturation and a last reset. The model parameters of the two cases are test inputs
written for the logic, not figures from block simulations, and are kept in the project's test cases. Both
cases are raised far above 70 C so that packets come every few periods. They are listed below.

============================== =============== ===============
Parameter                      typical_hot     large_offset
============================== =============== ===============
I_DIV at 25 C                  0.185 nA        0.3 nA
I_DIV at -20 C and 70 C        on 0.307 eV     on 0.307 eV
C_F_F                          3.0 pF          2.7 pF
OTA_GAIN                       1000            300
Q_snk (current)                20 nA           21.3, 22, 22.6 nA
OFFSET_V                       0               0.1 V
v_d window                     -0.3 to 0.45 V  -0.3 to 0.45 V
Temperature, overload          130 C, 180 C    100 C, 200 C
limit                          0x0003          0x1234
Periods at the temperature     2000            3000
============================== =============== ===============

The reset test starts with every register at x and checks that at time zero (the sequencer's five
registers, the count, the alarm and the clock gate's latch). A register that starts known stops the
bench, because an initial value would hide a missing reset. rst_n is first asserted with the clock
stopped and below unknown, then the clock runs for four periods in reset. After release, below takes
seeded random values, and packet, clear, count, alarm and overflow are sampled 1 ns after every clock
edge from one period after rst_n rises, for 400 periods.

**Results.** ``HEBARR_MODEL=build/w/logic/model_real/hebarr_model.sv signoff sim signoff/hebarr.toml
logic --corner typical --out build/w/logic/run1`` on commit 9b1104c, with hebarr_model.sv of commit
120ae14 copied into the run folder, printed the figures below. The command took 1.6 s of wall time and
2.2 s of CPU time.

============================== =============== ===============
Figure                         typical_hot     large_offset
============================== =============== ===============
Checks                         16,925          23,128
Failures                       0               0
Packets                        577             614
Packets in the run, expected   416, 415.8      465, 465.3
Packets while saturated        4               4
============================== =============== ===============

The bench printed checks = 40053, failures = 0, reset_samples = 797 and unknown_outputs = 0.

**Planted fault.** The patch of the planted logic fault clocks the decision register on the rising edge.
It was applied with ``patch -p1`` to a copy of commit 9b1104c made by ``git archive`` under
build/w/logic/faultcopy, and the same ``signoff sim`` command was run there with the same model. It
printed failures = 1918 (PACKET_WIDTH, PACKET_START, DECISION_IN_PACKET and COUNT_RATE in both cases,
and DECISION_AT_PACKET_END never ran in typical_hot), and the logic_failures row was missed. Each packet
then lasts two periods, because the register reads packet before the edge that raises it.
``signoff run --only faults`` was not run.

**Saturation of the 40-bit count.** The saturation case holds the count at 0xffffffffff for four packets
in each case, with overflow high, COUNT_NO_WRAP and SATURATION without failure and the alarm set from
count[39:24]. The idle slopes of the whole bench in the clean-clone sign-off run of commit b840722, the
sump sink currents of the packet bench on commit e0dd415 and C_F of 3 pF (2.7 pF at bcs) give the packet
rates below by hand. The 40-bit count outlasts a two-year life by a factor of 5 even at fast_hot and
70 C without a break.

================ ============= ================= ================== ==================
Corner, temp.    Packets (1/s) 32-bit count full 40-bit count full  One limit step
================ ============= ================= ================== ==================
typical, 25 C    295           169 days          118 years          15.8 h
typical, 70 C    1466          34 days           23.8 years         3.2 h
fast_hot, 70 C   3390          14.7 days         10.3 years         1.4 h
================ ============= ================= ================== ==================

**Slips tried on the RTL.** Thirteen slips were made by a script in scratch copies of rtl/ and run
through the self-checking testbench of commit 9b1104c with the typical_hot case and the same model,
outside the bench. Every one failed at least one check: the decision register on the rising edge, no
drop of the decision at the end of a packet, no ignore of decisions inside a packet, the alarm compared
with count[31:16], with ">" for ">=", and not held, no saturation term in the gate, the clock gate held
open with the enable moved to the count register (COUNT_CLOCK_GATED alone), a one-stage reset release,
a release stage without reset, the count reset synchronous to its gated clock, packet without its
asynchronous clear and overflow taken from count[38:0]. Four slips went through the reset test. The
alarm and the count without reset gave unknown outputs, and an initial value on the alarm stopped the
bench. A release stage without reset leaves clear unknown only within the first period after release,
which the reset test does not sample, and CLEAR_RELEASE fails there.

**Unknown packet edges at the first reset.** The first runs failed RESET_MID_PACKET at 15.26 us, where
packet leaves x at the first rising edge of the initial reset and the testbench took that as a packet
cut by reset. Only edges of packet and clear from a known level are checked now.

**Model stopped at the start.** With the model of commit 1b89b5c the testbench, which set temperature_c
1 ns after time zero, stopped with "temperature_c not set at 1.000 ns". The model integrates v_d from time
zero to its first input event, and clear was still unknown, because rst_n started low by its declaration
and the resets acted only at the first rising edge. The testbench now sets the temperature at time zero
and drives rst_n from x to 0 there, so the logic and the model are in reset before the first edge.

**Overflow untested below the top.** The first version reached all ones only from 0xfffffffffd, and
overflow taken from count[38:0] passed every check. The carry case from 0x7ffffffffd was added and
catches it.

1.8 Flow and power
------------------

The logic (hebarr_logic with the sequencer and the counter) goes through the stock OpenROAD flow for
ihp-sg13g2, run from ``$FLOW_HOME`` with the settings of ``flow/config.mk`` and the constraints of
``flow/constraint.sdc``. ``make flow`` empties build/flow, where the flow keeps all its outputs, and runs
its ``finish`` and ``drc`` targets on one thread. The flow does not track its own configuration, so a
changed setting left the old database in place until the target was made to start afresh. The flow's
``lvs`` target fails as installed and is not run.

The settings that differ from the platform's are listed below.

============================== ================================ ==============================================
Setting                        Value                            Reason
============================== ================================ ==============================================
CORNERS                        slow fast                        The flow repairs both corners, not one
SLOW_LIB_FILES, FAST_LIB_FILES kit's slow_1p08V_125C and        The corners of the specification's slack rows
                               fast_1p32V_m40C
LIB_FILES                      kit's slow Liberty               Synthesis maps for the slow corner
Derate (SDC)                   0.95 early, 1.05 late, cells     The specification's 5% derate
                               and nets
Clock (SDC)                    30517.578 ns, uncertainty        32.768 kHz
                               0.2 ns setup, 0.05 ns hold
HOLD_SLACK_MARGIN              0.1 ns                           Hold repair overfixes by 100 ps
FILL_CELLS                     sg13g2_fill_1, sg13g2_fill_2     No decap cells, which leak 0.4 to 0.8 nW each
CTS_CLUSTER_SIZE               8                                Liberty fanout limit of 8 on the tree too
CTS_BUF_DISTANCE               100 um                           Root buffer spacing under the same limit
CTS_BUF_LIST                   sg13g2_buf_2                     0.64 nW of internal power a buffer at the full
                                                                clock rate, against 1.19 nW for buf_4
CTS_ARGS                       the stock arguments and          No delay buffers that match the ungated branch
                               -no_insertion_delay              to the clock gate's insertion delay
MAKE_TRACKS                    0.48 um in x, 0.42 um in y on    The platform's tracks miss the cells' grid
                               Metal1 to Metal5
FASTROUTE_TCL                  layer adjustment 0.3             Routing capacity for the tracks above
CORE_UTILIZATION               40%                              Small block, no congestion
SYNTH_HDL_FRONTEND             slang                            SystemVerilog sources
============================== ================================ ==============================================

below has a maximum input delay of 5 us after the rising edge, because the comparator resolves within
a few microseconds and the decision register samples on the falling edge. rst_n and limit have
maximum input delays of 20% of the period and no hold check. rst_n is asynchronous, clear is released
through two stages, and the count clock stays gated until a packet follows, so the release of the
counter and alarm registers has no removal requirement. limit is quasi-static from the firmware's own
clock. Outputs have 20% of the period and 10 fF. Synthesis keeps the instance of sg13g2_lgcp_1,
although the platform lists that cell as dont_use, and both benches fail if the routed netlist does
not hold exactly one.

The routed block has 301 cells besides 1474 fill cells: 46 sg13g2_dfrbpq_1, the clock gate, 155
combinational cells, 16 inverters (two of them on the clock), 12 clock buffers and 71 port and repair
buffers, of which 2 are hold buffers. The die is 135.6 um square with 4692 um2 of cells. ``make flow``
took 116.5 s user and 13.5 s system time in its last run, 130 s in all on one thread, and 90 s to
122 s in five earlier runs with this or earlier settings.

The flow bench (``signoff sim signoff/hebarr.toml flow --corner typical --out build/w/flow/flow1``)
reads the DRC markers that the detailed router leaves in the final database, runs check_antennas on
it and reads the KLayout report of the final GDS. It then times the database in one OpenSTA session
for each corner, with the committed SDC, the flow's SPEF and the derate set again. Its figures are
listed below.

========================================== =========== ===========
Figure                                     slow        fast
========================================== =========== ===========
Detailed-route DRC markers                 0
Antenna violations (nets and pins)         0
KLayout rule items, besides density        0
KLayout density and coverage items         15
Worst setup slack                          10258.3 ns  10258.5 ns
Worst hold slack                           0.3890 ns   0.1338 ns
========================================== =========== ===========

The worst hold path at the fast corner runs from a count register to its own D input, and the worst
removal path, from clear to the packet register, has 0.1565 ns. The 15 KLayout items are the global
density and coverage rules of Activ, GatPoly, Metal1 to Metal5 and both top metals, which the block
cannot meet without the chip's fill, so they are printed apart and not counted as violations. They
are open until the block is placed in a chip with fill.

**Parasitics at both corners.** The flow's extraction rules hold one set of wire parasitics, so both
corners are timed with the same SPEF and not with maximum and minimum RC.

**Dummy clock load.** report_check_types shows a min capacitance item on the tree's dummy load
clkload0 at both corners, an inverter with no load on its output. It is not among the figures and is
open.

The power bench runs hebarr_analog with the sequencer in d_cosim closing the loop, as the whole bench
does, through the sign-off header and netlist. packet and clear come from the bridges through 1 kOhm,
below carries 5 fF, and the clock is the shared 32.768 kHz source, whose steps are bounded to 0.5 ns
for 50 ns after each rising edge. No other step limit is set, so the transient's step is 10 us
elsewhere. rst_n rises at 100 us and clear falls at the rising edge at 160.2 us. The mean supply and
bias power is taken over 32 whole clock periods from the rising edge that starts the first packet after
clear falls, so the window holds a packet at every corner, and the bench prints the packet count in the
window. The bias figure is the power of the bench's 20 nA source at 1.2 V, as before. The logic's power
comes from OpenSTA's report_power on the routed database with the flow's SPEF. The activities are set
for one packet in 8 clock periods at every corner, as listed below, and every other net takes the
activity that OpenSTA propagates. That rate is at or above the loop's own, and it keeps the typical
figure comparable with earlier runs. The whole bench's idle slopes and packet steps give about one
packet in 100 periods at typical and 25 C and one in 9 at fast_hot and 70 C.

==================== ========================= ==========
Net                  Transitions a clk period  Duty
==================== ========================= ==========
clk                  2 (its clock definition)  0.5
below                0.25                      0.125
Gated count clock    0.25                      0.0625
count bit k          0.125 / 2^k               0.5
rst_n, limit         0                         1, 0.5
==================== ========================= ==========

The kit offers six Liberty corners of sg13g2_stdcell: typ at 1.2 V and 1.5 V and 25 C, slow at 1.08 V
and 1.35 V and 125 C, and fast at 1.32 V and 1.65 V and -40 C. The bench takes the Liberty of the
corner's process nearest in supply, then in temperature. None is near -20 C or 70 C, so the logic at
slow_cold and fast_hot is taken at another temperature, as listed below.

=========== ================================== ============================================
Corner      Liberty                            Differs from the corner
=========== ================================== ============================================
typical     sg13g2_stdcell_typ_1p20V_25C       not at all
slow_cold   sg13g2_stdcell_slow_1p08V_125C     125 C against -20 C
fast_hot    sg13g2_stdcell_fast_1p32V_m40C     -40 C against 70 C
=========== ================================== ============================================

The Liberty's leakage of sg13g2_dfrbpq_1 is 0.51 nW at typ, 2.38 nW at slow and 125 C and 1.06 nW at
fast and -40 C. The slow_cold logic figure therefore holds leakage at 125 C and overstates that at
-20 C, and the fast_hot figure holds leakage at -40 C and understates that at 70 C. Neither was
corrected for temperature.

``signoff sim signoff/hebarr.toml power --corner CORNER --out build/w/power_CORNER`` on commit 839ffb0,
one corner at a time, gave the figures below in nW. Every power.log shows dynamic gmin stepping
completed and no failed stepping or transient operating point.

============================== ========== ========== ==========
Figure                         typical    slow_cold  fast_hot
============================== ========== ========== ==========
Analog supply                  296.82     236.01     427.34
Bias pin                       24.00      24.00      24.00
Analog with bias               320.82     260.01     451.34
Logic internal                 26.59      21.42      32.71
Logic switching                5.01       3.87       6.40
Logic leakage                  56.78      253.96     122.27
Logic                          88.38      279.25     161.38
Total                          409.20     539.26     612.73
Packets in the window          1          1          4
Window start (us)              221.25     617.98     221.25
CPU of the analog run (s)      73.7       111.3      85.0
============================== ========== ========== ==========

The power row is stated at typical, where 409.20 nW meets the specification's 500 nW. The totals at
slow_cold and fast_hot pass 500 nW because of the logic's leakage at the stand-in Liberty corners.
At typical the logic power by group is listed below, in nW. The fill is included in the leakage, and the 1474 fill cells carry none, because sg13g2_fill_1 and
sg13g2_fill_2 hold no devices.

============== ========== ========== ========== ==========
Group          Internal   Switching  Leakage    Total
============== ========== ========== ========== ==========
Sequential     22.15      0.36       24.90      47.41
Combinational  0.70       0.45       28.97      30.11
Clock          3.74       4.21       2.91       10.86
Total          26.59      5.01       56.78      88.38
============== ========== ========== ========== ==========

A packet lowers the supply power for its period. The packet current is steered to the rails when
idle, and during a packet it comes from the summing node instead, so the period of a packet takes 20
to 31 nW less. In the runs above the idle periods of the window averaged 297.56, 236.63 and 431.16 nW
and the packet periods 273.86, 216.61 and 400.6 to 400.7 nW (from each run's power.txt).

**Logic over its budget.** The first routed block took about 108 nW in a scratch OpenSTA session
with the typical Liberty and the same activities. Hold repair had put 12 delay cells of 0.4 nW leakage
each on the paths from limit and rst_n, whose minimum input delay of 0 ns met 0.3 to 0.9 ns of clock
latency, and the tree used sg13g2_buf_4. The SDC now states that rst_n and limit have no hold
requirement, and the tree takes sg13g2_buf_2. The power bench then gave 95.47 nW for the logic and
405.38 nW in all (the same command at typical, before the change below).

**Delay buffers on the clock.** The tree then still held four delay buffers on clk, at the full
clock rate, that matched the ungated branch to the insertion delay of the clock gate.
``-delay_buffer_derate 0`` left them in place. With ``-no_insertion_delay`` the tree has none, the
clock group fell from 17.90 nW to 10.86 nW and the worst hold slack stayed at 0.1338 ns.

**Balanced latch at slow_cold.** With the 1 us step limit of the earlier power deck, the comparator's
latch sat balanced for whole half periods at slow_cold (section 1.4), and the analog figure was
371.6 nW. With the bounded steps of the shared clock, the largest mean supply power over any half
period of the slow_cold window is 236.99 nW (219.4 nA), against a window mean of 236.01 nW, and the
idle periods lie between 236.61 and 236.91 nW. No half period shows the balanced-latch current. The
analog figure fell to 260.01 nW, by 111.6 nW, of which the packet in the window accounts for 0.6 nW.
The effect described in section 1.4 was therefore an artefact of the long steps.

**Higher figure at fast_hot.** The earlier deck gave 437.23 nW at fast_hot and the new one 451.34 nW.
The earlier deck of commit d91c771 was rerun at fast_hot with v_d saved, in a copy made by ``git
archive`` under build/w/old (``signoff sim signoff/hebarr.toml power --corner fast_hot --out
build/w/old_fast_hot``). With packet held at 0, v_d ran down by about 50 mV a period and clipped near
-1.21 V from about 800 us, where the supply power fell from 430 nW to 390 nW, so that window averaged
two states. With the loop running v_d stays in its window, and the idle periods average 431.16 nW.

**Run that did not stop.** The first version stopped the run through a slow bridge from count0, as
the whole bench does from count1 and count2. count0 toggles at every packet, and at fast_hot the
packets came every 9 or 10 periods, so the bridge never reached its threshold and the run went on to
its 3 ms end (186 s of CPU). A d_dff clocked by count0 with its input pulled up now holds the first
step, and the bridge after it stops the run 33.5 periods after the first packet.

**Window past the end of the record.** A first version ran to a fixed 1.4 ms. At slow_cold the first
packet came at 618 us, 15 periods after clear fell, and 32 periods from it did not fit in the record,
so the bench failed. The run now stops from the first packet, as above.

**CPU time with bounded steps.** The bounded steps give about 530 time points a period, about 460 of
them in the first 60 ns after the rising edge, where the whole bench takes about 65 a period. The
analog runs above took 1.8 to 2.1 s a period. A slow_cold run to 1.7 ms with the default reltol took
110.9 s (2.0 s a period), against 96 s to 1.4 ms (2.1 s a period) with reltol 1e-4, so the deck keeps
1e-4.

1.9 Junction reference
----------------------

The figures in this section are from the core bench (``signoff sim signoff/core.toml core --schematic``,
an operating point at -20, 25 and 70 C with the summing nodes at vdd/2) on the schematic, with the
setting changed in a copy of its deck, unless a note names another run.

**A tap switch that robbed the string.** The first select put a PMOS switch between each tap and the
source buffer's input. With its gate at 0 V and its channel near 1 V the switch drew 13 pA of gate
current from a string that carries 5 pA at slow_cold, and the default tap sat 15 mV deep at -20 C. The
buffer now has one input device on each tap and the switches in their drains, where their gate current
lands on the buffer's output node.

**V_EB spread of 41 mV at 25 C.** The base sink was a 0.15/20 um copy of the ibias diode, whose ratio
moved 4.5 times between ss and ff, so V_EB and the 25 C rate followed. The sink is eight 1/10 um devices
in series at the diode's width, which holds its current within 3% over the corners.

**Buffer gain at ff and 70 C.** The lv NMOS loads of the base buffer carried their nanoamperes at
17 mV of V_GS at fast_hot and 70 C, below saturation, and the buffer's output sat 8.6 mV off the base.
Long narrow loads (0.3/30 um) and an output device of eight load units, matched to the pull-up current,
brought every buffer error below 0.6 mV at every corner.

**Margins of the buffers.** With the Miller capacitor of 10 x 10 um and the output device carrying one
tail current, the loops bench gave 35 and 26 degrees at slow_cold. The Miller zero and the output pole
sat near unity gain because the output device's g_m was twice the input pair's. A quarter-size tail, an
output current of four tails and a 14 x 14 um capacitor give 72 to 77 degrees at every corner.

**Floating drains.** An open generator group left its drain node floating, and an unselected input of
the source buffer likewise, and the operating point failed gmin and source stepping at setting 2 at
typical and at setting 1 in one mismatch sample of the divider bench. Each open group's drain is now
parked at vdd and each unselected input's drain at the buffer's tail, by switches on the other
settings' lines, so no node floats.

**Operating points on the drawn core.** The first sign-off run on the drawn core (``signoff run
signoff/hebarr.toml --only spec``) failed gmin stepping in 10 of about 100 runs, among them the divider's
mismatch samples, the loops bench at fast_hot and the model's packet deck at fast_hot and 25 C, mostly
with "trouble" at the pnp. No gmin from 1 fS to 1 pS, no solver, pivot, iteration or stepping option
and no nodeset cured every case, and several cured one case while breaking another. Two causes were
found. The layout had been drawn before the source buffer's park switches and the four-device bias
sink were added, so its unselected inputs' drains floated; the spec-only run does not run LVS, and
``signoff extract`` named the eight missing devices. With them drawn, 10 runs still
failed. Magic also writes every finger as its own device (318 devices for the schematic's 150), and the
same failing decks converged with the fingers merged, each group of parallel fingers as one device
with its finger count, summed widths and junctions. ``make extract`` therefore writes the merged netlist
(layout/merge_parallel.py) and both configurations simulate it (``extracted``). The merge leaves the
core bench's energies within 0.0002 eV of the split netlist's. The benches also start vsb and vsh at
their levels for the run's temperature and setting, and the decks that visit three temperatures
reset the circuit before each. Even so, the loops bench's operating point at setting 2 and a divider
mismatch sample's at setting 2 still failed at typical, so the loops and divider benches stay at the
default setting, and the other settings' margins and generator drops are on the pending list. The
settings bench starts at the default and switches under clear, which converges at every corner.
Three decks needed more on the merged netlist, found by trying each deck at every corner and
temperature: the model's packet deck converges at 1 fS of gmin, its clocked ramps at 10 fS, and the
whole bench's -20 C decks without the junction nodeset. These choices hold for this netlist, and a
change of the core may need them chosen again. A run that fails still fails loudly.
**Energy at ff.** The first complete core gave 0.3088, 0.3017 and 0.2872 eV at slow_cold, typical and
fast_hot, below the stretch row's 0.29165 eV at fast_hot, and setting 2 spread from 0.4227 to 0.4930
eV. At df = 0 (the anti-log's source on vdd and its current near the fed density) the same loop gave
0.007, 0.004 and 0.001 eV, so the threshold cancelled over process, and the spread came from the
anti-log's I_DIV of 15 to 35 pA at -20 C against a floor of a few picoamperes. That floor was the gate
current of the 8/0.5 um output cascode, whose gate g1 sat 0.37 V above the summing node at fast_hot
and 0.16 V at slow_cold. A 4.8/0.3 um cascode and three times the anti-log width (I_DIV of 300 pA at 25
C, the plan's first budget) gave 0.3098, 0.3053 and 0.3062 eV, and 0.4813, 0.4639 and 0.4462 eV at
setting 2. Other changes tried on the way moved fast_hot by 0.002 eV or less: anti-log lengths of 1 to
16 um, the fed diode at half and twice its density, the log devices at 2 um, the log pair's ratio at 1
and 16, and the generator groups at twice their length.

**Supply power.** The junction reference first drew 39 nA at typical, and the power bench gave
456.6 nW. Its bias line now runs at half current through a four-device narrow sink, and the bench gives
440.5 nW (``signoff sim signoff/hebarr.toml power --corner typical --schematic`` on 9cbc468).


2 Crossings of the ranges
=========================

Each block's shortest bench was run once, outside CI, at four crossings of the specification's ranges
with ``make crossings`` on commit 4648b61, on the extracted core: ss at 1.32 V and -20 C with wcs
passives (slow_cold_high), ff at 1.08 V and 70 C with bcs passives (fast_hot_low), ss at 1.08 V and
-20 C with bcs passives (slow_bcs) and ff at 1.32 V and 70 C with wcs passives (fast_wcs). The figures
are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold_high
     - fast_hot_low
     - slow_bcs
     - fast_wcs
   * - divider.current_na
     - 0.0126
     - 2.199
     - 0.0105
     - 2.213
   * - loops.phase_margin_deg
     - 79.3
     - 64.6
     - 79.5
     - 65.4
   * - ota.gain_db (worst of v_d = 0 and 0.6 V)
     - 62.3
     - **53.6**
     - 60.2
     - 60.7
   * - ota.phase_margin_deg
     - 75.7
     - 75.1
     - 74.0
     - 77.0
   * - ota.cm_phase_margin_deg
     - 60.8
     - 66.0
     - 55.3
     - 71.5
   * - packet.sink_na
     - 20.6
     - 21.1
     - 20.2
     - 21.6
   * - comparator.errors
     - 0
     - 0
     - 0
     - 0
   * - startup.settle_ms
     - 3.73
     - 0.213
     - 3.87
     - 0.206

No run logged a transient operating point. One row is missed. At ff, 1.08 V and 70 C the OTA's gain at
v_d = 0.6 V falls to 53.6 dB (60.3 dB at v_d = 0), with the output common mode 12.7 mV above vcm at
that bias point. It is not mended yet and stands on the pending list as crossing_ota_gain. The mismatch
row was not run at the crossings (``--samples 0``).

With the fourth CMFB (section 1.4), ``make crossings`` was run again on commit 1754b2a. The startup
bench then stopped at slow_cold_high with a time step too small at ibias, 45.7 us into the supply ramp.
A copy of that deck with abstol at 1e-15 A finished, while a 2 us step limit or a 50 us supply ramp did
not. The default abstol of 1 pA lies above the divider's currents in the cold, so the startup bench now
sets abstol to 1e-15 A (commit 2435264), and it was rerun at the four crossings and the three corners. The figures are
listed below, with the startup bench's from that rerun.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold_high
     - fast_hot_low
     - slow_bcs
     - fast_wcs
   * - divider.current_na
     - 0.0073
     - 2.205
     - 0.0072
     - 2.220
   * - loops.phase_margin_deg
     - 79.4
     - 64.6
     - 79.7
     - 65.4
   * - ota.gain_db (worst of v_d = 0 and 0.6 V)
     - 63.6
     - **55.9**
     - 61.6
     - 60.9
   * - ota.phase_margin_deg
     - 76.8
     - 76.4
     - 75.1
     - 78.1
   * - ota.cm_phase_margin_deg
     - 60.2
     - 61.4
     - 52.7
     - 68.1
   * - packet.sink_na
     - 19.04
     - 20.86
     - 18.78
     - 21.19
   * - comparator.errors
     - 0
     - 0
     - 0
     - 0
   * - startup.settle_ms
     - 3.72
     - 0.19
     - 3.88
     - 0.21

No run logged a transient operating point. At fast_hot_low the gain at v_d = 0.6 V is 55.9 dB (60.5 dB
at v_d = 0), against 53.6 dB with the third CMFB. The integrator OTA's gain at v_d = 0.6 V is below
60 dB at 1.08 V and 70 C at tt, ss and ff, limited by the output stacks' headroom: 1.08 V at 70 C leaves
about 0.24 V under and over the outputs for two devices of about 0.12 V saturation voltage each, at
every process corner. The 55.9 dB at ff comes from the ota bench's ideal 20 nA on ibint and ideal I_DIV
source, which makes it optimistic against the integrator biased by the core. tt and ss at 1.08 V and
70 C are not corners of ``make crossings``, so no run of the project has printed their figure. The other
crossings that were run, ss at 1.32 V and -20 C and the two crossed-passive corners, give 60.9 to
63.6 dB, and the three locked corners give 60.9 dB or more at both v_d = 0 and 0.6 V. The miss stays
on the pending list as crossing_ota_gain. The common-mode margin at slow_bcs, 52.7 degrees,
is the closest to its limit of 50 degrees. The three corners of the startup bench gave 0.40, 3.94 and
0.19 ms with the new abstol (``signoff sim signoff/hebarr.toml startup --corner
typical,slow_cold,fast_hot``).


3 Junction reference by hand
============================

The emulated energy comes from the anti-log's source shift df V_EB, where V_EB is a pnpMPA's
emitter-base voltage with the emitter on vdd and the base sunk by 5 nA. ``make devchar`` (benches
devchar.sp and devchar_pnp.sp) gives its linear fit from -20 C to 70 C below. The kit's mismatch library
carries no mismatch parameter for pnpMPA, and ten seeds gave the same V_EB to six digits at each corner,
so the pnp adds nothing to the mismatch run.

=========== ============ ==================== ============ ============ ============
hbt corner  V_EB0 (V)    Slope (mV/K)         -20 C (V)    25 C (V)     70 C (V)
=========== ============ ==================== ============ ============ ============
typ         1.1901       -1.907               0.7073       0.6215       0.5357
wcs         1.1901       -1.919               0.7043       0.6180       0.5316
bcs         1.1901       -1.899               0.7094       0.6240       0.5385
=========== ============ ==================== ============ ============ ============

**Why the anti-log takes the shift.** The plan put the shift on the numerator generator G1. G1's drain
is the log source x1, which the OTA holds at the divisor log's source x2, and x2 sits only 73 mV below
vdd at slow_cold and -20 C (the first circuit's op). A shift of 2/7 V_EB is 0.20 V there, so G1 would
have no V_SD. The divisor log's gate must equal G2's for their thresholds to cancel, and vdd - x2 is
then eta V_T ln(S_L2 / S_G2), 0.14 V for the present 320 and 0.39 V only for a ratio near 3e6. The
anti-log stands in for the first generator and drives the summing node, which sits 0.5 V below it, so
its source can move down by 0.3 V. Both generators and the divisor log share the fed tap vg2, the loop
gives the anti-log's gate one fed diode drop plus eta V_T ln 4, and I_DIV is the fed density times
exp(-df V_EB / eta V_T) with no threshold content.

**String.** Seven elements span V_EB, each at V_EB / 7, 101 mV at ss and -20 C and 77 mV at ff and
70 C. From the fed diode (10 nA a square at V_D of 348 mV and 166 mV there) an element of 10 squares
carries 10 nA x 10 x exp(-(V_D - V_EB/7) / eta V_T), 7.7 pA at ss and -20 C and 8.2 nA at ff and 70 C
with its (1 - exp(-V/V_T)) factor of 0.93. The operating point gives 5 pA and 4.4 nA. Each tap loads it
only with one buffer input gate of 5 um2 at 0.2 to 0.3 V, a few tenths of a picoampere, and the n-well
leakage of its elements, which is picoamperes at 70 C where the string carries nanoamperes. A string
hung from the base instead would have taken its whole current from the 5 nA base sink at ff and 70 C.

**Buffers.** The base buffer's PMOS pair runs at a quarter of the PMOS line (about 0.7 nA at typical),
and its output device sinks the string current plus a pull-up of one line current. The source buffer's
NMOS pair runs at half the NMOS line and its output device sources a pull-down of twice the line plus
2 I_DIV (I_DIV and the replica). Both output devices carry four times the tail, so their g_m is eight
times the pair's, which puts the Miller zero at eight times and the output pole at about four times the
unity-gain frequency. A buffer offset of 3 mV moves I_DIV by about 10% at the source buffer and by 3% at
the base buffer, whose offset enters times df.

**Headroom at slow_cold, 1.08 V and -20 C.** The base sits at 0.376 V. The base buffer's pair sources
sit near 0.73 V, leaving 0.35 V for the four-device tail, and its loads need 0.25 V, leaving 0.48 V
across the pair. The source buffer's input sits at 0.88 V (0.78 V at setting 2), its tail node near
0.61 V (0.51 V), its loads 0.24 V below vdd, so the input devices keep 0.23 V (0.33 V), and its output
device keeps V_SD = df V_EB, 0.20 V (0.30 V). The generators keep 139, 103 and 170 mV of V_SD at
settings 0, 1 and 2 (divider bench at slow_cold), above 4 V_T of 87 mV.

**Expected energy.** The energy of the shift is df V_EB0 / eta, raised by the rise of eta with
temperature in a three-point fit. With V_EB0 = 1.190 V and the anti-log's eta from 1.196 at -20 C to
1.233 at 70 C, a fit of df V_EB / (eta k T) alone gives 0.147, 0.295 and 0.442 eV for df of 1/7, 2/7
and 3/7, and with the eta of ss and ff 0.294 and 0.297 eV at the default, a spread of about 1% over process.
The five lower string elements are 2 um long at the ten squares of the upper two. Their lower V_X puts
the default tap deeper at 0 K, which raised the energy of an earlier version of the core from 0.2979 to
0.3017 eV at typical against 1 um elements. The circuit gave the figures below.

=========== ============ ============ ============ ====================
ea_sel      slow_cold    typical      fast_hot     I_DIV, 25 C, typical
=========== ============ ============ ============ ====================
0 (2/7)     0.3098 eV    0.3053 eV    0.3062 eV    300 pA
1 (1/7)     0.1535 eV    0.1543 eV    0.1636 eV    343 pA
2 (3/7)     0.4813 eV    0.4639 eV    0.4462 eV    285 pA
=========== ============ ============ ============ ====================

The 25 C current at the default is 281, 300 and 304 pA at slow_cold, typical and fast_hot, within 6.4%
of typical, where the first circuit spread ten times.
