import os
import re
import sys
import time
from collections import defaultdict
from pathlib import Path

RUN_FOLDER = re.compile(r"/build/signoff/(?P<configuration>[^/]+)/(?:faults/(?P<fault>[^/]+)/run/)?"
                        r"spec/(?P<bench>[^/]+)/(?P<run>[^/]+)$")
SAMPLE = re.compile(r"(?P<pid>\d+) (?P<ticks>\d+) (?P<folder>/\S*)")


class SampleError(RuntimeError):
    pass


# SAMPLING
# Each ngspice's user and system time is read from /proc once a second, with its working folder,
# which is the signoff run folder of its bench. A run's last sample is its CPU time to within the
# period.
def processes(name="ngspice"):
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            if (entry / "comm").read_text().strip() != name:
                continue
            fields = (entry / "stat").read_text().rsplit(")", 1)[1].split()
            folder = os.readlink(entry / "cwd")
        except OSError:
            continue
        yield entry.name, int(fields[11]) + int(fields[12]), folder


def sample(path, period=1.0):
    with open(path, "a") as out:
        while True:
            for pid, ticks, folder in processes():
                out.write(f"{pid} {ticks} {folder}\n")
            out.flush()
            time.sleep(period)


# TABLE
def bench_seconds(lines, ticks_per_second):
    """CPU seconds and run count of each (configuration, bench), from the largest sample of each
    process. A line that is not a sample fails; processes outside a run folder are left out."""
    latest = {}
    for number, line in enumerate(lines, 1):
        match = SAMPLE.fullmatch(line.strip())
        if not match:
            raise SampleError(f"line {number} is not a sample: {line.strip()!r}")
        key = (match["pid"], match["folder"])
        latest[key] = max(latest.get(key, 0), int(match["ticks"]))
    seconds, runs = defaultdict(float), defaultdict(set)
    for (pid, folder), ticks in latest.items():
        run = RUN_FOLDER.search(folder)
        if run:
            bench = (run["configuration"], "planted faults" if run["fault"] else run["bench"])
            seconds[bench] += ticks / ticks_per_second
            runs[bench].add((run["fault"], run["bench"], run["run"]))
    if not seconds:
        raise SampleError("no sample of an ngspice run in a signoff run folder")
    return {bench: (len(runs[bench]), seconds[bench]) for bench in seconds}


def table(path):
    benches = bench_seconds(Path(path).read_text().splitlines(), os.sysconf("SC_CLK_TCK"))
    print("| Configuration | Bench | Runs | CPU time (s) |")
    print("|---|---|---|---|")
    for (configuration, bench), (runs, seconds) in sorted(benches.items()):
        print(f"| {configuration} | {bench} | {runs} | {seconds:.0f} |")
    print(f"| all | | {sum(runs for runs, _ in benches.values())} | {sum(s for _, s in benches.values()):.0f} |")


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in ("sample", "table"):
        sys.exit("usage: python3 doc/bench_cpu.py {sample,table} FILE")
    try:
        (sample if sys.argv[1] == "sample" else table)(sys.argv[2])
    except (OSError, SampleError) as failure:
        sys.exit(f"bench_cpu: {failure}")
