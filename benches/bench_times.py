"""Elapsed time of every bench run under a sign-off output folder, summed per bench."""
import sys
from collections import defaultdict
from pathlib import Path


def run_times(output):
    """(config, bench) -> [seconds of each run]; a run is a folder holding a '*.log.cmd' start mark."""
    times = defaultdict(list)
    for mark in sorted(Path(output).glob("*/spec/*/*/*.log.cmd")):
        folder = mark.parent
        end = max(path.stat().st_mtime for path in folder.iterdir() if path.is_file())
        config, bench = folder.parents[2].name, folder.parent.name
        times[config, bench].append(end - mark.stat().st_mtime)
    return times


def main(argv):
    if len(argv) != 2:
        print("usage: bench_times.py SIGNOFF_OUTPUT_FOLDER", file=sys.stderr)
        return 2
    times = run_times(argv[1])
    if not times:
        print(f"bench_times.py: no bench runs under {argv[1]}", file=sys.stderr)
        return 1
    print("Each run is one single-thread ngspice job (or a command bench's chain of them), and the sign-off")
    print("runs them side by side, so a run's elapsed time stands for its CPU time.")
    print(f"{'configuration':<16} {'bench':<12} {'runs':>5} {'seconds':>9} {'longest':>9}")
    for (config, bench), seconds in sorted(times.items()):
        print(f"{config:<16} {bench:<12} {len(seconds):>5} {sum(seconds):>9.0f} {max(seconds):>9.0f}")
    total = sum(sum(seconds) for seconds in times.values())
    print(f"{'all':<16} {'':<12} {sum(len(s) for s in times.values()):>5} {total:>9.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
