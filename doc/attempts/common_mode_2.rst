Common-mode attempt 2: common-mode feedback only in auto-zero
============================================================

Rows: settling and az_dis_raw.

Sensing GP and GN against VFIX and steering the preamp tail put the feedback in a loop with
CP through the FB switches and the loads. In a scratch copy of the loop bench its phase margin
at slow was 30 to 48 deg for a unity frequency of 114 to 160 MHz, and it rang. Sensing the
outputs and holding the steering gate in compare with a switch, or switching the sense
amplifier's tail off in compare, kicked the steering gate at every phase edge: a scratch deck of
the core at code 7 gave the plates 6.1 and 5.4 mV, and 4.4 and 3.6 mV, off their sources when
FB opens, against 0.50 and 0.32 mV for the first cut in the same deck.

Neither version was kept.
