"""Time of each bench run in a sign-off run folder."""

import sys
from pathlib import Path


def run_seconds(folder):
    """Seconds from the first file made in a run folder to the last one written.

    Files linked or copied in with their old times (the co-simulator's image) keep their
    modification time, so the start is taken from the inode change time of each entry.
    """
    entries = [path.lstat() for path in folder.rglob("*") if path.is_file() or path.is_symlink()]
    if not entries:
        return None
    return max(entry.st_mtime for entry in entries) - min(entry.st_ctime for entry in entries)


def bench_times(root):
    """(bench, corner, seconds) for every run below root/spec."""
    spec = Path(root) / "spec"
    if not spec.is_dir():
        raise FileNotFoundError(f"no spec folder in {root}")
    rows = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for corner in sorted(path for path in bench.iterdir() if path.is_dir()):
            seconds = run_seconds(corner)
            if seconds is not None:
                rows.append((bench.name, corner.name, seconds))
    if not rows:
        raise FileNotFoundError(f"no bench run in {spec}")
    return rows


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m prodaz.benchtimes build/signoff/NAME", file=sys.stderr)
        return 2
    try:
        rows = bench_times(argv[0])
    except FileNotFoundError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # One line a run, then the CPU minutes of each bench, since every run has one thread
    totals = {}
    for bench, corner, seconds in rows:
        print(f"bench {bench:10s} {corner:6s} {seconds:7.1f} s")
        totals[bench] = totals.get(bench, 0.0) + seconds
    for bench, seconds in sorted(totals.items(), key=lambda item: -item[1]):
        print(f"bench {bench:10s} all    {seconds / 60:7.2f} CPU min")
    print(f"benches in all {sum(totals.values()) / 60:.1f} CPU min")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
