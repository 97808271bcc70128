import sys
from pathlib import Path
from typing import NamedTuple

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from bobreso.command import echoed  # noqa: E402
from spec_table import replace  # noqa: E402

BEGIN = "<!-- mode table: written by doc/modes_table.py -->"
END = "<!-- end of mode table -->"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
MODES = ("full", "econ")
MODE_NAMES = {"full": "full", "econ": "economy"}
LOGS = {"model": "command.log", "osc": "post.log", "noise": "command.log"}


class Column(NamedTuple):
    bench: str
    names: dict                   # the bench's figure in each mode
    title: str
    unit: str
    form: str
    scale: float = 1.0
    share: bool = False           # add economy over full


MODE_COLUMNS = (
    Column("model", {"full": "i_tail_full_ma", "econ": "i_tail_econ_ma"}, "Core current a side", "mA", "{:.2f}",
           share=True),
    Column("osc", {"full": "idd_full_ma", "econ": "idd_econ_ma"}, "Supply current", "mA", "{:.2f}", share=True),
    Column("osc", {"full": "drain_swing_full_v", "econ": "drain_swing_econ_v"}, "Drain swing", "V", "{:.3f}"),
    Column("noise", {"full": "pn_100k_dbc", "econ": "pn_100k_econ_dbc"}, "Phase noise at 100 kHz", "dBc/Hz",
           "{:.1f}"),
)
NOISE_COLUMNS = (
    Column("noise", {"full": "flicker_corner_hz", "econ": "flicker_corner_econ_hz"}, "Flicker corner", "kHz",
           "{:.0f}", 1e-3),
    Column("noise", {"full": "pn_100k_white_dbc", "econ": "pn_100k_white_econ_dbc"}, "White floor at 100 kHz",
           "dBc/Hz", "{:.1f}"),
    Column("noise", {"full": "loaded_q", "econ": "loaded_q_econ"}, "Loaded Q", "", "{:.0f}"),
)


def figures(run, corner, columns):
    """The figures of the columns at one corner, by figure name."""
    found = {}
    for bench in dict.fromkeys(column.bench for column in columns):
        path = run / "spec" / bench / corner / LOGS[bench]
        if not path.is_file():
            raise ValueError(f"no {bench} run at {corner}: {path} is missing")
        names = [name for column in columns if column.bench == bench for name in column.names.values()]
        found.update(echoed(path.read_text(), names))
    return found


def share(full, econ, corner):
    if not (full > 0 and econ > 0):
        raise ValueError(f"currents at {corner} must be positive, read {full} and {econ}")
    return econ / full


def table(run, corners, columns):
    heading = ["Corner"]
    for column in columns:
        unit = f" ({column.unit})" if column.unit else ""
        heading += [f"{column.title}, {MODE_NAMES[mode]}{unit}" for mode in MODES]
        if column.share:
            heading.append(f"{column.title}, economy over full")
    lines = ["| " + " | ".join(heading) + " |", "|" + "---|" * len(heading)]
    for corner in corners:
        values = figures(run, corner, columns)
        cells = [corner]
        for column in columns:
            readings = {mode: values[column.names[mode]] for mode in MODES}
            cells += [column.form.format(readings[mode] * column.scale) for mode in MODES]
            if column.share:
                cells.append(f"{share(readings['full'], readings['econ'], corner):.2f}")
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def trade(run, corner="tt"):
    """The economy mode's shares of current and its cost in phase noise and swing at one corner, in words."""
    values = figures(run, corner, MODE_COLUMNS)
    core, supply, swing, noise = ({mode: values[column.names[mode]] for mode in MODES} for column in MODE_COLUMNS)
    return (f"At {corner} the economy mode takes {share(core['full'], core['econ'], corner):.2f} of the full-mode "
            f"core current and {share(supply['full'], supply['econ'], corner):.2f} of the full-mode supply "
            f"current. For that it gives up {noise['econ'] - noise['full']:.1f} dB of phase noise at 100 kHz "
            f"and {(1 - swing['econ'] / swing['full']) * 100:.0f}% of the drain swing.")


def tables(run, label, corners=CORNERS):
    return "\n".join([f"Figures from {label}.", "", table(run, corners, MODE_COLUMNS), "", trade(run, corners[0]),
                      "", "The terms of the phase-noise estimate in each mode:", "",
                      table(run, corners, NOISE_COLUMNS)])


if __name__ == "__main__":
    if len(sys.argv) < 4:
        sys.exit("usage: python3 doc/modes_table.py RUN_FOLDER DATASHEET LABEL [CORNER ...]")
    run, datasheet, label = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]
    corners = tuple(sys.argv[4:]) or CORNERS
    datasheet.write_text(replace(datasheet.read_text(), tables(run, label, corners), BEGIN, END))
