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

RESULTS_TABLE

Only `SIGNOFF PASS` from `signoff run` is signed off. Until then, every row that is not met
and every part that is not built yet stands in `signoff/pending`, which CI prints.

## Running it

You need the `signoff` command (the project's sign-off tool), ngspice 45 with the d_cosim
Icarus shim, xschem, Icarus Verilog, Yosys and the IHP SG13G2 kit under `$PDK_ROOT`.

The main job, the whole channel at typical with the sequencer co-simulated and every decision
and FLAG listed:

    make channel

The tests (netlists, synthesis, the sequencer's testbench on RTL and on gates, and the Python
package's tests):

    make test

The whole sign-off, as CI runs it on every corner (about 20 minutes on 8 cores):

    .ci/run

`make plots` redraws the datasheet's plots from the last sign-off run.

## Contents

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: divider, inmux, ladder, tapmux, sampler, preamp, feedback, latch, drivers, bias |
| `spice/` | the core and channel hierarchy, and the sequencer's co-simulation wrapper |
| `rtl/`, `tb/` | the sequencer in SystemVerilog, its synthesis and its testbench |
| `benches/` | ngspice decks and the Python command benches |
| `prodaz/` | trip search, record reading, channel and trip reports, plots |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes |
| `tests/` | pytest suite and its cases |
