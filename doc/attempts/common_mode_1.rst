Common-mode attempt 1: output common-mode feedback, always on
============================================================

Rows: settling and az_dis_raw.

A leaf cell sensed OP and ON with an NMOS pair against VFIX (8/0.5 um devices, 30 uA tail),
and its PMOS mirror drove two 4/0.3 um PMOS sources into OP and ON, about 5 uA each. The
preamp tail went to eight units. Through FB the gates followed the outputs.

Run: ``signoff sim signoff/droop.toml BENCH --corner CORNER`` on the schematics.

===============================  ==========  ==========
Figure                           First cut   Attempt
===============================  ==========  ==========
trips: settling_mv (tt)          0.304       0.488
offset: raw_error_mv, worst      1.257       1.829
offset: offset sigma (tt)        1.124 mV    1.252 mV
===============================  ==========  ==========

The sense gates loaded the outputs, so the residue grew. The cell was removed.
