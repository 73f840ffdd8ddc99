=========================
Hebarr Shelf-Life Monitor
=========================

1 Description
=============

Hebarr is a shelf-life monitor for the always-on domain of a low-power microcontroller in cold-chain
tags. Subthreshold currents of sg13_lv PMOS devices in a log-antilog translinear divider form a current
I_DIV whose temperature law is an Arrhenius rate with an activation energy of 0.307 eV. The energy is
taken from a fraction of a pnpMPA's emitter-base voltage, which extrapolates to the same 1.190 V at 0 K
at every process corner, so it holds over process without trim. A two-bit select also offers about
0.15 eV and 0.45 eV. A fully
differential integrator accumulates I_DIV on 3 pF cap_cmim feedback capacitors, a StrongARM comparator
decides at each rising edge of a 32.768 kHz clock, and the sequencer removes the charge again in packets
of 20 nA for one clock period. The number of packets is the emulated reaction's progress. A 40-bit
counter holds it, and an alarm is raised when its upper 16 bits reach a limit set on pins.

The IP is built in IHP SG13G2 with sg13_lv devices for a supply of 1.08 V to 1.32 V and a temperature
range of -20 C to 70 C. The principle follows T. Hirose et al., "Watch-Dog Circuit for Quality Guarantee
with Subthreshold MOSFET Current", IEICE Transactions on Electronics, vol. E87-C, no. 11, 2004, sections
2.1 and 2.3.

2 Block diagram
===============

The blocks and their connections are shown below. The taps, the junction reference and the divider form
the drawn core, hebarr_core. The integrator, comparator and logic are placed beside it.

::

   ibias --> hebarr_taps --vg2 vcas-----------> hebarr_divider --sump irep--> hebarr_integrator --outp outn--> hebarr_comparator
                |  ibint                       ^                            ^       ^                              | below
                |      hebarr_junction --vsh---+                            |       |                              v
                +-----------------------------------------------------------+       |
   clk ---------------------------------------------------------------------> packet clear <------- hebarr_logic --> count, alarm
                                              sel_n[2:0] <---------------------------------------------- ea_sel[1:0]

3 Pins
======

The pins of the analog part, hebarr_analog, are listed below. Digital pins swing from vss to vdd.

.. list-table::
   :header-rows: 1
   :widths: 12 12 60

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.08 V to 1.32 V
   * - ibias
     - input
     - 20 nA into the pin from the microcontroller's bias, independent of temperature
   * - sel0_n, sel1_n, sel2_n
     - input
     - Energy select lines from the logic's sel_n[2:0], active low with exactly one low
   * - clk
     - input
     - 32.768 kHz clock
   * - packet
     - input
     - Asserted for one clock period to remove one charge packet
   * - clear
     - input
     - Asserted while reset is asserted, shorts the feedback capacitors
   * - below
     - output
     - Asserted when v(outp) - v(outn) was below zero at the last rising clock edge

The pins of the logic, hebarr_logic, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 12 60

   * - Pin
     - Direction
     - Function
   * - clk
     - input
     - 32.768 kHz clock, the same as the analog part's
   * - rst_n
     - input
     - Asynchronous reset, active low
   * - below
     - input
     - Comparator decision from hebarr_analog
   * - limit[15:0]
     - input
     - Alarm limit, compared with count[39:24]
   * - ea_sel[1:0]
     - input
     - Activation energy select (section 4.4), written only while rst_n is asserted
   * - packet, clear
     - output
     - To hebarr_analog
   * - sel_n[2:0]
     - output
     - To hebarr_analog's select lines. Exactly one line is low for every static ea_sel, sel_n[0] for
       codes 0 and 3, sel_n[1] for code 1 and sel_n[2] for code 2
   * - count[39:0]
     - output
     - Number of packets since reset, saturating at all ones
   * - alarm
     - output
     - Asserted once count[39:24] reaches limit, held until rst_n is asserted
   * - overflow
     - output
     - Asserted while the count is saturated

4 Operation
===========

4.1 Charge balance
------------------

I_DIV is sourced into the summing node sump through a PMOS cascode, and a replica of it is sunk from
sumn, so the differential output v_d = v(outp) - v(outn) falls at 2 I_DIV / C_F. While packet is asserted,
a 20 nA sink draws charge from sump and a 20 nA source feeds sumn, which raises v_d by 2 Q_snk / C_F, where
Q_snk is the sink's charge over one period. The integrator keeps integrating I_DIV during a packet, so no
charge is lost. When idle, both packet currents are steered to the rails, so their mirrors never turn
off.

An input common-mode loop holds the summing nodes at vcmi and removes every net common-mode charge
through the sink on sumn. Over whole cycles the charge balance of sump alone therefore sets the count,
which is the charge of I_DIV divided by Q_snk. The replica, the packet source and C_F shape only the
waveform. An output common-mode loop holds the outputs at vcmo.

4.2 Sequencer timing
--------------------

The comparator resolves just after each rising clock edge. The decision is registered at the falling
edge, and a packet runs from the next rising edge to the one after. Decisions are ignored while a packet
runs and at the edge that ends it, so at most one packet comes in three periods and the loop carries up
to 6.7 nA. Comparator offset and metastability move the window of v_d or delay a packet by one period,
and never change the long-run count. At slow_cold the latch resolves 11.0 ns after the rising edge with
v_d = 0 and 10.3 ns with v_d = +-10 uV, and the comparator draws at most 1.4 nA averaged over a period.

After rst_n is released, clear stays asserted for two rising clock edges and falls at a rising edge, so
the first period after reset is whole.

4.3 Count and alarm
-------------------

The counter's clock is gated by the kit's sg13g2_lgcp_1, so the 40 count registers toggle only at the
rising edge that starts a packet. The count saturates at all ones and never wraps, and overflow is then
asserted. The alarm register is clocked by clk. It is set when count[39:24] is at or above limit and
stays set until rst_n is asserted. A limit of zero therefore asserts the alarm in the first period after
reset.

At 25 C and the typical corner a packet comes every 3.14 ms in the whole bench, so one step of
count[39:24] (2^24 packets) takes about 15 hours, and the count saturates after about 110 years.

4.4 Energy select
-----------------

The emulated energy is set by ea_sel, a static configuration input. It must be written only while rst_n
is asserted, and held while rst_n is released and afterwards. The decode is combinational and has no
synchroniser, so a write while rst_n is high is not supported. After a write under reset the core
reaches the new setting's I_DIV within 2 ms at slow_cold and -20 C, so rst_n should stay asserted for
2 ms after a write. The settings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 10 16 18 56

   * - ea_sel
     - Tap of V_EB
     - Nominal energy
     - Use
   * - 0, 3
     - 2/7
     - 0.307 eV
     - Default, on which every row of section 5 is judged
   * - 1
     - 1/7
     - 0.1546 eV
     - Lower energy
   * - 2
     - 3/7
     - 0.4714 eV
     - Higher energy

5 Electrical characteristics
============================

The figures below come from the ``signoff run`` of ``.ci/run`` on a clean clone of commit 5fc50b6. The
corners are typical (tt, 1.2 V, 25 C), slow_cold (ss, 1.08 V, -20 C, wcs passives) and fast_hot (ff,
1.32 V, 70 C, bcs passives). The core is simulated as drawn and extracted with its capacitance, and the
integrator and comparator as schematics with estimated wire loads. A row whose figure is given at one
corner is stated at that corner alone.

.. list-table::
   :header-rows: 1
   :widths: 22 16 14 14 14 20

   * - Parameter
     - Limit
     - typical
     - slow_cold
     - fast_hot
     - Source
   * - Emulated energy, 1.08 V to 1.32 V (eV)
     - 0.26095 to 0.35305
     - 0.300 to 0.301
     - 0.324 to 0.325
     - 0.270 to 0.271
     - extracted core
   * - Emulated energy, stretch (eV)
     - 0.29165 to 0.32235
     - 0.300 to 0.301
     - 0.324 to 0.325
     - 0.270 to 0.271
     - extracted core, missed
   * - Slope change, 1.08 V to 1.32 V at 25 C (%)
     - 5 at most
     - 0.22
     - 0.18
     - 0.72
     - extracted core
   * - I_DIV spread at 25 C, sigma/mean of 30 samples (%)
     - 25 at most
     - 8.0
     -
     -
     - extracted core
   * - OTA DC gain, worst of v_d = 0 and 0.6 V (dB)
     - 60 at least
     - 61.5
     - 61.6
     - 60.9
     - schematic
   * - OTA differential phase margin (deg)
     - 60 at least
     - 76.6
     - 76.7
     - 76.8
     - schematic
   * - OTA common-mode phase margin (deg)
     - 50 at least
     - 63.3
     - 57.9
     - 63.5
     - schematic
   * - Slope linearity, 0 to 0.6 V (%)
     - 3 at most
     -
     - 1.16
     -
     - extracted core
   * - Whole circuit, 25 C slope off the line (%)
     - 5 at most
     - 4.21
     - 4.22
     - 0.54
     - extracted core
   * - Whole circuit, fewest packets at any temperature
     - 2 at least
     - 2
     - 2
     - 2
     - extracted core
   * - Power at 1.2 V and 25 C (nW)
     - 500 at most
     - 409.2
     -
     -
     - extracted core, routed logic
   * - Loop phase margin, worst of log and input common-mode loops (deg)
     - 45 at least
     - 68.2
     - 79.4
     - 64.5
     - extracted core
   * - Start-up to I_DIV within 2% and common mode within 20 mV (ms)
     - 10 at most
     - 0.39
     - 3.96
     - 0.19
     - extracted core
   * - Model slope against the transistors (%)
     - 5 at most
     - 0.91
     - 0.89
     - 1.60
     - model against a clocked ramp, extracted core
   * - Model week count against the closed form (%)
     - 3 at most
     - 0.83
     - 0.88
     - 0.48
     - model
   * - Logic bench failures
     - 0
     - 0
     -
     -
     - RTL and model
   * - Unknown outputs after reset
     - 0
     - 0
     -
     -
     - RTL
   * - Routing violations
     - 0
     - 0
     -
     -
     - routed logic
   * - Setup and hold slack, worst of slow and fast Liberty with 5% derate (ns)
     - 0 at least
     - 10258.3 and 0.134
     -
     -
     - routed logic
   * - Packet sink on sump, mean over one period (nA)
     - 18 to 22
     - 19.5
     - 18.8
     - 21.2
     - extracted core
   * - Comparator wrong decisions, inputs down to 2 mV
     - 0
     - 0
     - 0
     - 0
     - schematic
   * - Model sump sink charge at -20, 25 and 70 C (fC)
     - 549.316 to 671.387
     - 584.0 to 608.4
     - 573.2 to 596.0
     - 602.8 to 646.5
     - extracted core

The whole bench gives the operating figures below in the same run. The packet step is the settled step
of v_d at each packet, and the headroom is each output's smallest distance from a rail.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14

   * - Parameter
     - typical
     - slow_cold
     - fast_hot
   * - Idle slope of v_d at -20, 25 and 70 C (V/s)
     - 16.3, 125.4, 610.2
     - 4.44, 40.4, 222.7
     - 64.9, 416.2, 1655.0
   * - Packet step at 25 C (V)
     - 0.395
     - 0.353
     - 0.453
   * - Output headroom (mV)
     - 396
     - 355
     - 430
   * - Summing-node common-mode excursion (mV)
     - 16.3
     - 14.1
     - 19.7

The power at each corner with the packet loop running is listed below, from ``signoff sim
signoff/hebarr.toml power --corner CORNER`` on commit 839ffb0. The analog part is the mean over 32
whole clock periods from the clock edge that starts the first packet after reset, with the
sequencer closing the loop. The logic is taken by OpenSTA's report_power from the routed database with
its parasitics, at one packet in eight clock periods, with the kit's Liberty of the same process nearest
in supply. The kit has no Liberty near -20 C or 70 C, so the slow_cold logic is taken at 125 C and
overstates its leakage, and the fast_hot logic is taken at -40 C and understates it. The power row of
the specification is stated at typical.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14

   * - Parameter
     - typical
     - slow_cold
     - fast_hot
   * - Analog supply (nW)
     - 296.8
     - 236.0
     - 427.3
   * - Bias pin, 20 nA at 1.2 V (nW)
     - 24.0
     - 24.0
     - 24.0
   * - Logic (nW)
     - 88.4
     - 279.3
     - 161.4
   * - Logic leakage, included above (nW)
     - 56.8
     - 254.0
     - 122.3
   * - Total (nW)
     - 409.2
     - 539.3
     - 612.7
   * - Packets in the 32 periods
     - 1
     - 1
     - 4
   * - Liberty of the logic
     - typ, 1.2 V, 25 C
     - slow, 1.08 V, 125 C
     - fast, 1.32 V, -40 C

The bias figure is the power that the 20 nA bias current draws at the pin from a 1.2 V source. The
power of its own source, the microcontroller's 20 nA reference, is not included. The 1474 fill cells of
the routed logic hold no devices and add nothing.

6 Typical curves
================

The curves below were drawn by ``make plots`` on commit 271360e, which runs the arrhenius bench at
1.2 V and the whole and model benches at typical, each through ``signoff sim``, and then doc/plots.py.

The integrator's ramp slope follows one Arrhenius line at each corner. The slope of each fit gives the
emulated energy in the legend.

.. image:: arrhenius.png

The whole circuit at typical and 25 C ramps v_d down at 2 I_DIV / C_F and raises it by one packet step
when the comparator finds it below zero. Clear is released at the start of the run.

.. image:: whole.png

The clocked model counts the week profile of the test cases in compressed time, and its count follows
the closed form of the rate law fitted to the block runs. This curve was redrawn by doc/plots.py from the
model run at typical on commit 85a8366.

.. image:: week.png

7 Noise
=======

ngspice has no periodic noise analysis, so the noise of the clocked loop is not simulated. The figures
below are an estimate from ``.noise`` at the operating point, made by ``make noise`` on commit 4f941ef.
The count is the charge of I_DIV on sump over the charge of the packet sink, so the bench takes the
current noise of those two currents, each into a source at the summing-node level, with the core biasing
the integrator as in the product. The relative noise of a one-hour mean weights the spectrum by the sinc
function of a one-hour average, from 1 uHz to 16.4 kHz.

.. list-table::
   :header-rows: 1
   :widths: 36 14 14 14

   * - Parameter
     - typical
     - slow_cold
     - fast_hot
   * - I_DIV at the corner's temperature (pA)
     - 188
     - 7.19
     - 2219
   * - I_DIV noise density at 1 Hz (fA/sqrt(Hz))
     - 150
     - 6.8
     - 1552
   * - I_DIV noise density at 1 kHz, over that of 2 q I_DIV
     - 8.2
     - 3.2
     - 27.9
   * - I_DIV relative noise of a one-hour mean (ppm)
     - 1755
     - 1940
     - 1550
   * - Packet sink noise density at 1 Hz (pA/sqrt(Hz))
     - 10.5
     - 11.0
     - 10.0
   * - Packet sink relative noise of a one-hour mean (ppm)
     - 1192
     - 1299
     - 1050

Both are flicker noise at low frequency and stay near 0.2% of a one-hour mean. The sink's charge counts
only while a packet runs, and the figure takes it as always on. The noise of the integrator OTA and the
comparator was not estimated. It moves the level of v_d at which a packet starts, which shifts the window
and not the long-run count (section 4.2).

8 Model
=======

The real-number model (model/hebarr_model.sv) stands for the divider, integrator and comparator in
Icarus. The equations are listed below, with T in kelvin and A the OTA's differential DC gain.

.. list-table::
   :header-rows: 1
   :widths: 24 60

   * - Quantity
     - Model
   * - Divider current
     - I_DIV(T) piecewise linear in ln I_DIV against 1/T through the block runs at -20, 25 and 70 C,
       extrapolated along the end pieces
   * - Sink charge
     - Q_snk(T), interpolated in the same way
   * - Idle ramp
     - dv_d/dt = -(2 I_DIV(T) / C_F) A / (1 + A)
   * - Packet
     - v_d rises by (2 Q_snk(T) / C_F) A / (1 + A) over the period with packet high
   * - Clear and clipping
     - v_d is held at 0 while clear is high, and limited to the supply on either side
   * - Decision
     - below is set just after each rising clock edge to v_d + V_OS < 0

The model bench takes every parameter from block runs at the corner it runs at: I_DIV from the core
alone, Q_snk from the sump sink over one packet, C_F from a cap_cmim of the feedback capacitor's size, A
from an ac run of the integrator OTA and V_OS from the comparator alone. The model's slopes are held to a
clocked ramp of the analog top level that the bench runs at -20, 25 and 70 C. Its week count runs
through the clocked loop with the logic in compressed time (half a second for each profile hour) and is
held to the closed form of the rate equation whose energy and 25 C prefactor are fitted to I_DIV / Q_snk
at the three temperatures. The age error is the same count over a chilled week against 0.307 eV with the
prefactor I_DIV(25 C) / Q_snk(25 C), which is what a user of the untrimmed IP sees. The parameters and
figures of ``signoff sim signoff/hebarr.toml model --corner CORNER`` on commit 85a8366 are listed
below, with the core extracted and the integrator and comparator as schematics.

.. list-table::
   :header-rows: 1
   :widths: 36 14 14 14

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - I_DIV at -20 C (pA)
     - 24.14
     - 7.202
     - 87.31
   * - I_DIV at 25 C (pA)
     - 188.3
     - 66.87
     - 561.5
   * - I_DIV at 70 C (pA)
     - 907.4
     - 366.5
     - 2217
   * - Q_snk at -20 C (fC)
     - 584.0
     - 573.2
     - 602.8
   * - Q_snk at 25 C (fC)
     - 595.7
     - 584.6
     - 616.2
   * - Q_snk at 70 C (fC)
     - 608.4
     - 596.0
     - 646.5
   * - C_F at 25 C (pF)
     - 3.0043
     - 3.3040
     - 2.7045
   * - OTA gain (dB)
     - 63.41
     - 64.66
     - 61.43
   * - V_OS (uV)
     - -0.76
     - -0.0004
     - -0.073
   * - Ramp slope at -20 C (V/s)
     - 16.21
     - 4.387
     - 64.36
   * - Ramp slope at 25 C (V/s)
     - 125.5
     - 40.09
     - 415.9
   * - Ramp slope at 70 C (V/s)
     - 605.6
     - 220.5
     - 1665
   * - Model slope error at -20 C (%)
     - -0.90
     - -0.67
     - +0.24
   * - Model slope error at 25 C (%)
     - -0.18
     - +0.90
     - -0.25
   * - Model slope error at 70 C (%)
     - -0.33
     - +0.58
     - -1.61
   * - Largest slope error (%)
     - 0.90
     - 0.90
     - 1.61
   * - Fitted energy of I_DIV / Q_snk (eV)
     - 0.2980
     - 0.3234
     - 0.2634
   * - Week count before scaling
     - 15417
     - 5496
     - 44901
   * - Week count
     - 111002400
     - 39571200
     - 323287200
   * - Week closed form
     - 111931760
     - 39919255
     - 321754300
   * - Week error against the fitted rate (%)
     - -0.83
     - -0.87
     - +0.48
   * - One packet a stretch (%)
     - 0.25
     - 0.69
     - 0.08
   * - Cold-chain count
     - 87552000
     - 29678400
     - 271648800
   * - Cold chain at 0.307 eV
     - 84650243
     - 30635662
     - 244060670
   * - Age error at 0.307 eV (%)
     - +3.43
     - -3.12
     - +11.30

The model's slope is within 1.61% of the clocked transistor ramp and its week count within 0.87% of the
closed form at every corner, against 5% and 3%. The model's sink charge lies within the packet_charge
limits as charge, 549.316 fC to 671.387 fC, at every corner.

9 Layout
========

The core (taps and divider) is drawn by layout/hebarr_core.py with the kit's PCells and measures
236.2 um by 124.6 um (29443 um2). The generators, anti-log and replica PMOS form one common-centroid
array with dummies at the ends, the two log groups are interdigitated with dummies, and every PMOS sits in
the n-well of its own source node with its own tie. DRC shows no error and LVS matches 124 devices and
8 ports. The integrator, comparator and logic are not drawn yet. The routed logic, from the stock
OpenROAD flow with sg13g2_stdcell, holds 1474 fill cells and no decap.

.. image:: hebarr_core_layout.png

10 Not yet met
==============

The items below stand on the sign-off's pending list.

.. list-table::
   :header-rows: 1
   :widths: 20 64

   * - Item
     - State
   * - Energy, stretch
     - 0.270 eV at fast_hot and 0.325 eV at slow_cold against 0.307 eV within 5%. The energy follows
       V_X, which moves by 8.5% between ss and ff.
   * - Packet sink
     - 19.5, 18.8 and 21.2 nA against a design value of 20 nA. The spread follows ibint.
   * - Window at fast_hot
     - The packet step with bcs capacitors is 0.45 to 0.48 V, above the plan's 0.45 V top of the window.
       The outputs keep 430 mV or more of headroom there.
   * - OTA gain at a crossing
     - 55.9 dB at v_d = 0.6 V at ff, 1.08 V and 70 C, against 60 dB, because both output stacks run out
       of headroom there.
   * - Whole-bench CPU time
     - 0.32 to 0.51 s a clock period in CI at typical and slow_cold, and 0.75 to 1.01 s at fast_hot, against
       an aim of 0.25 s.
   * - Flow checks
     - The flow's 15 global density and coverage items are met only inside a chip with its fill, both
       corners are timed with one RC extraction, and the clock tree's dummy load has a minimum
       capacitance item.
