Common-mode attempt 3: common-mode reference for the gates in auto-zero
======================================================================

Rows: settling and az_dis_raw.

Each gate was tied to VFIX in FB through a transmission gate (1 um PMOS, 0.5 um NMOS) and an
rppd resistor. In a scratch deck of the analog channel at code 0 (schematics, typical), the
plates sat +0.19 and +0.31 mV off their sources with 10 kOhm, and +0.16 and +0.28 mV with
20 kOhm, against +0.23 and +0.26 mV without the tie. An ideal 5 kOhm tie gave -0.09 and
-0.08 mV, but it also loads the outputs in auto-zero: a hand estimate puts the loop gain that
stores the offset at about 0.28 of the preamp gain, which would raise the preamp's share of the
offset sigma about 2.5 times.

The tie was not kept.
