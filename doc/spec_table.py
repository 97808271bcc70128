import sys
from pathlib import Path

BEGIN = "<!-- specification table: written by doc/spec_table.py -->"
END = "<!-- end of specification table -->"

# the source of a row's figure, by the start of its description
SOURCES = (
    ("model frequency", "model and transistors, extracted core and buffer"),
    ("model:", "model, parameters from the extracted core"),
    ("broken-loop gain", "extracted core"),
    ("least broken-loop gain", "extracted core"),
    ("reference and tail current", "bias block and tail mirror, schematic"),
    ("PTAT core", "bias block and tail mirror, schematic"),
    ("time for the reference", "bias block and tail mirror, schematic"),
    ("largest reference current", "bias block and tail mirror, schematic"),
    ("largest tail current", "bias block and tail mirror, schematic"),
    ("highest broken-loop gain", "extracted core"),
    ("computed R_s'", "series capacitors, schematic"),
    ("computed f_s'", "series capacitors, schematic"),
    ("Leeson estimate", "extracted core and buffer, estimate from .noise"),
)
DEFAULT_SOURCE = "extracted core and buffer"


def source(description):
    for start, name in SOURCES:
        if description.startswith(start):
            return name
    return DEFAULT_SOURCE


def rows(table):
    lines = [line for line in table.splitlines() if line.startswith("|")]
    if len(lines) < 3 or not lines[0].startswith("| Row | Limit | Worst | Unit | Where |"):
        raise ValueError("not a signoff spec table")
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != 8:
            raise ValueError(f"a row of {len(cells)} cells: {line}")
        yield cells


def table(text):
    out = ["| Row | Limit | Worst | Unit | Where | Source | Status |", "|---|---|---|---|---|---|---|"]
    for description, limit, worst, unit, where, _, _, status in rows(text):
        out.append(f"| {description} | {limit} | {worst} | {unit} | {where} | {source(description)} | {status} |")
    return "\n".join(out)


def replace(document, new_table, begin=BEGIN, end=END):
    if document.count(begin) != 1 or document.count(end) != 1:
        raise ValueError("the datasheet must hold each marker line once")
    head, rest = document.split(begin)
    _, tail = rest.split(end)
    return f"{head}{begin}\n{new_table}\n{end}{tail}"


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 doc/spec_table.py RUN_FOLDER DATASHEET")
    run, datasheet = Path(sys.argv[1]), Path(sys.argv[2])
    datasheet.write_text(replace(datasheet.read_text(), table((run / "spec" / "table.md").read_text())))
