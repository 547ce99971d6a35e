Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working
concrete cases by hand against the kit's model files and Liberty. A second reading of
the plan added one case (R2-1). Each finding below is in the design, and the table names
the test or run that covers it. Rows marked *own* are limits of this project, kept in
``signoff/droop.toml`` beside the specification's rows.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Typical corner, the whole sequencer clocked at 400 MHz: about 30 flops at 10 to
       14 uW each push the channel to 750 to 880 uW.
     - serious
     - Only the phase generator runs on CLK; everything else runs at 100 MHz behind an
       sg13g2_lgcp_1 clock gate.
     - ``power`` row, the channel with the sequencer's gate netlist on the kit's
       standard-cell transistors; ``make rtl`` prints the flop count of each clock domain.
   * - 2
     - Typical and slow corners with mismatch: a 200 fF plate gives alpha = 0.7, a gain
       of 4 to 5 and a minimum latch leave 2.8 to 3.4 mV of offset at the rail.
     - serious
     - CP and CN of at least 300 fF, latch offset sigma at most 6 mV, preamp gain at
       least 5 (typical) and 4 (slow); a second gain stage is the fallback.
     - ``offset_sigma`` at every corner; the offset bench prints gain and alpha, and the
       core bench prints the latch's own offset.
   * - 3
     - CI on 8 cores: 90 whole-channel trip searches take about 270 CPU minutes.
     - serious
     - The offset row runs on the core with rppd source resistances; each search starts
       from a linear estimate; the trips bench steps all 16 codes in one transient.
     - The CI log prints the time of each bench and of the whole run.
   * - 4
     - Rail 20 mV below from power-up: two warm-up decisions, the release synchroniser
       and the filter put FLAG at 42 to 48 ns; a first load of CODE counted as a change
       costs two more cycles.
     - serious
     - Auto-zero and a cleared latch while RST_N is low, pins loaded during reset
       without counting as a change, one warm-up decision.
     - ``startup_live`` and ``startup_false``, with CODE = 15 held through reset.
   * - 5
     - FLAG high at code 15, CODE changes to 0 with the rail now above: blanked
       decisions cannot clear FLAG, which stays high for about 30 ns. Leaving test mode
       does the same.
     - serious
     - An applied change clears FLAG and the filter's history, except a change that only
       raises CODE; only the next decision is blanked.
     - ``flag_false``, whose bench makes a flagged-to-above change at both codes; the
       ``logic_bench`` row, whose bench repeats the change and leaving test mode around the
       comparator model.
   * - 6
     - Slow corner, 1.08 V, 0 C: both NMOS halves of the transmission gates are off, and
       with k = 0.8 a plate stuck near 0.65 V reads above code 0's threshold.
     - serious
     - k = 7/8 and VREF = 1.050 V, so VTH starts at 0.735 V; PMOS-led switches sized
       from an on-resistance sweep at slow.
     - The channel sequence holds a deep droop (rail at 0.6 V, code 0) at every corner;
       the switches bench prints on-resistance over the passed range at slow (*own* rows).
   * - 7
     - Slow corner: with X and Y equalized at the inverters' trip point, regeneration
       takes 0.2 to 0.3 ns a decade; at fast the latch pair falls into triode.
     - serious
     - The latch pair's tail runs in every phase and biases the inverters' PMOS, which
       sets the reset level; regeneration time constant at most 0.12 ns at slow.
     - ``decision_time`` at slow, whose bench also prints the regeneration time
       constant; ``function`` at every corner.
   * - 8
     - DEC captured on the edge that raises RST: a hold race with X = Y inside the SR
       latch's input threshold.
     - moderate
     - DEC is captured at 8.75 ns, and X and Y reach the SR latch through inverters.
     - ``function``; the decision bench prints the margin between DEC settling and its
       capture.
   * - 9
     - Rail at 0 V, code 15, 1.32 V, 110 C: GN rises to about 1.7 V in compare, and an off
       PMOS switch's junction is forward-biased.
     - moderate
     - A clamp between GP and GN keeps both gates within VDDA + 0.2 V.
     - The channel sequence holds the rail at 0 V and at 1.32 V and prints the highest
       gate voltage (*own* row ``gate_clamp``).
   * - 10
     - VREF and VMON present while VDDA is 0: about 0.7 mA flows from VREF into the
       substrate through PMOS diffusions.
     - moderate
     - VDDA must come up first, or the datasheet states the current.
     - The start-up bench has a case with VMON and VREF before VDDA and prints the
       injected current.
   * - 11
     - Slow corner, code 0: 5.3 kOhm in series with 220 fF leaves 4% of a step after
       3.75 ns.
     - moderate
     - Settling is judged by its residue near the trip point, where the plates must
       follow their sources within 0.2 mV when FB opens.
     - The trips bench prints the settling residue (*own* row ``settling``);
       ``test_trip`` at every corner.
   * - 12
     - A clock 45% high stretches the strobe delay to 1.375 ns and leaves 0.07 ns of
       decision-time margin at slow.
     - moderate
     - CLK duty cycle is specified at 45% to 55%.
     - The decision bench runs with a 45% high clock.
   * - R2-1
     - The raw-offset mode is useless if the feedback switches still close with
       AZ_DIS = 1 (a swapped driver net): the pair stays auto-zeroed, and every row
       still passes.
     - serious
     - The offset bench repeats each sample's linear estimate with AZ_DIS = 1 and
       requires the trip to move by the pair's own raw offset over 2 alpha, with its
       sign.
     - *own* row ``az_dis_raw`` on ``offset.raw_error_mv``, 30 samples at typical.


Review of the first cut
-----------------------
The first cut, as it had landed (netlists, benches, sequencer and reports), was read by one
reviewer who had no part in it, and its figures were compared with a clean CI run. Its
findings are numbered on from the plan's review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - Slow corner, 45% clock: decision time 1.90 ns against 2 ns, with the strobe a fixed
       1.375 ns after compare starts, so the drawn core's wiring (about 0.06 to 0.10 ns at X,
       Y, the second stage, RST and DEC) lands on the 0.1 ns left.
     - serious
     - X and Y as back-to-back inverters, DEC's rising and falling paths balanced, the
       schematic at most 1.75 ns at slow with wire loads a layout can honour, and DEC loaded
       by the sequencer's input gates.
     - ``decision_time`` on the extracted core, in ``signoff/core.toml`` and
       ``signoff/droop.toml``.
   * - 14
     - Rail stepped from 0 V to 1.32 V at code 15: the gates' common level rises by about
       0.45 V and recovers through the loads and FB switches in 4 to 5 ns, so GN reaches
       VDDA + 0.34 V, the plates sit 0.32 mV off their sources when FB opens, and the raw
       offset reads 1.19 mV off.
     - serious
     - The peak falls in compare, when the sampler swaps the plates, so a PMOS on each gate
       (gate on VFIX, off at the auto-zero level) now limits it there. Three common-mode
       paths for auto-zero were tried and none kept, so the settling residue and the raw
       offset stay open (design notes, "Gates' common level").
     - *own* rows ``gate_clamp`` (met), ``settling`` and ``az_dis_raw`` (open, in
       ``signoff/pending`` with their best figures); the loop bench prints the common-mode
       loop gain, which has no crossover.
   * - 15
     - VDDD at 1.08 V with VDDA at 1.32 V: the latch's reset switch, driven from VDDD, no
       longer equalizes X and Y, and the latch holds its decision through reset.
     - serious
     - The latch makes its own RST and RSTB on VDDA.
     - The supply crossings of ``make crossings`` (``doc/crossings.rst``).
   * - 16
     - The trips bench took each trip from the zero of the preamp output and checked DEC only
       3 mV either side, and the raw trip of ``az_dis_raw`` came from the preamp output too,
       so the latch's share of the trip was in neither figure.
     - serious
     - Both trips taken from decisions: a staircase of 16 decisions 1 mV apart at each code in
       the trips transient, and a staircase search for the raw trip.
     - ``trip_accuracy``, *own* row ``trip_corners``, *own* row ``az_dis_raw``.
   * - 17
     - A FLAG that clears one decision late after the rail rises mid-cycle, or that lingers
       through the first cycle after a flagged-to-above change, passed the false-flag count,
       which skipped a cycle whose previous cycle was not above.
     - serious
     - FLAG must be low at the end of every counted above cycle.
     - ``flag_false`` and the channel report, each with a test of a late-clearing record in
       ``tests/test_report.py``.
   * - 18
     - Reset held before CLK runs: SEL, TESTSEL and the applied AZ_DIS had no reset, so they
       were unknown in Icarus and several ladder taps could be on at power-up; the start-up
       bench drove the phase lines at VDDD's final level while the supplies were at 0.
     - moderate
     - The mode registers reset asynchronously to code 0, TEST 0 and AZ_DIS 0; the power-up
       runs on the gate-level sequencer, powered by VDDD, with CLK after the supplies.
     - The ``logic_reset`` row (Icarus reset test on the RTL and the gate netlist, before
       and after CLK starts); the sequencer's testbench; ``startup_false`` and
       ``startup_live`` on the gate-level sequencer.
   * - 19
     - Slow corner, trips bench: code 0's trip read 6.4 mV below nominal and the error fell
       with code, from the preamp output.
     - moderate
     - Taken from decisions, the trips lie within -1.4 and -0.3 mV of nominal at every corner,
       resolved to the 1 mV step, with no growth at low codes (see the design notes, "Trip
       points from decisions").
     - *own* row ``trip_corners`` at every corner.

Review of the second step's plan
--------------------------------
The changes of the second step (the gates' gate limit and the common-mode attempts, the new
latch and its local reset, the decision timing, the sequencer's reset) were given to one
reviewer who had no part in them, with only the specification and the changed plan, as a
paper review without simulation. The layout of the unchanged blocks (array, switch strip,
preamp, drivers and bias) had been started before this review, and the latch and the gate
limit were drawn after it. Its findings follow, with the severity that the reviewer gave and
the project's answer.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Answer
     - Covered by
   * - 20
     - The first latch stage regenerates on its own offset before the strobe, and a weak
       equalizer may not erase the last decision in reset, so DEC repeats itself.
     - high
     - Every decision of the decision bench follows a far one of the other sign, at 1 mV and
       4 mV beyond the trip, and the offset bench takes each trip from decisions with every
       device's mismatch, the latch's included. The latch alone at fast with both supplies at
       1.32 V decides a 1 mV level at its input after a 10 mV level of the other sign wrongly,
       through the second stage's kickback (design notes, "Boost kept on through compare, not
       kept"); that case is not mended.
     - ``decision_time`` (which fails on a wrong or repeated decision), ``offset_sigma`` at
       every corner, ``function`` at every corner; the case at fast is not covered.
   * - 21
     - The latch's offset (0.5/0.13 um cross NMOS) is not budgeted, and XB and YB may both fall
       at ENABLE, leaving a runt pulse on DEC.
     - high
     - The offset bench draws every device's mismatch, so the latch's share is in the offset
       sigma. The runt was found by a bisection to the trip on the extracted core: within some
       microvolts of the trip the second stage decides first, and XB and YB both falling cut
       the boost tail. A boost on ENABLE alone was tried and taken back, because the first stage
       then overturned the second and decided wrongly at fast. The runt is not mended (design
       notes, "Boost kept on through compare, not kept" and "Second stage ahead of the first
       near the trip").
     - ``offset_sigma``; the core benches print ``undecided_captures``. No row judges the runt.
   * - 22
     - Decision time: 1.81 ns on the schematic without wire loads, over the 1.75 ns target,
       leaves little for the drawn core's wiring.
     - high
     - Not mended: the extracted core decides in 1.858 ns at slow, within the specification's
       2 ns, and the 1.75 ns target for the schematic with wire estimates is missed. A boost kept
       on through compare reached 1.754 ns on the schematic and was taken back (design notes,
       "Boost kept on through compare, not kept").
     - ``decision_time`` on the extracted core in both configurations.
   * - 23
     - The latch's tail may lack headroom at VDDA 1.08 V with OP and ON near 0.72 V.
     - high
     - The decision and offset benches run at slow (1.08 V, 0 C, worst-case passives) and at
       the crossings, where the tail's current is what they see.
     - ``decision_time``, ``offset_sigma`` at slow; ``make crossings``.
   * - 24
     - The latch's reset kicks OP and ON while FB stores the offset, so the stored offset
       could carry the sign of the last decision (hysteresis).
     - medium
     - The trips bench takes each trip on a rising staircase of decisions only. A bisection
       with each level after one 20 mV above moved the trip by 0.43 mV on the extracted core at
       slow, which is the plates' residue of the ``settling`` row rather than the sign of the
       last decision. A trip approached from both sides has no bench in CI.
     - Not covered by a row; the residue by ``settling``.
   * - 25
     - The strobe comes from RST on VDDD and CMP through the drivers, so its spacing moves
       with the supplies and the duty cycle; VDDD could droop with the monitored rail.
     - medium
     - VDDD is the logic supply, specified from 1.08 V to 1.32 V like VDDA, not the monitored
       rail. Both the strobe and CMP come from the sequencer on VDDD. The decision bench runs
       with a 45% clock, and the crossings part the two supplies.
     - ``decision_time``; ``decision`` and ``latch_supplies`` in ``make crossings``.
   * - 26
     - The gate limit's onset moves with the corner; it may conduct in compare on a healthy
       rail at fast, and a clamped gate puts about 1.5 V across a 0.13 um device.
     - medium
     - The limit is off with V_SG near 0 at the auto-zero level and near the trip point, so
       the trips and offset benches see its leakage; the gates' peak is measured at every
       corner. The stress across the device has no check.
     - ``gate_clamp``, ``trip_corners``, ``offset_sigma`` at every corner; stress not covered.
   * - 27
     - DEC read by two gates could count one decision twice.
     - medium
     - Not a fault of this design: both gates feed registers on the same edge that captures
       DEC, and FLAG is built from registered decisions only.
     - ``flag_false``, ``flag_latency``; the sequencer's testbench.
   * - 28
     - An unsynchronized reset release could overlap phases, and a mode change could leave a
       stale decision that raises a false flag.
     - medium
     - The mode registers reset asynchronously (finding 18); a mode change clears the filter
       and blanks the next decision, unless it only raises CODE.
     - ``flag_false`` with a code change, ``startup_false``; the sequencer's testbench.
   * - 29
     - The gates' common-mode settling in FB stays open; a low-impedance preset of the gates
       to VFIX early in FB could settle it where a resistor could not.
     - medium
     - Agreed. The settling and raw-offset rows stay open with their best figures; the preset
       early in FB is the next attempt.
     - *own* rows ``settling`` and ``az_dis_raw`` in ``signoff/pending``.

Later finding
-------------
One case was found later, in a simulation outside CI for which the project has no bench.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Answer
     - Covered by
   * - 30
     - Slow corner: first decision after rail steps from 1.32 V to 20 mV below the
       threshold, or from 0 V to 20 mV above, just before auto-zero, is wrong.
     - moderate
     - The datasheet states it.
     - Not covered; ``settling``, its cause.

Status
------
Every finding has its test or run in CI, except the parts that the table marks as not
covered (the case at fast of finding 20, the runt of finding 21, the two-sided trip of finding 24,
the stress of finding 26 and the case of finding 30). Two of the project's own rows that
cover them are not met on the extracted core and stand in ``signoff/pending`` with their
figures: ``settling`` (finding 11) and ``az_dis_raw`` (R2-1), each with three recorded attempts.
``gate_clamp`` (finding 9) is met at every corner by the gate limit. The decision bench prints
the regeneration time constant (0.049 ns at slow on the extracted core, finding 7) and the
margin between DEC settling and its capture (finding 8).
