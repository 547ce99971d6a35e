#!/usr/bin/env python3
# Write benches/trips.sp, the 16-code trip bench
from pathlib import Path

START_NS = 30.0
PARK = 0.030
PARK_NS = 30.0
STEP = 0.001
LEVELS = 16
HOLD_NS = 30.0

# Cycles start about 5.1 ns past each 10 ns mark and capture DEC 8.75 ns later, so the
# rail steps at 4.4 ns past the mark, between a capture and the next cycle
STEP_AT_NS = 4.4
BLOCK_NS = PARK_NS + 10.0 * LEVELS + HOLD_NS


def pwl(points):
    """PWL text from (ns, value) pairs, four to a line."""
    items = [f"{time:g}n {value}" for time, value in points]
    rows = [" ".join(items[index:index + 4]) for index in range(0, len(items), 4)]
    return "pwl(" + "\n+ ".join(rows) + ")"


def main():
    rail = [(0.0, "0.8700")]
    bits = [[(0.0, "0")] for _ in range(4)]
    for code in range(16):
        begin = START_NS + BLOCK_NS * code
        limit = 0.84 + 0.02 * code

        # Park the rail above while the new code is applied, climb a staircase of decisions
        # through the threshold, then hold the rail at the threshold, where the plates'
        # settling residue moves the trip point
        levels = [(0.0, limit + PARK)]
        levels += [(PARK_NS + 10.0 * step, limit + STEP * (step - (LEVELS - 1) / 2)) for step in range(LEVELS)]
        levels += [(PARK_NS + 10.0 * LEVELS, limit)]
        for at, level in levels:
            at += STEP_AT_NS
            rail += [(begin + at, rail[-1][1]), (begin + at + 0.1, f"{level:.5f}")]

        # Set the code pins at the start of the block
        for bit in range(4):
            level = "{vddd}" if code >> bit & 1 else "0"
            if level != bits[bit][-1][1]:
                bits[bit] += [(begin, bits[bit][-1][1]), (begin + 0.1, level)]

    stop = START_NS + BLOCK_NS * 16
    text = [
        "* PRODAZ trip points of all 16 codes in one transient",
        "* Written by benches/gen_trips.py; edit the script, not this deck.",
        ".include $ROOT/spice/prodaz.spice",
        ".include $ROOT/spice/sequencer.spice",
        ".include $ROOT/benches/harness.spice",
        "",
        "* supplies",
        "vdda vdda_s 0 {vdd}",
        "rdda vdda_s vdda 0.5",
        "vddd vddd_s 0 {vddd}",
        "rddd vddd_s vddd 0.5",
        "vref vref_s 0 1.05",
        "",
        f"* each code for {BLOCK_NS:g} ns: rail {PARK * 1e3:g} mV above while the code is applied,"
        f" then {LEVELS} levels {STEP * 1e3:g} mV apart",
        f"* from {STEP * 1e3 * (LEVELS - 1) / 2:g} mV below to as far above the threshold, then at the threshold",
        f"vmon vmon_s 0 {pwl(rail)}",
        "vpad pad_s 0 0",
        "",
        "* pins",
        "vrst rst_n_s 0 pwl(0 0 22n 0 22.1n {vddd})",
    ]
    text += [f"vcode{bit} code{bit}_s 0 {pwl(bits[bit])}" for bit in range(4)]
    text += [
        "vtest test_s 0 0",
        "vazdis az_dis_s 0 0",
        "",
        "xdut vdda vddd 0 vmon pad vref ibias clk rst_n code0 code1 code2 code3 test az_dis flag dec prodaz",
        "",
        "* The co-simulator reports an error, which voids the run, when the solver takes back a",
        "* step across a digital event, as it did at reltol=1e-4. Each trip is read from a",
        f"* staircase of decisions {STEP * 1e3:g} mV apart, far coarser than the default tolerance.",
        ".option reltol=1e-3",
        f".tran 100p {stop:g}n",
        ".include $ROOT/benches/record.spice",
        ".end",
    ]
    Path(__file__).with_name("trips.sp").write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    main()
