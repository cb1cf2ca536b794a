#!/usr/bin/env python3
"""Draw a KEPT design from a Yosys netlist."""
import argparse
import difflib
import json
import math
import random
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NAME = "design_from_yosys"
KIT = "sky130_fd_sc_hd__"

# The flow's R and C per um, with the grid's inductance per um
LAYERS = {"met1": {"r_ohm_per_um": 0.8929, "l_ph_per_um": 0.246, "c_ff_per_um": 0.1724},
          "met3": {"r_ohm_per_um": 0.1567, "l_ph_per_um": 0.246, "c_ff_per_um": 0.2150},
          "met5": {"r_ohm_per_um": 0.01781, "l_ph_per_um": 0.246, "c_ff_per_um": 0.1541}}
EDGE_UM = (20, 1000)
TRANSITION_PS = (20, 400)
LOAD_FF = (2, 20)
TIES = {"0": "tie_lo", "1": "tie_hi"}
ROUNDS = 40
RULE = re.compile(r"design rule: net (\S+): ")
DIFF_LINES = 40


class Refused(Exception):
    pass


def log_uniform(generator, bounds, digits):
    low, high = bounds
    return round(math.exp(generator.uniform(math.log(low), math.log(high))), digits)


def bit_names(name, port):
    bits = port["bits"]
    if len(bits) == 1:
        return [name]

    # Yosys lists the bits from the LSB, which is the right index of a range such as [0:3]
    offset = port.get("offset", 0)
    if port.get("upto", 0):
        return [f"{name}[{offset + len(bits) - 1 - index}]" for index in range(len(bits))]
    return [f"{name}[{offset + index}]" for index in range(len(bits))]


def version(creator):
    match = re.match(r"Yosys (\S+)(?: \(git sha1 ([^,)]+))?", creator or "")
    if not match:
        raise Refused(f"the JSON's creator '{creator}' does not name a Yosys version")
    return f"Yosys {match[1]}" + (f" (git sha1 {match[2]})" if match[2] else "")


class Netlist:
    def __init__(self, document, top):
        modules = document.get("modules", {})
        if top not in modules:
            raise Refused(f"no module {top} in the JSON (it holds {', '.join(modules) or 'none'})")
        module = modules[top]
        self.top = top
        self.yosys = version(document.get("creator"))
        self.bit_labels = {bit: name for name, entry in module.get("netnames", {}).items() for bit in entry["bits"]}
        self.inputs = []
        self.outputs = []
        self.constants = []
        self.instances = []
        self.name_of = {}
        self.driver = {}
        self.sinks = {}
        self.internal = 0

        self.read_ports(module.get("ports", {}))
        self.read_cells(module.get("cells", {}))
        self.close_nets()

    def label(self, bit):
        return f"bit {bit} ({self.bit_labels[bit]})" if bit in self.bit_labels else f"bit {bit}"

    def read_ports(self, ports):
        # Name the port bits
        for name, port in ports.items():
            direction = port.get("direction")
            if direction not in ("input", "output"):
                raise Refused(f"port {name} is {direction}; only input and output ports are supported")
            for bit, bit_name in zip(port["bits"], bit_names(name, port)):
                if isinstance(bit, str):
                    raise Refused(f"port bit {bit_name} is tied to the constant '{bit}'")
                if bit in self.name_of:
                    other = self.name_of[bit]
                    if direction == "output" and other in self.inputs:
                        raise Refused(f"output {bit_name} is driven directly by input {other}")
                    if direction == "input" and other in self.outputs:
                        raise Refused(f"output {other} is driven directly by input {bit_name}")
                    raise Refused(f"port bits {other} and {bit_name} are the same net")
                self.name_of[bit] = bit_name
                (self.inputs if direction == "input" else self.outputs).append(bit_name)

        # Let the input ports drive their nets
        for bit, bit_name in self.name_of.items():
            if bit_name in self.inputs:
                self.driver[bit_name] = bit_name

        self.ports = set(self.inputs + self.outputs)
        for name in TIES.values():
            if name in self.ports:
                raise Refused(f"port {name} clashes with the name kept for a constant")

    def net(self, bit, node):
        if isinstance(bit, str):
            if bit not in TIES:
                raise Refused(f"pin {node} is tied to the undefined constant '{bit}'")
            name = TIES[bit]
            if name not in self.constants:
                self.constants.append(name)
                self.driver[name] = name
            return name
        if bit not in self.name_of:
            self.name_of[bit] = self.internal_name()
        return self.name_of[bit]

    def internal_name(self):
        # Skip a number whose name a port already holds
        self.internal += 1
        while f"n{self.internal}" in self.ports:
            self.internal += 1
        return f"n{self.internal}"

    def read_cells(self, cells):
        for number, (yosys_name, cell) in enumerate(cells.items(), start=1):
            name = f"u{number}"
            kind = cell.get("type", "")
            if not kind.startswith(KIT):
                raise Refused(f"cell {yosys_name} ({name}) is a {kind}, not a {KIT}* cell")
            directions = cell.get("port_directions", {})
            connections = cell.get("connections", {})
            missing = sorted(set(directions) ^ set(connections))
            if not directions or missing:
                raise Refused(f"cell {yosys_name} ({name}) has pins without a direction or a connection: "
                              f"{' '.join(missing) or 'all'}")

            # Connect every pin
            pins = {}
            for pin, bits in connections.items():
                node = f"{name}/{pin}"
                if len(bits) != 1:
                    raise Refused(f"pin {node} ({kind}) has {len(bits)} bits")
                bit = bits[0]
                if directions[pin] == "input":
                    net = self.net(bit, node)
                    self.sinks.setdefault(net, []).append(node)
                elif directions[pin] == "output":
                    if isinstance(bit, str):
                        raise Refused(f"output pin {node} is tied to the constant '{bit}'")
                    net = self.net(bit, node)
                    if net in self.driver:
                        raise Refused(f"{self.label(bit)} is driven by two pins, {self.driver[net]} and {node}")
                    self.driver[net] = node
                else:
                    raise Refused(f"pin {node} ({kind}) is {directions[pin]}")
                pins[pin] = net
            self.instances.append({"name": name, "cell": kind, "pins": pins})

    def close_nets(self):
        # Let the output ports load their nets
        for name in self.outputs:
            self.sinks.setdefault(name, []).append(name)

        # Check every net for exactly one driver and some sink
        labels = {name: self.label(bit) for bit, name in self.name_of.items()}
        for name in list(self.name_of.values()) + self.constants:
            if name not in self.driver:
                raise Refused(f"net {name}, {labels.get(name, 'a constant')}, has no driver")
            if not self.sinks.get(name):
                raise Refused(f"net {name}, {labels.get(name, 'a constant')}, has no sink")

        # Order the nets by their drivers
        self.nets = self.inputs + self.constants
        self.nets += [net for instance in self.instances for pin, net in instance["pins"].items()
                      if self.driver[net] == f"{instance['name']}/{pin}"]

    def branch_node(self):
        # Keep the branch point clear of a port of the same name, which would read as that port
        return next(f"t{number}" for number in range(1, len(self.ports) + 2) if f"t{number}" not in self.ports)


def draw_net(netlist, seed, net, attempt):
    generator = random.Random(f"{seed}/net/{net}/{attempt}")
    layer = generator.choice(sorted(LAYERS))
    branch = netlist.branch_node()

    def edge(name, start, end):
        return {"name": name, "layer": layer, "from": start, "to": end,
                "length_um": log_uniform(generator, EDGE_UM, 1), **LAYERS[layer]}

    edges = [edge("trunk", netlist.driver[net], branch)]
    edges += [edge(f"b{number}", branch, sink) for number, sink in enumerate(netlist.sinks[net], start=1)]
    return {"net": net, "edges": edges}


def design(netlist, seed, source, attempts):
    inputs = []
    for port in netlist.inputs + netlist.constants:
        generator = random.Random(f"{seed}/input/{port}")
        inputs.append({"port": port, "rise_ps": log_uniform(generator, TRANSITION_PS, 1),
                       "fall_ps": log_uniform(generator, TRANSITION_PS, 1)})
    outputs = [{"port": port, "c_ff": log_uniform(random.Random(f"{seed}/output/{port}"), LOAD_FF, 2)}
               for port in netlist.outputs]
    constants = [{"port": name, "value": int(value)} for value, name in TIES.items() if name in netlist.constants]

    return {"design": netlist.top,
            "note": f"Generated by tools/{NAME}.py from {source}, seed {seed}, {netlist.yosys}; do not edit.",
            "inputs": inputs, "constants": constants, "outputs": outputs, "instances": netlist.instances,
            "nets": [draw_net(netlist, seed, net, attempts.get(net, 0)) for net in netlist.nets]}


def count(number, noun):
    return f"{number} {noun}{'' if number == 1 else 's'}"


def render(item):
    return json.dumps(item, indent=2) + "\n"


def broken_nets(arguments, path, nets):
    command = [str(arguments.kept), "design", str(path), "--liberty", str(arguments.liberty),
               "--drive", str(arguments.drive)]
    result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    output = result.stdout

    # Read the break lines
    broken = []
    for line in output.splitlines():
        if not line.startswith("design rule:"):
            continue
        match = RULE.match(line)
        if not match:
            raise Refused(f"kept design printed a design rule line that names no net: {line}")
        if match[1] not in nets:
            raise Refused(f"kept design names net {match[1]}, which is not in the design: {line}")
        if match[1] not in broken:
            broken.append(match[1])

    if (result.returncode == 0) != (not broken):
        sys.stdout.write(output)
        raise Refused(f"kept design exited with {result.returncode} "
                      f"{'after printing' if broken else 'and printed no'} design rule lines")
    return broken


def redraw(name, arguments, path, draw, nets):
    """Draw until every design rule holds; give the text, the draws of each net and the rounds of redraws."""
    attempts = {}
    for round_number in range(1, ROUNDS + 1):
        text = draw(attempts)
        path.write_text(text, encoding="utf-8")
        broken = broken_nets(arguments, path, nets)
        if not broken:
            print(f"{name}: round {round_number}: every design rule holds")
            return text, attempts, round_number - 1
        if round_number == ROUNDS:
            raise Refused(f"design rules still break after {ROUNDS} rounds on nets {' '.join(broken)}")
        print(f"{name}: round {round_number}: design rules break on {count(len(broken), 'net')}, "
              f"drawing again: {' '.join(broken)}")
        for net in broken:
            attempts[net] = attempts.get(net, 0) + 1


def tool_arguments(parser, what):
    parser.add_argument("--kept", type=Path, default=ROOT / "build/cmake/kept")
    parser.add_argument("--liberty", type=Path, default=ROOT / "build/lib/kept_hd__tt_025C_1v80.lib")
    parser.add_argument("--drive", type=Path, default=ROOT / "build/drive/kept_hd__tt_025C_1v80.drive")
    parser.add_argument("--check", action="store_true", help=f"fail if {what} from a fresh draw")


def check_files(name, texts):
    stale = []
    for path, text in texts.items():
        try:
            committed = path.read_text(encoding="utf-8")
        except OSError as error:
            sys.exit(f"{name}: cannot read {path}: {error}")
        if committed == text:
            print(f"{name}: {path} is up to date")
            continue
        diff = list(difflib.unified_diff(committed.splitlines(True), text.splitlines(True),
                                         f"committed/{path.name}", f"drawn/{path.name}"))
        sys.stdout.writelines(diff[:DIFF_LINES])
        stale.append(str(path))
    if stale:
        sys.exit(f"{name}: {' and '.join(stale)} {'differ' if len(stale) > 1 else 'differs'} from a fresh draw")


def finish(name, arguments, build):
    """Draw in a temporary folder, then check the committed files or write them."""
    sys.stdout.reconfigure(line_buffering=True)
    for tool in ("kept", "liberty", "drive"):
        setattr(arguments, tool, getattr(arguments, tool).resolve())
    try:
        with tempfile.TemporaryDirectory(prefix=f"{name}.") as folder:
            texts = build(arguments, Path(folder))
    except Refused as error:
        sys.exit(f"{name}: {error}")

    if arguments.check:
        check_files(name, texts)
        return
    for path, text in texts.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text, encoding="utf-8")
        print(f"{name}: wrote {path}")


def build(arguments, folder):
    source = arguments.yosys_json.resolve()
    try:
        document = json.loads(source.read_text(encoding="utf-8"))
    except (OSError, ValueError) as error:
        raise Refused(f"cannot read {arguments.yosys_json}: {error}")
    netlist = Netlist(document, arguments.top)
    print(f"{NAME}: {netlist.top} from {source.name}: {count(len(netlist.instances), 'instance')}, "
          f"{count(len(netlist.inputs), 'input')}, {count(len(netlist.constants), 'constant')}, "
          f"{count(len(netlist.outputs), 'output')}, {count(len(netlist.nets), 'net')}")
    for path in (arguments.kept, arguments.liberty, arguments.drive):
        if not path.is_file():
            raise Refused(f"no file {path}")

    # Redraw the nets that break a design rule until every rule holds
    path = folder / arguments.out.name
    text, attempts, rounds = redraw(NAME, arguments, path,
                                    lambda attempts: render(design(netlist, arguments.seed, source.name, attempts)),
                                    netlist.nets)
    print(f"{NAME}: {count(sum(attempts.values()), 'net')} drawn again in all "
          f"({count(len(attempts), 'different net')}) in {count(rounds, 'round')}")
    return {arguments.out: text}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--yosys-json", type=Path, required=True, help="the netlist from Yosys's write_json")
    parser.add_argument("--top", required=True, help="the module to read")
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--out", type=Path, required=True, help="the design file")
    tool_arguments(parser, "--out differs")
    finish(NAME, parser.parse_args(), build)


if __name__ == "__main__":
    main()
