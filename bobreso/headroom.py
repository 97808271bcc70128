import argparse
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import command, measure, post, rawfile
from .command import BenchError

CELL = "osc_core"
MODES = ("full", "econ")
SIDES = ("p", "n")
SEGMENTS = {"full": ("a", "b"), "econ": ("a",)}   # economy holds the b cascodes off
CASCODE_GATES = {"a": "vcas", "b": "vcasb"}
TAIL = "xtail"

# RUN
# benches/headroom.sp runs to 120 ns, and the margin is read from 60 ns on.
MAX_STEP = "20e-12"
SETTLED_START = 60e-9
SETTLED_CYCLES = 30


class NetlistError(BenchError):
    pass


class Device(NamedTuple):
    path: str                     # instance path below the core, as ngspice names it
    model: str
    nets: tuple


class TailDevice(NamedTuple):
    role: str
    path: str
    model: str
    upper: str                    # the diffusion nearer the pair
    lower: str


# NETLIST
def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("the netlist opens with a continuation line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [re.sub(r"\s*=\s*", "=", line.lower()) for line in lines]


def tokens(line):
    return re.findall(r"[^\s{]*\{[^}]*\}\S*|\S+", line)


def subcircuits(text):
    """Every .subckt of the netlist as its ports and body lines."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = tokens(line)
        card = words[0]
        if card == ".subckt":
            if current is not None:
                raise NetlistError(f".subckt {words[1] if len(words) > 1 else ''} opens inside .subckt {current}")
            if len(words) < 2:
                raise NetlistError(".subckt without a name")
            current = words[1]
            if current in found:
                raise NetlistError(f"subcircuit {current} is defined twice")
            ports = []
            for word in words[2:]:
                if "=" in word or word == "params:":
                    break
                ports.append(word)
            found[current] = (ports, [])
        elif card == ".ends":
            if current is None:
                raise NetlistError(".ends outside a subcircuit")
            current = None
        elif card in (".include", ".inc", ".lib"):
            raise NetlistError(f"{card} is not followed; give the cells in one file")
        elif current is not None:
            found[current][1].append(words)
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return found


def flatten(found, top=CELL):
    """Kit devices of top, with their nets named by path below it."""
    if top not in found:
        raise NetlistError(f"the netlist holds no subcircuit {top}")
    devices = []

    def expand(name, prefix, mapping, stack):
        if name in stack:
            raise NetlistError(f"subcircuit {name} instantiates itself")
        ports, body = found[name]

        def net(local):
            if local in mapping:
                return mapping[local]
            if local in ("0", "gnd"):
                return "0"
            return prefix + local

        for words in body:
            if not words[0].startswith("x"):
                continue
            head = []
            for word in words[1:]:
                if "=" in word or word == "params:":
                    break
                head.append(word)
            if len(head) < 2:
                raise NetlistError(f"instance {words[0]} in {name} has no nodes or no subcircuit")
            nodes, model = head[:-1], head[-1]
            if model in found:
                inner_ports = found[model][0]
                if len(inner_ports) != len(nodes):
                    raise NetlistError(f"instance {words[0]} in {name} gives {len(nodes)} nodes to {model}, "
                                       f"which has {len(inner_ports)} ports")
                expand(model, f"{prefix}{words[0]}.", {port: net(node) for port, node in zip(inner_ports, nodes)},
                       stack + (name,))
            else:
                devices.append(Device(prefix + words[0], model, tuple(net(node) for node in nodes)))

    expand(top, "", {port: port for port in found[top][0]}, ())
    return devices


def find_net(nets, name, path=()):
    """The net spelt name, bare or behind its schematic instance path (xtail.vbn, xtail/vbn,
    xtail_vbn), as the merged extraction may keep a label."""
    spellings = {name}
    if path:
        spellings |= {separator.join(path + (name,)) for separator in (".", "/", "_")}
    matches = sorted(net for net in nets if net in spellings)
    if not matches:
        raise NetlistError(f"no net {' or '.join(sorted(spellings))} in {CELL}: label it in the drawn core")
    if len(matches) > 1:
        raise NetlistError(f"net {name} is ambiguous in {CELL}: {', '.join(matches)}")
    return matches[0]


def tail_devices(devices):
    """The output mirror devices and their cascodes, by role (mirror_a_p, cascode_b_n ...), each
    found by its gate and the two nets of its diffusions."""
    nets = {net for device in devices for net in device.nets}
    vss = find_net(nets, "vss")
    gate = find_net(nets, "vbn", (TAIL,))
    cascode_gates = {segment: find_net(nets, name, (TAIL,)) for segment, name in CASCODE_GATES.items()}
    nfets = [device for device in devices if "nfet" in device.model and len(device.nets) == 4]

    found = {}
    for side in SIDES:
        source = find_net(nets, f"source_{side}")
        for segment in SEGMENTS["full"]:
            node = find_net(nets, f"x{segment}_{side}", (TAIL,))
            for role, role_gate, upper, lower in ((f"mirror_{segment}_{side}", gate, node, vss),
                                                  (f"cascode_{segment}_{side}", cascode_gates[segment], source, node)):
                members = [TailDevice(role, device.path, device.model, upper, lower) for device in nfets
                           if device.nets[1] == role_gate and {device.nets[0], device.nets[2]} == {upper, lower}]
                if not members:
                    raise NetlistError(f"no nfet {role} in {CELL}, with its gate on {role_gate} between {upper} "
                                       f"and {lower}")
                found[role] = members
    return found


def lookup(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as failure:
        raise NetlistError(f"cannot read {path}: {failure}") from None
    return tail_devices(flatten(subcircuits(text)))


# DECK
# The fixture ties the core's vss to node 0, which has no vector of its own.
GROUND = "vss"


def core(mode):
    return f"x{mode}.xdut.xcore"


def node_vector(mode, net):
    return f"v({core(mode)}.{net})"


def vdsat_vector(mode, device):
    return f"@m.{core(mode)}.{device.path}.m{device.model}[vdsat]"


def saved_nets(roles):
    return sorted({net for members in roles.values() for device in members for net in (device.upper, device.lower)
                   if net != GROUND})


def tail_saves(roles):
    lines = []
    for mode in MODES:
        lines.append(".save " + " ".join(node_vector(mode, net) for net in saved_nets(roles)))
        for members in roles.values():
            lines += [f".save {vdsat_vector(mode, device)}" for device in members]
    return "\n".join(lines)


# MARGIN
def node_voltage(plot, mode, net):
    if net == GROUND:
        return np.zeros_like(np.asarray(plot["time"]).real)
    return np.asarray(plot[node_vector(mode, net)]).real


def vdsat(plot, mode, device):
    # ngspice writes a saved device quantity as a voltage vector
    return np.asarray(plot[f"v({vdsat_vector(mode, device)})"]).real


def margins(plot, roles, mode, start=SETTLED_START):
    """The least vds - vdsat of each conducting tail device of mode after start, and the least
    source voltage there."""
    t = np.asarray(plot["time"]).real
    inside = t >= start
    if np.count_nonzero(inside) < 2:
        raise measure.MeasurementError(f"the run ends before {start * 1e9:g} ns")
    least = {}
    sources = []
    for role, members in roles.items():
        segment = role.split("_")[1]
        if segment not in SEGMENTS[mode]:
            continue
        for device in members:
            upper = node_voltage(plot, mode, device.upper)
            lower = node_voltage(plot, mode, device.lower)
            margin = upper - lower - vdsat(plot, mode, device)
            measure.waveform(t, margin)
            least[f"{role} ({device.path})"] = float(margin[inside].min())
            if role.startswith("cascode"):
                sources.append(float(upper[inside].min()))
    if not least:
        raise measure.MeasurementError(f"no tail device conducts in {mode} mode")
    return least, min(sources)


def settled(plot, mode):
    t = np.asarray(plot["time"]).real
    current = post.motional_current(plot, f"x{mode}")
    reading = measure.settling(t, current, SETTLED_START, SETTLED_CYCLES, post.REFERENCE_START)
    post.say(f"growth_{mode}", reading.growth)
    post.say(f"flatness_{mode}_pct", reading.flatness_pct)
    if reading.growth <= 1 or abs(reading.flatness_pct) > post.FLATNESS_LIMIT_PCT:
        print(f"{mode} mode has not settled by {SETTLED_START * 1e9:g} ns, so no margin is given")
        return False
    return True


def report(plot, roles):
    for mode in MODES:
        if not settled(plot, mode):
            continue
        least, source = margins(plot, roles, mode)
        worst = min(least, key=least.get)
        print(f"{mode} mode: least margin {least[worst] * 1e3:.1f} mV at {worst}")
        post.say(f"tail_margin_{mode}_v", least[worst])
        post.say(f"source_min_{mode}_v", source)


# COMMAND BENCH
def bench():
    values = command.settings("header", "netlist", "dir")
    folder = values["dir"]
    roles = lookup(values["netlist"])
    for role, members in roles.items():
        print(f"{role}: {', '.join(device.path for device in members)}")
    deck = command.kicked_deck("headroom.sp", folder / "headroom.sp", values["header"], values["netlist"],
                               Path.cwd(), MAX_STEP, tail_saves=tail_saves(roles))
    command.run_ngspice(deck, folder)
    report(post.only_plot(folder / "headroom.raw", "transient"), roles)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m bobreso.headroom")
    parser.add_argument("bench", choices=["bench"])
    parser.parse_args(arguments)
    try:
        bench()
    except (BenchError, post.PostError, measure.MeasurementError, rawfile.RawFileError) as failure:
        print(f"headroom: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
