Design notes
============

Each entry is a failure met while the channel was designed, with its cause and the fix
or the reason it stays open.

Two co-simulated sequencers in one run
--------------------------------------
The first start-up bench held two channels, one with the rail above and one below. The
second d_cosim instance came up with no pins ("mismatched XSPICE/co-simulator input
counts: 9/0"), because Icarus through the ivlng shim hosts one design a run. The start-up
bench now runs both cases on one channel: a power-up with the rail above, then a full power
cycle with the rail below and CODE set while the supplies are down.

Whole-channel runs at the trip searches' tolerance
--------------------------------------------------
With ``reltol=1e-4`` and a 10 ps step the 920 ns channel sequence took 9 minutes at
typical. The channel, flag, start-up and power benches keep the rail 20 mV or more from
every threshold, so they run at the default tolerance with a 100 ps step (2 minutes 50 s
for the same sequence, the same 75 decisions).

Solver step taken back across a digital event
---------------------------------------------
The trips bench at ``reltol=1e-4`` printed "time reversal ... in Icarus Shim VPI" three
times: the solver rejected a step after the co-simulator had already advanced. The run
finished, but an error line voids it. The trips bench now runs at the default tolerance;
its trips come from the preamp output at 3 mV either side of each threshold.

Gate clamp too weak at the rail extremes
----------------------------------------
With the rail at 0 V and code 15, GN rises to 1.54 V at typical, 0.14 V above the
VDDA + 0.2 V limit, although the diode-connected clamp between GP and GN conducts. The
clamp holds the difference of the gates, but charge pumped onto both plates by the
0 V to 1.32 V steps moves their common level. Open, listed in ``signoff/pending``.

Plate settling near the trip point
----------------------------------
When FB opens, the plates sit up to 1.6 mV from the ideal tap and divided rail at typical,
against the 0.2 mV the plan allows. Each switch edge injects charge onto 300 fF, and the
ladder tap (2.95 kOhm) and tap mux (0.67 kOhm) restore it with a time constant near
1.3 ns, so about a twentieth is left at 3.75 ns. The trip points stay within 2.1 mV of
nominal, so the specification's row is met; the project's own settling row is open.

Divider and ladder Thevenin resistance at the slow corner
---------------------------------------------------------
The divider unit (2093 ohm) and the ladder unit (234 ohm) meet their power budgets at
typical and their Thevenin budgets (2 and 3 kOhm) at typical, but at the worst-case sheet
resistance the divider reaches 2004 ohm and tap 42 reaches 3216 ohm. No unit size meets
both budgets at every corner. The budgets are the plan's, not rows of the specification,
and the settling they serve is judged by the trips and testmode benches.

Off-path leakage with an input above VDDA
-----------------------------------------
At the fast process, 110 C and VDDA = 1.08 V (a crossing, not a sign-off corner), an off
input of the input mux at 1.155 V leaks through its PMOS, whose gate sits only at VDDA,
and moves VSIG by 0.8 mV. Within the corners the shift is at most 36 uV. A T-switch with
its middle node shunted to VSS when off would stop it, at about four times the area.

Singular first matrix with rppd
-------------------------------
The rppd model's inner nodes made the first matrix singular in DC sweeps, and one
operating point landed 1.1 mV off with no error printed. Every run now has
``rshunt=1e12``.
