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

**False packets.** In the first whole runs the comparator's StrongARM latch jumped to its other state in a
single 85 ns time step about 0.6 us after it had decided, while the integrator outputs still moved after a
packet. Its SR latch followed, and a packet was started with v_d at +0.45 V. The same comparator alone
with the same input movement does not flip, so the jump is the Newton iteration of the whole circuit
taking the latch across. The whole bench now runs with reltol = 1e-4 and a 1 us step limit, under which
the false packets were not seen at 25 C and 70 C.

**Time step too small after 16 ms.** Every -20 C whole run with a clock period of 30.5176 us stopped at a
rising clock edge between 15.7 ms and 19.5 ms with a time step of about 1e-18 s, whatever the
integration method, reltol, gmin, rshunt, minbreak, clock edge or comparator node capacitance. The
step is at the resolution of a double near 17 ms, so a breakpoint could not be reached. With the period
and edges set to binary fractions of a second (2^-15 s and 2^-29 s) the same run reached its second
packet at 26.6 ms. The clock of the whole bench is set that way.

**Time step too small at slow_cold.** The -20 C whole run at slow_cold stops 13.5 us into the run with
"trouble with node ibias" under reltol 1e-4. It reaches 0.2 ms under reltol 1e-3, which gave false
packets at typical, and stops at 112 us with 10 pF on the bias pin and at 12.5 us with trapezoidal
integration. The fix is open.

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

1.5 Layout
----------

The core is drawn by one klayout.db script that places the kit's PCells (pmos, nmos, cmim, ntap1, ptap1)
one at a time in seven rows. From the bottom they are the NMOS mirror stacks, the NMOS cascodes with the
replica sink, the log OTA's NMOS, the divider's PMOS with the compensation capacitor, the log devices and
two rows of taps. A channel above each row holds one Metal3 track for each net of that row, and every
source, drain, gate pad and tie reaches its track by a straight Metal2 stub. Nets that leave a row climb a
Metal4 spine at the left edge, and each port and the taps vg1 and vg2 end on a labelled Metal1 pad at
the foot of its spine. Every PMOS sits in the n-well of its own source node with a 1 um ntap1 strip along
the bottom of the well, so each P+ active is within a device width plus 1 um of its tie (LU.a). Each NMOS
row has a ptap1 strip on vss in the same place. Dummies have gate, source and drain on the rail of
their well or on vss, and LVS drops them.

The matched groups are listed below.

.. list-table::
   :header-rows: 1

   * - Group
     - Arrangement
     - Reason
   * - G2 halves (1/8 um), anti-log and replica halves (2/16 um), G1 (1.1/8 um)
     - One vdd well, dummy, G2, A, R, G1, R, A, G2, dummy
     - I_DIV is set by the ratios of these four devices, and a linear gradient cancels about G1
   * - Numerator and divisor logs, 16 + 16 units (5/1 um)
     - Eight wells of four units, x1 x2 x1 x2 x2 x1 x2 x1, a dummy at each end
     - The divider takes the ratio of the two log currents, so both groups share one centroid
   * - Fed stack (4 + 4 units, 2/8 um) and spanning string (1 + 16 + 16 units, 0.5/8 um)
     - Two rows, the upper in the reverse order of the lower, s1 at the inner end of the lower row and
       a dummy at each outer end
     - vg1 is a fraction of the fed diode drop set by the unit ratios within the string
   * - ibias mirrors, integrator bias, fed-stack sink and cascode bias (1/10 um)
     - Side by side in one row, their cascodes side by side in the next
     - The copies of ibias keep their ratios over process and temperature
   * - Replica sink (0.15/10 um stacks)
     - Input and output units interleaved
     - The replica must equal I_DIV
   * - Log OTA input pair (five 0.5/10 um units a side)
     - Interleaved, a dummy at each end
     - Its offset adds to the log loop

The size changes that the layout made are listed below. Parallel units merge in LVS, so each change
keeps the device's total width.

.. list-table::
   :header-rows: 1

   * - Device
     - Schematic before
     - Drawn
   * - G2
     - One 2/8 um device
     - Two 1/8 um halves
   * - Anti-log, replica
     - One 2/8 um device each
     - Two 1/8 um halves each, later lengthened to 2/16 um for the fast corner (1.2)
   * - Wire loads
     - Estimated capacitors in the taps, the divider array and the log OTA
     - Removed, the extraction gives them

The figures of the drawn core are listed below. Each was taken on the extracted core by the command
shown. The mismatch figures are at 25 C, and the others at the temperatures of the corner or the bench.
The supply figures were taken before the string, fed sink, G1 and anti-log changes for the fast corner
(1.2) and have not been repeated since.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
     - Command
   * - DRC, LVS
     - no error, match
     -
     -
     - ``signoff run signoff/core.toml``
   * - Area
     - 29443 um2
     -
     -
     - ``signoff run signoff/core.toml``
   * - Energy of the core alone
     - 0.3014 eV
     - 0.3266 eV
     - 0.2690 eV
     - ``signoff run signoff/core.toml``
   * - Energy (arrhenius bench, worst of three supplies, with the range)
     - 0.2900 eV (0.2900 to 0.3073)
     - 0.3250 eV (0.2983 to 0.3250)
     - 0.2851 eV (0.2851 to 0.2857)
     - ``signoff sim signoff/hebarr.toml arrhenius --corner CORNER``
   * - Divider mismatch, sigma/mean of 30 samples
     - 8.00%
     - 7.72%
     - 8.30%
     - ``signoff sim signoff/hebarr.toml divider --corner CORNER``
   * - I_DIV change from 1.08 V to 1.32 V
     - 0.56%
     -
     -
     - ``signoff sim signoff/hebarr.toml divider --corner typical --at vdd=VDD --samples 0``
   * - Log loop phase margin
     - 68.2 deg
     - 79.4 deg
     - 64.5 deg
     - ``signoff sim signoff/hebarr.toml loops --corner CORNER``
   * - Whole circuit, line residual and packets
     - 5.36%, 2
     -
     -
     - ``signoff sim signoff/hebarr.toml whole --corner typical``
   * - Supply slope change
     - 6.73%
     - 6.23%
     - 3.28%
     - ``signoff sim signoff/hebarr.toml supply --corner CORNER``
   * - Start-up settling
     - 0.395 ms
     - 3.90 ms
     - 0.199 ms
     - ``signoff sim signoff/hebarr.toml startup --corner CORNER``

**Tap currents lost in the extraction.** The divider bench probed two tap devices by their instance
names, which the flat extraction renumbers. The bench now probes only ports and the labelled taps vg1
and vg2, and the tap currents are no longer printed.

**Log loop margin.** The extracted core puts the n-well and wiring capacitance of the sixteen numerator
logs on x1, and the log loop margin at typical fell from 85.7 deg on the schematic (the same command with
``--schematic``) to 70.6 deg. With the changes for the fast corner it is 68.2 deg, and the lowest,
64.5 deg at fast_hot, still clears 45 deg.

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

