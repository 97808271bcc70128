import math
import os
import re
import resource
import subprocess
from pathlib import Path


BENCHES = Path(__file__).resolve().parent.parent / "benches"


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


# DECK FILES
# A deck under benches/ marks each value that a command fills in as <<name>>, which ngspice never
# uses, so the marker cannot be taken for a {param} expression or a vector.
FIELD = re.compile(r"<<(\w+)>>")


def filled(text, values, name="the deck"):
    """text with every <<field>> replaced by its value. A field without a value, a value that no
    field takes and a stray << all fail."""
    fields = set(FIELD.findall(text))
    missing = sorted(fields - set(values))
    if missing:
        raise BenchError(f"{name} needs a value for <<{missing[0]}>>")
    unused = sorted(set(values) - fields)
    if unused:
        raise BenchError(f"{name} has no <<{unused[0]}>> for the value given")
    stray = next((line for line in FIELD.sub("", text).splitlines() if "<<" in line), None)
    if stray is not None:
        raise BenchError(f"{name} holds a garbled field: {stray.strip()}")
    return FIELD.sub(lambda match: str(values[match.group(1)]), text)


def write_deck(template, path, **values):
    """The deck file benches/template filled in and written to path."""
    template = BENCHES / template
    if not template.is_file():
        raise BenchError(f"missing {template}")
    path = Path(path)
    path.write_text(filled(template.read_text(), values, str(template)))
    return path


# OSCILLATORS FROM A KICK SEARCH
def run_step(own):
    """The maximum step of a run: a max_step parameter of the run (signoff sim --at max_step=...)
    takes the place of the bench's own, as in the plain decks."""
    return os.environ.get("SIGNOFF_MAX_STEP", own)


def kicked_deck(template, path, header, netlist, root, max_step="5e-12", **values):
    """A deck of oscillators that the kick search of benches/kick_search.spice starts below their
    settled swing, at the run's step."""
    outside, kick_search = kick_search_parts(BENCHES / "kick_search.spice")
    if any(line.strip() and not line.lstrip().startswith("*") for line in outside.splitlines()):
        raise BenchError("benches/kick_search.spice holds lines outside its .control block, which a command "
                         "deck would leave out")
    return write_deck(template, path, header=header, netlist=netlist, root=root, max_step=run_step(max_step),
                      kick_search=kick_search, **values)
