PRODAZ supply-droop detector
============================

PRODAZ watches a core rail and asserts FLAG when two successive decisions, 10 ns apart, find
the rail below the threshold that CODE selects. The rail is divided by exactly 7/8 on chip, the
thresholds come from a resistor ladder across the bench reference, and an auto-zeroed
comparator stores its own offset on two MIM capacitors in every cycle, so you need no trim.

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

Characteristics
---------------
Figures below are from ``signoff run signoff/droop.toml``, at the corners tt (1.2 V, 27 C),
slow (ss, 1.08 V, 0 C) and fast (ff, 1.32 V, 110 C). The comparator core runs as its extracted
layout (wiring capacitance), and the divider, muxes and ladder as transistors on their
schematics. The noise estimate and the loop margin come from the core's schematic leaves.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Value
     - Limit
   * - Thresholds
     - at the rail, CODE = 0 to 15
     - 0.84 V + 20 mV x CODE
     -
   * - Trip-point error
     - tt, 16 codes
     - 1.34 mV worst (tt), 2.30 mV worst at fast
     - 6 mV
   * - Offset sigma after auto-zero
     - 30 mismatch samples a corner
     - 1.66 mV (tt), 1.52 mV (slow), 2.22 mV (fast)
     - 4 mV
   * - Decision time
     - slow, 1 mV beyond the trip, 45% high clock
     - 1.86 ns (regeneration time constant 0.049 ns)
     - 2 ns
   * - Flag latency
     - 20 mV step through the threshold, codes 0 and 15
     - 2.49 cycles
     - 3 cycles
   * - FLAG after reset release
     - rail 20 mV below
     - 3.46 cycles worst (slow)
     - 4 cycles
   * - Test-mode trip against direct trip
     - 1 kOhm at the pad, every corner
     - 1.03 mV worst (slow)
     - 1.5 mV
   * - Auto-zero loop phase margin
     - differential; common mode has no unity crossing
     - 113.5 deg worst (slow)
     - 60 deg
   * - Input noise
     - .noise estimate, auto-zero and compare
     - 0.30 mV rms (tt), 0.27 mV rms (slow), 0.35 mV rms (fast)
     - 0.6 mV rms
   * - Power
     - tt, 100 MHz decisions, divider and ladder included
     - 474 uW
     - 700 uW
   * - Current into VREF and VMON with VDDA at 0 V
     - start-up bench, per corner
     - 514 to 932 uA
     -
   * - Room below VDDA + 0.2 V on the gates
     - rail stepped between 0 V and 1.32 V
     - 51.6 mV (tt), 66.2 mV (slow), 96.6 mV (fast)
     - 0 mV

VDDA and VDDD may lie up to 0.24 V apart either way: the latch makes its own reset on VDDA,
and no decision was wrong or lost with the two supplies crossed at slow and fast.

The offset sigma at fast misses the 2 mV stretch goal. The plates settle within 0.93 mV of
their sources when FB opens (0.2 mV intended), and the raw-offset reading with AZ_DIS lies up
to 2.51 mV from the offset that auto-zero stores (0.5 mV intended), so read the raw offset as
an estimate.

Plots
-----
The plots are generated by ``prodaz/plots.py`` (``make plots``) from the records of
``signoff run signoff/droop.toml``.

.. figure:: channel_tt.png

   Whole channel at typical, core extracted, from the channel bench of ``signoff run``: the
   rail against the applied threshold, with DEC and FLAG.

.. figure:: trips_tt.png

   Trip-point error of the 16 codes at typical, core extracted, from the trips bench.

.. figure:: offset_tt.png

   Trip-point error after auto-zero over 30 mismatch samples at typical, core extracted, from
   the offset bench of ``signoff run``.

Layout
------
The comparator core is one cell of 8750 um2, drawn by ``layout/core.tcl`` in Magic. Its input
pair and the capacitor array are common-centroid with dummies. ``make margins`` measures two
IHP rules on its GDS: the farthest N+ outside an N-well lies 12.1 um from a substrate tie
(LU.b allows 20 um, margin 7.9 um), and the tightest space beside a wide line is 0.31 um above
its rule, on Metal5.

.. figure:: core_layout.png

   The drawn comparator core (``make layout-png``).
