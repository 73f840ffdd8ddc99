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
bench starts it holding a decision (``.ic`` on state_b). At fast_hot and -20 C the stepping also left the
numerator log loop with x1 0.2 V below its working point. A nodeset puts x1 at the generator's drop below
vdd, 95 mV at -20 C and about 1.2 mV/K more above that. In scratch runs of the whole deck the operating
point then converged at all three corners and temperatures, and the startup and power benches converged at
every corner. The power bench steers the latch and x1 with nodesets, because an ``.ic`` on the latch made
its operating point fail at slow_cold. With the 0.3/0.5 um comparator pair the start-up run at slow_cold
stopped at 28.6 us with a time step too small at ibias while the supply rose in 10 us. It runs through
with a 20 us ramp, which the bench now uses.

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

**Temperature option in the characterisation.** ``option temp=$temp`` in a loop variable named temp gave
"bad type given for option temp". The loop variable was renamed and the temperature is set with
``set temp``.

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
ratio with corner and temperature. The sink is now seven series devices at the input width.

**Energy spread of 20% over process.** V_X differs between lengths. Every exponential device now uses
one L = 8 um unit.

**Residual of -6%.** The fed diodes were too sparse. Their density was raised to 5.7 nA a square.

**Errors of 20% to 60% at 70 C.** Gate-induced drain leakage and gate tunnelling of the log devices with
their drains at vss. Drain cascodes biased at vcas, from an NMOS follower, fix it.

**I_DIV 6% high with a pin dependence of 3.5%.** Gate tunnelling from g1 through a large output cascode.
A small 8/0.5 um self-cascode replaced it.

**Energy at the fast corner.** The emulated energy is -16.6% at ff and 1.32 V, outside the 15% of the
specification. The anti-log runs near 15 nA a square at ff and 70 C, close to moderate inversion, and
its density is set by generator headroom and the numerator log's V_SG. Five attempts were recorded:
one unit length everywhere (-24% to -16.6%), a shorter first generator (erratic at ff, up to -84% of
residual), shorter string elements (+0.003 eV), four times the anti-log area (+0.006 eV) and a larger
PTAT lift of the taps (-19% to -21%). The fix is open.

**Generator headroom at slow_cold.** The generators' V_SD is 80 mV at slow_cold and -20 C, against
4 V_T = 87 mV. Their saturation factor cancels in I_1 / I_2. A larger lift reaches 86.9 mV but moves the
fast corner to -18.8%, so the better energy was kept. The fix is open.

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

**Integrator slope above 2 I_DIV / C_F.** At typical the ramp after clear runs 14%, 11% and 24% above
2 I_DIV / C_F at -20, 25 and 70 C, and the whole circuit's slope between packets, with v_d positive, is
lower than the ramp with v_d negative. Minimum-length clear switches were suspected of leaking across
the feedback capacitors and were lengthened to 2 um, which moved the arrhenius slopes by less than 3%.
The cause is still open.

**Supply current.** The integrator draws 170 nA without the packet currents against a budget of 150 nA,
because the OTA alone takes 120 nA.
