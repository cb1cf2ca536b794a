#!/usr/bin/env python3
"""Draw the timed-path sample design and its path list."""
import argparse
import random
import re
from pathlib import Path

from design_from_yosys import LAYERS, Refused, count, finish, log_uniform, redraw, render, tool_arguments

ROOT = Path(__file__).resolve().parent.parent
NAME = "path_design"
DESIGN = "path_sample"
SEED = 20261222
KIT = "sky130_fd_sc_hd__"
EDGE_UM = (50, 1000)
TIE_UM = (50, 100)
TIE_LAYER = "met1"
LAYER_ORDER = sorted(LAYERS)
TRANSITION_PS = (30, 300)
TIE_PS = 100
LOAD_FF = (2, 10)
BRANCH = "t1"

# Output pin and input pins of each cell
CELLS = {"inv_1": ("Y", ("A",)),
         "nor2_2": ("Y", ("A", "B")),
         "a22o_1": ("X", ("A1", "A2", "B1", "B2")),
         "mux2_4": ("X", ("A0", "A1", "S")),
         "clkbuf_4": ("X", ("A",)),
         "buf_8": ("X", ("A",))}

# Stages of each path: the cell, its input on the path and the values held on its other inputs
PATHS = [
    [("inv_1", "A", {}),
     ("a22o_1", "A1", {"A2": 1, "B1": 0, "B2": 0}),
     ("mux2_4", "A0", {"A1": 0, "S": 0}),
     ("clkbuf_4", "A", {}),
     ("buf_8", "A", {})],
    [("nor2_2", "A", {"B": 0}),
     ("a22o_1", "B2", {"A1": 0, "A2": 0, "B1": 1}),
     ("inv_1", "A", {}),
     ("mux2_4", "S", {"A0": 0, "A1": 1}),
     ("buf_8", "A", {})],
    [("clkbuf_4", "A", {}),
     ("nor2_2", "B", {"A": 0}),
     ("mux2_4", "A0", {"A1": 1, "S": 0}),
     ("inv_1", "A", {})],
    [("buf_8", "A", {}),
     ("mux2_4", "A1", {"A0": 0, "S": 1}),
     ("a22o_1", "A2", {"A1": 1, "B1": 0, "B2": 0}),
     ("clkbuf_4", "A", {}),
     ("inv_1", "A", {}),
     ("nor2_2", "B", {"A": 0})],
]

# Cells off path 3 on the output of its first stage, which gives that net three sinks
FANOUT_PATH = 3
FANOUT_STAGE = 1
FANOUT = [("inv_1", "A", {}), ("nor2_2", "A", {"B": 0})]


def when_text(cell, side):
    inputs = CELLS[cell][1]
    return "&".join(("" if side[pin] else "!") + pin for pin in inputs if pin in side)


def read_groups(liberty):
    try:
        lines = liberty.read_text(encoding="utf-8").splitlines()
    except OSError as error:
        raise Refused(f"cannot read {liberty}: {error}")

    # Collect the related pin and the when of every timing group, closing the last group with a dummy line
    groups = set()
    group = None
    cell = None
    for line in lines + ["timing ()"]:
        text = line.strip()
        match = re.match(r'cell \("?' + KIT + r'(\w+)"?\)', text)
        if match or text.startswith("timing ("):
            if group and group["pin"]:
                groups.add((group["cell"], group["pin"], group["when"]))
            group = {"cell": cell, "pin": None, "when": ""} if text.startswith("timing (") else None
            if match:
                cell = match[1]
            continue
        if group is None:
            continue
        match = re.match(r'(related_pin|when)\s*:\s*"([^"]*)"', text)
        if match:
            group["pin" if match[1] == "related_pin" else "when"] = match[2]
    return {(cell, pin, frozenset(when.split("&")) - {""}) for cell, pin, when in groups}


class Sample:
    def __init__(self):
        self.inputs = []
        self.constants = {}
        self.outputs = []
        self.instances = []
        self.states = []
        self.driver = {}
        self.sinks = {}
        self.layer = {}
        self.paths = []
        self.path_nets = {}

        for number, stages in enumerate(PATHS, start=1):
            self.add_path(number, stages)

        # Hang the off-path cells on one path net
        prefix = f"p{FANOUT_PATH}"
        self.fanout_net = f"{prefix}_n{FANOUT_STAGE}"
        for number, (cell, pin, side) in enumerate(FANOUT, start=1):
            name = f"{prefix}_x{number}"
            self.add_instance(prefix, name, cell, pin, side, self.fanout_net, f"{name}_out")
            self.outputs.append(f"{name}_out")
            position = len(self.path_nets[prefix]) + number - 1
            self.layer[f"{name}_out"] = LAYER_ORDER[(FANOUT_PATH - 1 + position) % 3]

        # Load every output port's net with its port
        for port in self.outputs:
            self.sinks.setdefault(port, []).append(port)
        self.nets = self.inputs + [net for instance in self.instances for pin, net in instance["pins"].items()
                                   if self.driver[net] == f"{instance['name']}/{pin}"]
        for net in self.nets:
            if not self.sinks.get(net):
                raise Refused(f"net {net} has no sink")

    def add_path(self, number, stages):
        prefix = f"p{number}"
        net = f"{prefix}_in"
        self.inputs.append(net)
        self.driver[net] = net
        nets = [net]
        through = []
        for index, (cell, pin, side) in enumerate(stages, start=1):
            name = f"{prefix}_u{index}"
            output = f"{prefix}_out" if index == len(stages) else f"{prefix}_n{index}"
            self.add_instance(prefix, name, cell, pin, side, net, output)
            through += [f"{name}/{pin}", f"{name}/{CELLS[cell][0]}"]
            nets.append(output)
            net = output
        self.outputs.append(net)

        # Turn the layers with the path so that each path starts on a different one
        for position, name in enumerate(nets):
            self.layer[name] = LAYER_ORDER[(number - 1 + position) % 3]
        self.path_nets[prefix] = nets
        self.paths.append({"name": prefix, "from": nets[0], "to": net, "through": through})

    def add_instance(self, prefix, name, cell, pin, side, net, output):
        output_pin, inputs = CELLS[cell]
        if pin not in inputs or set(side) != set(inputs) - {pin}:
            raise Refused(f"{name} ({cell}) switches {pin} with {sorted(side)} held, "
                          f"which is not every other input of {', '.join(inputs)}")
        pins = {}
        for input_pin in inputs:
            pins[input_pin] = net if input_pin == pin else self.tie(prefix, side[input_pin])
            self.sinks.setdefault(pins[input_pin], []).append(f"{name}/{input_pin}")
        pins[output_pin] = output
        self.driver[output] = f"{name}/{output_pin}"
        self.instances.append({"name": name, "cell": KIT + cell, "pins": pins})
        self.states.append((name, cell, pin, side))

    def tie(self, prefix, value):
        port = f"{prefix}_tie_{'hi' if value else 'lo'}"
        if port not in self.constants:
            self.constants[port] = value
            self.inputs.append(port)
            self.driver[port] = port
        return port

    def check_states(self, groups):
        for name, cell, pin, side in self.states:
            if (cell, pin, frozenset(when_text(cell, side).split("&")) - {""}) not in groups:
                raise Refused(f"{name} ({cell}) switches {pin} in the state '{when_text(cell, side)}', "
                              f"which no timing group of the Liberty has")

    def draw_net(self, net, attempt):
        generator = random.Random(f"{SEED}/net/{net}/{attempt}")
        held = net in self.constants
        layer, bounds = (TIE_LAYER, TIE_UM) if held else (self.layer[net], EDGE_UM)

        def edge(name, start, end):
            return {"name": name, "layer": layer, "from": start, "to": end,
                    "length_um": log_uniform(generator, bounds, 1), **LAYERS[layer]}

        # Run a held input straight to each of its pins, so that every pin lies 50 to 100 um from the port
        if held:
            return {"net": net, "edges": [edge(f"b{number}", net, sink)
                                          for number, sink in enumerate(self.sinks[net], start=1)]}

        edges = [edge("trunk", self.driver[net], BRANCH)]
        edges += [edge(f"b{number}", BRANCH, sink) for number, sink in enumerate(self.sinks[net], start=1)]
        return {"net": net, "edges": edges}

    def design(self, attempts):
        inputs = []
        for port in self.inputs:
            if port in self.constants:
                inputs.append({"port": port, "rise_ps": TIE_PS, "fall_ps": TIE_PS})
                continue
            generator = random.Random(f"{SEED}/input/{port}")
            inputs.append({"port": port, "rise_ps": log_uniform(generator, TRANSITION_PS, 1),
                           "fall_ps": log_uniform(generator, TRANSITION_PS, 1)})
        outputs = [{"port": port, "c_ff": log_uniform(random.Random(f"{SEED}/output/{port}"), LOAD_FF, 2)}
                   for port in self.outputs]
        constants = [{"port": port, "value": value} for port, value in self.constants.items()]

        return {"design": DESIGN,
                "note": f"Timed-path sample, generated by tools/{NAME}.py with seed {SEED}; do not edit",
                "inputs": inputs, "constants": constants, "outputs": outputs, "instances": self.instances,
                "nets": [self.draw_net(net, attempts.get(net, 0)) for net in self.nets]}

    def path_list(self):
        return {"design": DESIGN,
                "note": f"Paths of the {DESIGN} design, generated by tools/{NAME}.py with seed {SEED}; do not edit",
                "paths": self.paths}



def summary(sample, document, attempts, rounds):
    nets = {net["net"]: net["edges"] for net in document["nets"]}
    for path, stages in zip(sample.paths, PATHS):
        cells = []
        for cell, pin, side in stages:
            state = when_text(cell, side)
            cells.append(f"{cell} {pin}" + (f" ({state})" if state else ""))
        print(f"{NAME}: {path['name']}: {count(len(stages), 'cell')}: {', '.join(cells)}")
        for net in sample.path_nets[path["name"]]:
            lengths = [edge["length_um"] for edge in nets[net]]
            print(f"{NAME}:   {net:<10} {nets[net][0]['layer']}  "
                  f"{' + '.join(f'{length:.1f}' for length in lengths)} = {sum(lengths):.1f} um")

    lengths = [edge["length_um"] for path in sample.path_nets.values() for net in path for edge in nets[net]]
    layers = sorted({nets[net][0]["layer"] for path in sample.path_nets.values() for net in path})
    print(f"{NAME}: path nets on {', '.join(layers)}, edges from {min(lengths):.1f} to {max(lengths):.1f} um")
    sinks = sample.sinks[sample.fanout_net]
    print(f"{NAME}: {sample.fanout_net} has {count(len(sinks), 'sink')}: {', '.join(sinks)}")
    print(f"{NAME}: {count(sum(attempts.values()), 'net')} drawn again in all "
          f"({count(len(attempts), 'different net')}) in {count(rounds, 'round')}")


def build(arguments, folder):
    sample = Sample()
    print(f"{NAME}: {DESIGN}, seed {SEED}: {count(len(sample.paths), 'path')}, "
          f"{count(len(sample.instances), 'instance')}, {count(len(sample.inputs), 'input')} "
          f"({len(sample.constants)} held), {count(len(sample.outputs), 'output')}, {count(len(sample.nets), 'net')}")
    for path in (arguments.kept, arguments.liberty, arguments.drive):
        if not path.is_file():
            raise Refused(f"no file {path}")
    sample.check_states(read_groups(arguments.liberty))
    print(f"{NAME}: every side state is a timing group of {arguments.liberty.name}")

    # Redraw the nets that break a design rule until every rule holds
    documents = {}

    def draw(attempts):
        documents["design"] = sample.design(attempts)
        return render(documents["design"])

    text, attempts, rounds = redraw(NAME, arguments, folder / f"{DESIGN}.json", draw, sample.nets)
    summary(sample, documents["design"], attempts, rounds)
    return {arguments.design: text, arguments.paths: render(sample.path_list())}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--design", type=Path, default=ROOT / f"tests/cases/designs/{DESIGN}.json",
                        help="the design file")
    parser.add_argument("--paths", type=Path, default=ROOT / f"tests/cases/paths/{DESIGN}.json",
                        help="the path list")
    tool_arguments(parser, "either file differs")
    finish(NAME, parser.parse_args(), build)


if __name__ == "__main__":
    main()
