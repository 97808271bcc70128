import sys
from collections import defaultdict
from pathlib import Path


def main(run):
    seconds, runs = defaultdict(float), defaultdict(int)
    for log in sorted([*Path(run, "spec").glob("*/*/run.log"), *Path(run, "spec").glob("*/*/command.log")]):
        start = log.with_name(log.name + ".cmd").stat().st_mtime
        seconds[log.parent.parent.name] += log.stat().st_mtime - start
        runs[log.parent.parent.name] += 1
    if not seconds:
        sys.exit(f"no ngspice runs under {run}/spec")
    print("| Bench | Runs | Run time (s) |")
    print("|---|---|---|")
    for bench in sorted(seconds):
        print(f"| {bench} | {runs[bench]} | {seconds[bench]:.0f} |")
    print(f"| all | {sum(runs.values())} | {sum(seconds.values()):.0f} |")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 doc/bench_times.py RUN_FOLDER")
    main(sys.argv[1])
