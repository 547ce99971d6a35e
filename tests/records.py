# Synthetic channel records with known answers
import numpy as np

VDD = 1.2
STEP = 0.05e-9


def record(rails, codes, decs, flags, test=None, pad=None):
    """Waveforms of a channel with one cycle per entry; cycle n starts at (n + 1) x 10 ns."""
    count = len(rails)
    time = np.arange(0, (count + 1) * 10e-9 + STEP, STEP)
    slot = np.floor(time / 10e-9 + 1e-9).astype(int) - 1
    cycle = np.clip(slot, 0, count - 1)
    phase = time - (slot + 1) * 10e-9
    waves = {
        "time": time,
        "vdd": np.full(time.shape, VDD),
        "aza": np.where((slot >= 0) & (phase < 5e-9), VDD, 0.0),
        "vmon": np.array(rails)[cycle],
        "pad": np.array(pad if pad else [0.0] * count)[cycle],
        "testsel": VDD * np.array(test if test else [0] * count)[cycle],
    }

    # DEC and FLAG change at 8.75 ns of their cycle and hold until the next update
    held = np.where(phase >= 8.75e-9, slot, slot - 1)
    for name, bits in (("dec", decs), ("flag", flags)):
        values = np.array([0] + list(bits))[np.clip(held + 1, 0, count)]
        waves[name] = VDD * values
    for bit in range(16):
        waves[f"sel{bit}"] = VDD * (np.array(codes)[cycle] == bit)
    return waves


def write_wrdata(path, waves):
    """Write a record in the form of ngspice's wrdata with wr_singlescale and wr_vecnames."""
    names = list(waves)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(waves[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
