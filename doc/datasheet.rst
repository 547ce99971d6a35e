PRODAZ supply-droop detector
============================

PRODAZ watches a core rail and asserts FLAG when two successive decisions, 10 ns apart, find
the rail below the threshold that CODE selects. The rail is divided by exactly 7/8 on chip, the
thresholds come from a resistor ladder across the bench reference, and an auto-zeroed
comparator stores its own offset on two MIM capacitors in every cycle, so you need no trim.

Design
------
The rail enters an rppd divider of eight identical units, one above VDIV and seven below, so
the divided rail is exactly 7/8 of VMON by unit count. A transmission-gate mux passes either
VDIV or the tester pad to VSIG. A ladder of 60 identical rppd units across VREF gives taps 42
to 57, and a tap mux driven by a one-hot SEL passes the selected tap to VTH. Tap 42 + CODE sits
at 7/8 of 0.84 V + 20 mV x CODE, so the threshold needs no trim.

The comparator samples both inputs twice a cycle. During auto-zero the plate CP takes VTH and
CN takes VSIG while the resistively loaded NMOS pair sits in unity feedback, which stores the
pair's offset on the two cap_cmim capacitors. In compare the plates swap, so the gates see
alpha x 2 x (VSIG - VTH) and none of the pair's offset. A back-to-back inverter latch, held in
reset until the strobe, resolves the preamp's output, and an SR stage holds DEC for the
sequencer. The latch's own offset is not cancelled but divided by the preamp's gain, and the
trip point that remains is the one the characteristics below give.

The sequencer runs on the 400 MHz bench clock and makes the phases from both of its edges. It
registers DEC once a cycle, filters it into FLAG, synchronises the mode pins and drives the tap
mux. It is synthesised onto the kit's standard cells.

Operation
---------
You supply VDDA and VDDD (equal, 1.08 V to 1.32 V), a 1.050 V reference on VREF, a 10 uA bias
current into IBIAS and a 400 MHz clock on CLK with a duty cycle of 45% to 55%. VDDA must be up
before VREF and VMON are applied. With VMON and VREF present while VDDA is 0, the start-up
bench measured 514 to 932 uA flowing from those pins into the substrate, depending on the
corner (startup bench of ``signoff run``, core extracted).

While RST_N is low the channel sits in auto-zero, the latch is cleared, and CODE, TEST and
AZ_DIS are loaded. After RST_N is released, one warm-up decision is discarded, and FLAG can
rise after the second counted decision below the threshold. Each decision cycle is:

.. list-table::
   :header-rows: 1

   * - Phase
     - Time in the cycle
     - Purpose
   * - FB (or FIX with AZ_DIS = 1)
     - 0 to 3.75 ns
     - preamp in unity feedback, offset stored on CP and CN
   * - AZA
     - 0 to 5.00 ns
     - threshold onto CP, divided rail onto CN
   * - CMP
     - 6.25 to 8.75 ns
     - plates swapped, the preamp sees 2 alpha k (VMON - threshold)
   * - RST
     - 0 to 7.50 ns
     - latch equalized, its fall is the strobe
   * - DEC capture
     - 8.75 ns
     - decision registered, FLAG updated

A change of CODE, TEST or AZ_DIS is synchronised, applied at the start of a cycle, and the
decision that follows it is not counted. It clears FLAG, except a change that only raises
CODE, which keeps a droop flagged. A single counted decision above the threshold clears FLAG.

Modes
-----
Normal operation is the default after reset. TEST = 1 routes PAD through the same mux in place
of VDIV, so a tester can drive the comparator directly at divided scale. Drive PAD with 7/8 of
the rail level that you want to test. The pad path differs from the rail path only in its source
impedance, and the test-mode trip lies within 1.5 mV (at the rail) of the direct trip at every
corner with a 1 kOhm tester source and 0.5 pF on PAD. More capacitance on PAD takes the pad trip
further below the direct trip, so keep the pad's own capacitance small.

AZ_DIS = 1 replaces the feedback phase FB by FIX, which ties both gates to the fixed bias VFIX.
The comparator then shows the pair's raw offset, and the difference between the raw and the
auto-zeroed trip points is the offset that auto-zero removes. Read that difference as an
estimate, because the raw trip is also moved by the FIX and AZA switching (see the open rows
below).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDDA, VSS
     - supply
     - analog supply, 1.08 V to 1.32 V
   * - VDDD
     - supply
     - sequencer and switch-driver supply, equal to VDDA
   * - VMON
     - analog in
     - monitored rail, 0 V to 1.32 V
   * - PAD
     - analog in
     - tester pad, at divided scale (7/8 of the rail it stands for)
   * - VREF
     - analog in
     - reference, 1.050 V
   * - IBIAS
     - analog in
     - bias current, 10 uA sunk into a diode-connected NMOS
   * - CLK
     - in
     - 400 MHz, duty cycle 45% to 55%
   * - RST_N
     - in
     - asynchronous reset, active low
   * - CODE[3:0]
     - in
     - threshold, 0.84 V + 20 mV x CODE at the rail
   * - TEST
     - in
     - 1 selects PAD in place of the divided rail
   * - AZ_DIS
     - in
     - 1 ties the preamp's gates to VFIX in place of auto-zero (raw offset)
   * - FLAG
     - out
     - droop flag, asserted after two successive below decisions
   * - DEC
     - out
     - registered decision of the last cycle, 1 = rail below the threshold


Integration
-----------
Bring up VDDA first, then VREF and VMON. With VMON and VREF present while VDDA is 0 V, the
start-up bench measured 514 uA (tt) to 932 uA (fast) flowing from those pins into the
substrate through the muxes' PMOS junctions (startup bench of ``signoff run``, core
extracted).

VDDD feeds the sequencer and the switch drivers. Tie it to VDDA's level. The latch makes its own
reset on VDDA, and no decision was wrong or lost with the two supplies 0.24 V apart either way
at slow and fast (latch_supplies bench).

VREF is specified at the pin and is loaded by the ladder (about 74 uA at 1.05 V, 78 uW at
typical from the power bench). Every ohm of source resistance in front of VREF lowers the
thresholds by about 0.06 mV (code 0) to 0.08 mV (code 15) at the rail, so keep the reference's
output impedance to a few ohms, or account for it. The benches drive VREF through 10 ohm.

IBIAS takes a 10 uA current into a diode-connected NMOS, which mirrors it to the preamp, the
latch and the fixed bias, so the pin sits at that NMOS's gate-source voltage.

VMON is loaded by the divider, 16.7 kOhm to VSS at typical (60 uW from a 1.0 V rail). Its own
source resistance lowers the ratio as R / 16.7 kOhm.

CLK must run at 400 MHz with a duty cycle of 45% to 55%. The strobe follows the start of compare
by CLK's low time, so the decision time of the characteristics is taken at 45% high, where the
strobe comes latest (1.375 ns after compare starts).

Characteristics
---------------
The table is generated from the values of ``signoff run signoff/droop.toml`` and
``signoff run signoff/core.toml`` by ``make datasheet``. The corners are tt (1.2 V, 27 C), slow
(ss, 1.08 V, 0 C, worst-case passives) and fast (ff, 1.32 V, 110 C, best-case passives). Min
and Max are taken over the corners and the cases of each row, and Typ is the worst case at tt.
The source column says what was simulated: the comparator core as its layout extracted with
wiring capacitance (Magic), the divider, muxes and ladder as transistors on their schematics,
the sequencer as RTL co-simulated in Icarus or as its gate netlist on the kit's standard-cell
transistors. The rows from the input mux's on resistance onward are the project's own, from the
design review, and the last row is the drawn core's own configuration, ``signoff/core.toml``.

.. include:: characteristics.rst

Two of the project's own rows are open and stand in ``signoff/pending`` with three recorded
attempts each (``doc/attempts``). The plates settle within 0.64 to 0.93 mV of their sources when
FB opens, against the 0.2 mV intended, because the gates' common level settles through the
loads and the switches in about 4 to 5 ns. Near the trip point this residue is small, and the
trip-point rows are met. After a large rail step it is not. At the slow corner the first
decision after the rail steps from 1.32 V to 20 mV below the threshold, or from 0 V to 20 mV
above it, just before auto-zero starts, is wrong, so FLAG rises or clears one decision later.
The decision after it is right. The raw-offset reading with AZ_DIS lies up to 2.5 mV (tt) from
the offset that auto-zero stores, against 0.5 mV intended. The offset sigma at fast misses the
2 mV stretch goal.

Comparator model
----------------
``model/comparator.sv`` is a real-number SystemVerilog model of the analog channel, for
system simulation with the sequencer. Its ports are those of the analog channel: VMON, PAD and
VREF as reals, the phases, SEL and TESTSEL from the sequencer, and DEC out. Its equations are
those of the design:

- VSIG = k VMON, or PAD with TESTSEL, and VTH = VREF x ratio of the selected tap.
- The plates are sampled when AZA falls and at the strobe, and the gates step by
  alpha ((VSIG - VTH)\ :sub:`compare` + (VSIG - VTH)\ :sub:`auto-zero`).
- The preamp output is A (gates - 2 alpha Vos), where Vos is the trip offset that auto-zero
  leaves, Vos = Vos0 + c (R_threshold - R_signal). The gates' common-level current flows through
  both sources, so the offset moves with the difference of their resistances.
- With AZ_DIS the pair's raw offset takes the place of Vos, and the latch decides below when the
  output is below the latch's offset, which is divided by A at the input.
- DEC follows the start of compare by t(1 mV) + tau ln(1 mV / overdrive), never less than
  t(20 mV). It holds until the next decision and is unknown from power-up until the first.

The model bench of ``signoff run`` takes every parameter from block simulations at the same
corner: the divider's ratio and input resistance, the ladder's taps through the tap mux with
the source impedance at each code (resistance and the capacitance at the output, from an AC
run), the core's trip offset, alpha and gain at codes 0 and 15 with those source impedances,
and the decision time at 1, 4 and 20 mV of overdrive. It then finds the model's trip points
with the sequencer in Icarus and compares them with the analog channel's trip points taken
from decisions at codes 0, 7 and 15. Code 7 is not one of the points that the offset is taken
at, so it tests the model's equations. Without a parameter file the model runs on its design
values (k = 7/8, taps (42 + n)/60, no offset), which is how the logic bench uses it.

.. include:: model_parameters.rst

.. include:: long_record.rst

Plots
-----
``make plots`` draws these from the records of the last ``signoff run signoff/droop.toml``.

.. figure:: trips.png

   Trip-point error of the 16 codes at each corner, taken from decisions of the whole channel
   (trips bench, core extracted).

.. figure:: offset.png

   Trip-point error over 30 mismatch samples a corner, after auto-zero and with AZ_DIS (offset
   bench, core extracted).

.. figure:: decision.png

   Decision time from the start of compare against the overdrive beyond the trip, at 50% clock
   duty (model bench, core extracted), with the model's law.

.. figure:: flag_tt.png

   FLAG following 20 mV droops at three phases of the cycle, and clearing after a change to a
   threshold that the rail is above (flag bench at tt, code 15, core extracted).

.. figure:: channel_tt.png

   The whole channel's scripted sequence at typical (channel bench, core extracted).

.. include:: crossings.rst

.. include:: flow.rst

Layout
------
The comparator core is one cell of 8750 um2, drawn by ``layout/core.tcl`` in Magic. Its input
pair and the capacitor array are common-centroid with dummies. ``make margins`` measures two
IHP rules on its GDS: the farthest N+ outside an N-well lies 12.1 um from a substrate tie
(LU.b allows 20 um, margin 7.9 um), and the tightest space beside a wide line is 0.31 um above
its rule, on Metal5.

.. figure:: core_layout.png

   The drawn comparator core (``make layout-png``).
