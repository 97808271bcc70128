import math
import os
import re
import resource
import subprocess
from pathlib import Path


class BenchError(RuntimeError):
    pass


def run_ngspice(deck, folder):
    """Runs a deck in folder, keeps its log beside it, and gives the log and its CPU seconds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", str(Path(deck).resolve())], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    Path(deck).with_suffix(".log").write_text(log)

    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        detail = errors[0].strip() if errors else f"exit code {result.returncode}"
        raise BenchError(f"ngspice failed on {deck}: {detail}")
    return log, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def settings(*names):
    """The SIGNOFF_ variables that a command bench needs, as paths or numbers."""
    values = {}
    for name in names:
        text = os.environ.get(f"SIGNOFF_{name.upper()}")
        if not text:
            raise BenchError(f"SIGNOFF_{name.upper()} is not set")
        if name in ("vdd", "temp"):
            try:
                values[name] = float(text)
            except ValueError:
                raise BenchError(f"SIGNOFF_{name.upper()} is not a number") from None
        else:
            values[name] = Path(text)
    for name in ("header", "netlist"):
        if name in values and not values[name].is_file():
            raise BenchError(f"missing {values[name]}")
    if "dir" in values and not values["dir"].is_dir():
        raise BenchError(f"run folder {values['dir']} does not exist")
    return values


def echoed(text, names):
    """Values that a deck echoed as 'name = number', every one of names present and finite."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match:
            found[match.group(1)] = match.group(2)
    values = {}
    for name in names:
        if name not in found:
            raise BenchError(f"the deck printed no {name}")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise BenchError(f"{name} = {found[name]} is not a number") from None
        if not math.isfinite(values[name]):
            raise BenchError(f"{name} is not finite")
    return values


def kick_search_parts(path):
    """The kick search split into its lines outside and inside .control, for a command bench to
    splice into its own .control block. Plain ngspice fails on it as a second block, which signoff
    merges in the decks that it runs itself."""
    lines = Path(path).read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise BenchError(f"{path} must hold exactly one .control block")
    outside = lines[:starts[0]] + lines[ends[0] + 1:]
    return "\n".join(outside), "\n".join(lines[starts[0] + 1:ends[0]])


# OSCILLATORS FROM A KICK SEARCH
KICKED_DECK = """\
{title}
.include "{header}"
.include "{netlist}"
.include "{root}/benches/resonator.spice"
.include "{root}/cells/bobreso.spice"
.include "{root}/benches/fixture.spice"
{circuit}

.param max_step={max_step}
.csparam max_step={{max_step}}
.csparam stop_time={stop}
{kick_parameters}
.control
set num_threads=1
set filetype=binary
set oscillators = ( {oscillators} )
set tolerance = 0.01
set suffix = ""
{settings}
set rawfile = {raw}
op
{kick_search}
.endc
.end
"""


def run_step(own):
    """The maximum step of a run: a max_step parameter of the run (signoff sim --at max_step=...)
    takes the place of the bench's own, as in the plain decks."""
    return os.environ.get("SIGNOFF_MAX_STEP", own)


def kicked_deck(path, title, header, netlist, root, circuit, oscillators, stop, settings="", max_step="5e-12"):
    """A deck of oscillators named x<name> as the fixture's, each started below its settled swing
    by the kick search and run to stop, which writes <deck>.raw, at the run's step."""
    max_step = run_step(max_step)
    kick_parameters, kick_search = kick_search_parts(Path(root) / "benches" / "kick_search.spice")
    path = Path(path)
    path.write_text(KICKED_DECK.format(
        title=title, header=header, netlist=netlist, root=root, circuit=circuit, stop=stop,
        kick_parameters=kick_parameters, kick_search=kick_search, oscillators=" ".join(oscillators),
        settings=settings, raw=path.with_suffix(".raw").name, max_step=max_step))
    return path
