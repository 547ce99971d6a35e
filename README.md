# PRODAZ

PRODAZ is a supply-droop detector for an accelerator die on IHP SG13G2 (sg13_lv devices,
analog supply 1.08 V to 1.32 V, 0 C to 110 C). An rppd divider scales the monitored core rail
(VMON) by exactly 7/8, a 60-unit rppd ladder across the 1.050 V bench reference gives 16
thresholds from 0.84 V to 1.14 V in 20 mV steps (in rail terms), and an auto-zeroed comparator
decides once every 10 ns. FLAG is asserted after two successive decisions below the threshold.
The comparator is a resistively loaded NMOS pair that stores its own offset on two cap_cmim
capacitors in unity feedback, followed by a back-to-back inverter latch. A test mode routes a
tester pad through the same mux, and AZ_DIS ties the preamp's inputs to a fixed bias so that a
tester can read the raw offset against the cancelled one.

```
 VMON --[divider 7/8]-- VDIV --+
                               [inmux]-- VSIG --+      +---------------- core ----------------+
 PAD ---(tester, 1 kOhm)-------+  TEST          |      | sampler --CP-- GP                     |
                                                +------+                [preamp]-OP/ON-[latch]-+- DEC
 VREF --[ladder 60 R]-- T42..T57 --[tapmux]-- VTH -----+ sampler --CN-- GN   [feedback] FIX  RST |
                                   SEL[15:0]           +--------------------------------------+
 CLK 400 MHz, RST_N, CODE[3:0], TEST, AZ_DIS --[sequencer]-- phases, SEL, FLAG
```

## Results

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), is the user guide: design, operation,
ports, integration notes, the characteristics table with minimum, typical and maximum over the
corners, the comparator model and its parameters, the long record on the model, the crossings,
the sequencer's implementation and the layout.

Figures from the last CI run (`.ci/run` on a clean clone, commit 16a4722), corners tt (1.2 V,
27 C), slow (ss, 1.08 V, 0 C, worst-case passives) and fast (ff, 1.32 V, 110 C, best-case
passives). In `signoff/droop.toml` the comparator core is extracted from its layout (Magic,
wiring capacitance) and every other block runs as transistors on its schematic. The sequencer
is co-simulated in Icarus as RTL, or runs as its gate netlist on the kit's standard-cell
transistors in the start-up and power benches. The loop and noise benches break into the core
and run on its schematic leaves.

`signoff run signoff/core.toml`, the drawn core alone: SIGNOFF PASS.

| Row | Limit | Result | Source |
|---|---|---|---|
| DRC, LVS | 0 errors, match | 0, match | layout/core.tcl, 8750 um2 |
| Decision time, 1 mV beyond the trip, 45% clock, slow | 2 ns | 1.858 ns | extracted core |

`signoff run signoff/droop.toml`, the whole channel: SIGNOFF OPEN, with two of the project's own
rows open after three recorded attempts each.

| Row | Limit | tt / slow / fast | Source | Status |
|---|---|---|---|---|
| Wrong decisions, whole channel (75 decisions of the scripted sequence, rail steps 5 ns into a cycle) | 0 | 0 / 0 / 0 | extracted core | met |
| Flag latency, 20 mV step, codes 0 and 15 | 3 cycles | 2.49 at every corner | extracted core | met |
| False flags, code change included | 0 | 0 / 0 / 0 | extracted core | met |
| Trip-point error, 16 codes | 6 mV | 1.34 (tt); own row 1.34 / 0.33 / 2.30 | extracted core | met |
| Offset sigma after auto-zero, 30 samples | 4 mV (stretch 2) | 1.66 / 1.52 / 2.22 mV | extracted core | met, stretch missed at fast |
| Decision time, 1 mV beyond the trip, 45% clock | 2 ns | 1.859 ns (slow) | extracted core | met |
| Test-mode trip against the direct trip, 1 kOhm and 0.5 pF on PAD | 1.5 mV | 0.72 / 1.03 / 0.65 mV | extracted core | met |
| Auto-zero loop phase margin | 60 deg | 116.8 / 113.5 / 128.4 deg | schematic leaves | met |
| Start-up false flags | 0 | 0 / 0 / 0 | extracted core, gate-level sequencer | met |
| FLAG after reset release | 4 cycles | 3.18 / 3.46 / 3.16 | extracted core, gate-level sequencer | met |
| Power at typical | 700 uW | 474 uW | extracted core, gate-level sequencer | met |
| Input noise, .noise estimate | 0.6 mV rms (stretch) | 0.30 / 0.27 / 0.35 mV rms | schematic leaves | met |
| Model trip against the transistors', codes 0, 7, 15 | 1.5 mV | 0.097 / 0.141 / 0.105 mV | model against extracted core | met |
| Logic bench failures (1496 checks) | 0 | 0 | RTL and model in Icarus | met |
| Outputs unknown after reset | 0 | 0 | RTL and gate netlist in Icarus | met |
| Sequencer route violations | 0 | 0 | OpenROAD flow | met |
| Sequencer worst slack, 5% derate, slow / fast Liberty | 0 ns | 0.023 / 0.073 ns | routed layout, OpenSTA | met |
| Gates below VDDA + 0.2 V (own row) | room 0 mV | 51.6 / 66.2 / 96.6 mV | extracted core | met |
| Latch decisions with VDDA and VDDD 0.24 V apart (own row) | 0 | 0 (slow, fast) | schematic latch | met |
| Switch on resistance, input and tap mux (own rows, slow) | 1000 ohm | 778 / 670 ohm | schematic | met |
| Tap shift from off-path leakage (own row, fast) | 100 uV | 23.3 uV | schematic | met |
| Plate settling at the threshold (own row) | 0.2 mV | 0.93 / 0.64 / 0.76 mV | extracted core | open, three attempts |
| Raw-offset trip with AZ_DIS against the stored offset (own row, 30 samples) | 0.5 mV | 2.51 mV (tt) | extracted core | open, three attempts |

All four planted faults are caught: the feedback switches tied to the opposite drains
(az_phase_margin), the divider's top unit drawn too long (test_trip), the logic's raise of CODE
that ignores AZ_DIS (logic_bench) and, in `signoff/core.toml`, the drivers' substrate tie
dropped from the layout (drc).

Only `SIGNOFF PASS` from `signoff run` is signed off. Until then, every row that is not met
and every part that is not built yet stands in `signoff/pending`, which CI prints.

## Running it

You need the `signoff` command (the project's sign-off tool), ngspice 45 with the d_cosim
Icarus shim, xschem, Icarus Verilog, Yosys, OpenROAD with its flow scripts, and the IHP SG13G2
kit under `$PDK_ROOT`.

The main job, the whole channel at typical with the sequencer co-simulated and every decision
and FLAG listed:

    make channel

The tests (netlists, synthesis, the sequencer's testbench on RTL and on gates, and the Python
package's tests):

    make test

The sequencer's logic bench runs the RTL around the comparator model and checks every phase,
decision and FLAG against the rules of the datasheet, and the reset test looks for unknown
outputs in reset, on the RTL and on the gate netlist. Both run in seconds, and sign-off runs
them as its logic bench:

    make logic

The whole sign-off, as CI runs it on every corner (37 minutes on 8 cores in the CI run of
48e83aa, whose benches took 190 minutes of single-thread run time, the offset bench 77 of them,
and the planted faults 3.6 minutes more on 8 cores; the run of 16a4722 on the same machine took
27 minutes and 141):

    .ci/run

`make plots` redraws the datasheet's plots from the last sign-off run, and `make datasheet`
also regenerates its characteristics and model-parameter tables.

`make flow` places and routes the sequencer with the OpenROAD flow scripts under `$FLOW_HOME`
(default `/opt/orfs/flow`) and times it at the slow and fast corners, into `build/flow`, in
about a minute.

`make long` runs the long record on the comparator model outside CI: the model, noise, frontend
and offset benches at typical, then flag probability against droop depth and a 1,000-sample
trip spread on the model in Icarus. It writes `doc/long_record.rst` and its two plots, in
29 CPU minutes (11 minutes on 4 cores), most of them the offset bench's samples.

The comparator core is drawn by `layout/core.tcl` in Magic, with the kit's device generators.
You also need Magic and KLayout (with its Python module) for these targets:

| Target | Output |
|---|---|
| `make layout` | `build/gds/core.gds`, with the EXTBlock layer that Magic leaves out of rppd |
| `make core-netlist` | `build/core/core.spice`, the core's leaves flattened as the schematic for LVS |
| `make layout-png` | `doc/core_layout.png` |
| `make margins` | the LU.b tie reach and the spaces beside wide lines, as margins |

`signoff extract signoff/core.toml core` runs LVS and writes the extracted netlist to
`build/extracted/core.spice` in seconds.

## Contents

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: divider, inmux, ladder, tapmux, sampler, preamp, feedback, latch, drivers, bias |
| `spice/` | the core and channel hierarchy, and the sequencer's co-simulation wrapper |
| `rtl/`, `tb/` | the sequencer in SystemVerilog, its synthesis, its testbench, the logic bench, the reset test, the model's trip and long-record testbenches |
| `model/` | the real-number comparator model and the long record's make fragment |
| `flow/` | the sequencer's OpenROAD flow configuration, constraints and timing script |
| `benches/` | ngspice decks and the Python command benches |
| `prodaz/` | trip search, record reading, channel and trip reports, model parameters, long record, plots, datasheet tables |
| `layout/` | the core's Magic script, its EXTBlock step, flat schematic, picture and margins |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | datasheet and its generated tables and plots, long record, crossings, sequencer flow, design review, design notes, attempt records |
| `tests/` | pytest suite, its cases and the planted-fault patches |
