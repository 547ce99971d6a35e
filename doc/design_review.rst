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
     - ``flag_false``, whose bench makes a flagged-to-above change at both codes.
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
     - A common-mode path for the gates that settles within FB, its loop shown stable.
     - *own* rows ``gate_clamp``, ``settling`` and ``az_dis_raw``; the loop bench prints the
       common-mode margin, which ``az_phase_margin`` judges with the differential one.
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
     - The sequencer's testbench checks every output after reset, before and after CLK
       starts; ``startup_false`` and ``startup_live`` on the gate-level sequencer.
   * - 19
     - Slow corner, trips bench: code 0's trip read 6.4 mV below nominal and the error fell
       with code, from the preamp output.
     - moderate
     - Taken from decisions, the trips lie within -1.4 and -0.3 mV of nominal at every corner,
       resolved to the 1 mV step, with no growth at low codes (see the design notes, "Trip
       points from decisions").
     - *own* row ``trip_corners`` at every corner.

Status
------
Every finding has its test or run in CI. Three of the project's own rows that cover them are
not met yet and stand in ``signoff/pending`` with their figures: ``gate_clamp`` (finding 9),
``settling`` (finding 11) and ``az_dis_raw`` (R2-1). Their causes are in the design notes. The
decision bench prints the regeneration time constant (0.10 ns at slow, finding 7) and the
margin between DEC settling and its capture (finding 8).
