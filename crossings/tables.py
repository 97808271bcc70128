import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)[ \t]*$", re.MULTILINE)
FAILED = re.compile(r"^(\w+) failed[ \t]*$", re.MULTILINE)
LOGS = ("run.log", "command.log", "post.log")
NO_SPUR = "no other zero-phase crossing"
DIGITS = 4


class TableError(RuntimeError):
    pass


@dataclass(frozen=True)
class Block:
    bench: str
    title: str
    columns: tuple  # (figure, heading) pairs


BLOCKS = (
    Block("block_cross_pair", "Cross-coupled pair", (
        ("gm_econ_ms", "gm economy (mS)"),
        ("gm_full_ms", "gm full (mS)"),
        ("cdrain_econ_ff", "drain C economy (fF)"),
        ("cdrain_full_ff", "drain C full (fF)"),
        ("rload_econ_ohm", "load economy (ohm)"),
        ("rload_full_ohm", "load full (ohm)"),
        ("drain_dc_econ_v", "drain DC economy (V)"),
        ("drain_dc_full_v", "drain DC full (V)"),
    )),
    Block("block_tail_mirror", "Tail mirror", (
        ("itail_full_ma", "tail full (mA)"),
        ("itail_econ_ma", "tail economy (mA)"),
        ("sat_margin_full_mv", "saturation margin full (mV)"),
        ("sat_margin_econ_mv", "saturation margin economy (mV)"),
        ("vtail_min_full_v", "least output full (V)"),
        ("vtail_min_econ_v", "least output economy (V)"),
        ("iref_ua", "iref pin (uA)"),
        ("tstart_us", "start-up (us)"),
    )),
    Block("block_clock_buffer", "Clock buffer", (
        ("duty_large_pct", "duty, full-mode swing (%)"),
        ("duty_small_pct", "duty, economy swing (%)"),
        ("delay_ps", "delay (ps)"),
        ("idd_ma", "supply (mA)"),
        ("cin_ff", "input C (fF)"),
    )),
    Block("transformer", "Series capacitors", (
        ("cs_pf", "C_s (pF)"),
        ("rs_ohm", "R_s' (ohm)"),
        ("fs_shift_ppm", "f_s' against typical (ppm)"),
        ("pad_kohm", "pad bias (kohm)"),
        ("rs_error_pct", "R_s' error (%)"),
        ("fs_error_ppm", "f_s' error (ppm)"),
    )),
    Block("headroom", "Tail at the bottom of the swing", (
        ("tail_margin_full_v", "least vds - vdsat full (V)"),
        ("tail_margin_econ_v", "least vds - vdsat economy (V)"),
        ("source_min_full_v", "least source full (V)"),
        ("source_min_econ_v", "least source economy (V)"),
    )),
    Block("bias_startup", "Bias block and tail mirror from a supply ramp", (
        ("iref_op_econ_ua", "economy reference (uA)"),
        ("icore_op_econ_ua", "PTAT core (uA)"),
        ("itail_op_econ_ma", "economy tail (mA)"),
        ("itail_op_full_ma", "full tail (mA)"),
        ("tstart_fast_us", "start, 1 us ramp (us)"),
        ("open_tail_ua", "tail, iref open (uA)"),
    )),
    Block("loop", "Broken loop of the core", (
        ("gain_econ", "gain economy, code 0"),
        ("gain_econ_least", "least gain economy, any code"),
        ("gain_full", "gain full, code 0"),
        ("gain_full_least", "least gain full, any code"),
        ("spur_db", "highest spur (dB)"),
        ("main_offset_econ_code0_ppm", "main crossing economy (ppm)"),
        ("main_offset_full_code0_ppm", "main crossing full (ppm)"),
    )),
    Block("model_startup_codes", "Economy start-up of the model fitted at each crossing", (
        ("t90_econ_code0_us", "model: 90% after the kick, code 0 (us)"),
        ("t90_econ_code7_us", "model: 90% after the kick, code 7 (us)"),
        ("r_load_econ_code0_ohm", "fitted load, code 0 (ohm)"),
        ("c_drain_econ_code0_pf", "fitted drain C, code 0 (pF)"),
        ("c_drain_econ_code7_pf", "fitted drain C, code 7 (pF)"),
    )),
)


# LOGS OF ONE RUN
def read_figures(folder):
    """Every figure that a run printed, in printed order. A figure printed as failed, or not as a
    finite number, is kept as nan so that it cannot pass for a value."""
    logs = [folder / name for name in LOGS if (folder / name).is_file()]
    if not logs:
        raise TableError(f"no log in {folder}")
    found = {}
    for log in logs:
        text = log.read_text()
        for name, value in FIGURE.findall(text):
            try:
                number = float(value)
            except ValueError:
                number = math.nan
            found.setdefault(name, []).append(number if math.isfinite(number) else math.nan)
        for name in FAILED.findall(text):
            found.setdefault(name, []).append(math.nan)
    return found


def no_spur(folder):
    """True where the loop post-processing found no crossing but the main one, in every mode and code."""
    log = folder / "post.log"
    return log.is_file() and NO_SPUR in log.read_text()


def cell(values):
    if not values:
        return "missing"
    if any(math.isnan(value) for value in values):
        return "failed"
    low, high = min(values), max(values)
    if f"{low:.{DIGITS}g}" == f"{high:.{DIGITS}g}":
        return f"{low:.{DIGITS}g}"
    return f"{low:.{DIGITS}g} to {high:.{DIGITS}g}"


def single(figures, name):
    values = figures.get(name, [])
    if len(values) != 1 or math.isnan(values[0]):
        return None
    return values[0]


# RUN AND CORNERS
def netlist(sim_log):
    """What the runs simulated, from signoff's closing line: the drawn core's extraction, with the
    cells that it names as schematic, or the schematic of the core itself."""
    match = re.search(r"^Not a sign-off\. (.*?); runs in", Path(sim_log).read_text(), re.MULTILINE)
    if not match:
        raise TableError(f"{sim_log} does not say which netlists were simulated")
    if match[1] == "Configured netlists":
        return "extracted core"
    if not match[1].startswith("Schematic of "):
        raise TableError(f"{sim_log} names netlists that this note cannot describe: {match[1]}")
    cells = [cell.strip() for cell in match[1][len("Schematic of "):].split(",")]
    if "osc_core" in cells:
        return "schematic"
    return f"extracted core, with the {' and '.join(cells)} as schematic"


def corners(config):
    entries = tomllib.loads(Path(config).read_text()).get("corner", [])
    if not entries:
        raise TableError(f"{config} has no corner")
    return entries


def list_table(headings, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [headings, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {entry}" for entry in row[1:]]
    return lines + [""]


def tables(runs, config, sim_log, label):
    kind = netlist(sim_log)
    entries = corners(config)
    names = [entry["name"] for entry in entries]
    gaps = []

    lines = [f".. Generated by crossings/tables.py from {runs}; do not edit.", "",
             f"Run: {label}. Every figure below is from the {kind}.", "",
             "Crossings", "^^^^^^^^^", ""]
    lines += list_table(
        ["crossing", "process", "vdd (V)", "temp (C)", "res", "cap"],
        [[entry["name"], entry["process"], f"{entry['vdd']:.2f}", f"{entry['temp']:g}",
          entry.get("res", "typical"), entry.get("cap", "typical")] for entry in entries])

    for block in BLOCKS:
        headings = ["crossing", *[heading for _, heading in block.columns], "netlist"]
        rows = []
        for name in names:
            folder = Path(runs) / "spec" / block.bench / name
            try:
                figures = read_figures(folder)
            except TableError:
                figures = {}
                gaps.append(f"{block.bench} at {name}: no run")
            row = [name]
            for figure, _ in block.columns:
                text = cell(figures.get(figure, []))
                if figure == "spur_db" and text == "missing" and no_spur(folder):
                    text = "none"
                if figures and text in ("missing", "failed"):
                    gaps.append(f"{block.bench} at {name}: {figure} {text}")
                row.append(text)
            rows.append(row + [kind])
        lines += [block.title, "^" * len(block.title), ""]
        lines += list_table(headings, rows)
    return "\n".join(lines), gaps


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m crossings.tables")
    parser.add_argument("runs", type=Path, help="the run folder of signoff sim (its --out)")
    parser.add_argument("sim_log", type=Path, help="what signoff sim printed")
    parser.add_argument("output", type=Path)
    parser.add_argument("--config", type=Path, default=Path("crossings/bobreso.toml"))
    parser.add_argument("--label", default="make crossings")
    options = parser.parse_args(arguments)

    try:
        text, gaps = tables(options.runs, options.config, options.sim_log, options.label)
    except (TableError, OSError, tomllib.TOMLDecodeError) as failure:
        print(f"crossings: {failure}", file=sys.stderr)
        return 1
    options.output.write_text(text)
    for gap in gaps:
        print(f"crossings: {gap}", file=sys.stderr)
    return 1 if gaps else 0


if __name__ == "__main__":
    sys.exit(main())
