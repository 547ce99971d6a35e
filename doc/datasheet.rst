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
bench measured INJECTED_UA of current from those pins into the substrate (schematic, typical,
``signoff sim signoff/droop.toml startup --corner tt``).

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
CHARACTERISTICS

Plots
-----
The plots are drawn by ``make plots`` (``prodaz/plots.py``) from the records of the sign-off
run named under each one.

.. figure:: channel_tt.png

   Whole channel at typical, schematic, from the channel bench of ``signoff run``: the rail
   against the applied threshold, with DEC and FLAG.

.. figure:: trips_tt.png

   Trip-point error of the 16 codes at typical, schematic, from the trips bench.

.. figure:: offset_tt.png

   Trip-point error after auto-zero over 30 mismatch samples at typical, schematic, from the
   offset bench.
