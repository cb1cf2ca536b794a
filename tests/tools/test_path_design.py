"""Tests of path_design.py"""
import json
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "tools/path_design.py"
DESIGN = ROOT / "tests/cases/designs/path_sample.json"
PATHS = ROOT / "tests/cases/paths/path_sample.json"
KIT = "sky130_fd_sc_hd__"
CELLS = {"inv_1", "nor2_2", "a22o_1", "mux2_4", "clkbuf_4", "buf_8"}
OUTPUT_PINS = {"X", "Y"}


def tree_nodes(net):
    # Walk the tree from its root and return every node it reaches
    edges = net["edges"]
    targets = {edge["to"] for edge in edges}
    roots = {edge["from"] for edge in edges} - targets
    reached = set(roots)
    frontier = list(roots)
    while frontier:
        node = frontier.pop()
        for edge in edges:
            if edge["from"] == node and edge["to"] not in reached:
                reached.add(edge["to"])
                frontier.append(edge["to"])
    return roots, reached


class PathDesign(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.design = json.loads(DESIGN.read_text(encoding="utf-8"))
        cls.paths = json.loads(PATHS.read_text(encoding="utf-8"))
        cls.instances = {instance["name"]: instance for instance in cls.design["instances"]}
        cls.nets = {net["net"]: net for net in cls.design["nets"]}
        cls.constants = {item["port"]: item["value"] for item in cls.design["constants"]}

    def cell(self, name):
        return self.instances[name]["cell"].removeprefix(KIT)

    def sinks(self, net):
        outputs = {item["port"] for item in self.design["outputs"]}
        roots, reached = tree_nodes(self.nets[net])
        return [node for node in reached - roots
                if node in outputs or ("/" in node and node.split("/")[1] not in OUTPUT_PINS)]

    def path_nets(self, path):
        through = path["through"]
        return [path["from"]] + [self.instances[node.split("/")[0]]["pins"][node.split("/")[1]]
                                 for node in through[1::2]]

    def test_notes_and_names(self):
        print("path_sample: notes, paths and names")
        for document in (self.design, self.paths):
            self.assertEqual(document["design"], "path_sample")
            self.assertIn("tools/path_design.py", document["note"])
            self.assertIn("20261222", document["note"])
            self.assertTrue(document["note"].endswith("do not edit"), document["note"])
        self.assertEqual([path["name"] for path in self.paths["paths"]], ["p1", "p2", "p3", "p4"])
        for number, path in enumerate(self.paths["paths"], start=1):
            self.assertEqual((path["from"], path["to"]), (f"p{number}_in", f"p{number}_out"))
            self.assertIn(path["from"], [item["port"] for item in self.design["inputs"]])
            self.assertIn(path["to"], [item["port"] for item in self.design["outputs"]])
            self.assertTrue(4 <= len(path["through"]) // 2 <= 6, path["name"])
        for name in list(self.instances) + list(self.nets):
            self.assertRegex(name, r"^[A-Za-z0-9_]+$")

    def test_cells_and_layers(self):
        print("path_sample: all six cells and three layers on the paths")
        cells = set()
        layers = set()
        for path in self.paths["paths"]:
            cells |= {self.cell(node.split("/")[0]) for node in path["through"]}
            for net in self.path_nets(path):
                edges = self.nets[net]["edges"]
                self.assertEqual(len({edge["layer"] for edge in edges}), 1, net)
                layers.add(edges[0]["layer"])
                for edge in edges:
                    self.assertTrue(50 <= edge["length_um"] <= 1000, f"{net}: {edge['length_um']} um")
        self.assertEqual(cells, CELLS)
        self.assertEqual(layers, {"met1", "met3", "met5"})

    def test_held_inputs_and_ports(self):
        print("path_sample: held inputs, transitions and loads")
        inputs = {item["port"]: item for item in self.design["inputs"]}
        for port, item in inputs.items():
            if port in self.constants:
                self.assertEqual((item["rise_ps"], item["fall_ps"]), (100, 100), port)
                for edge in self.nets[port]["edges"]:
                    self.assertEqual(edge["layer"], "met1", port)
                    self.assertTrue(50 <= edge["length_um"] <= 100, f"{port}: {edge['length_um']} um")
            else:
                self.assertTrue(30 <= item["rise_ps"] <= 300 and 30 <= item["fall_ps"] <= 300, port)
        for item in self.design["outputs"]:
            self.assertTrue(2 <= item["c_ff"] <= 10, item["port"])

        # Check that every pin is on its net's tree and every net has a sink
        for instance in self.design["instances"]:
            for pin, net in instance["pins"].items():
                self.assertIn(f"{instance['name']}/{pin}", tree_nodes(self.nets[net])[1])
        for name in self.nets:
            self.assertEqual(len(tree_nodes(self.nets[name])[0]), 1, name)
            self.assertTrue(self.sinks(name), f"net {name} has no sink")

    def test_net_of_three_sinks(self):
        print("path_sample: a path net with three or more sinks")
        on_paths = {node.split("/")[0] for path in self.paths["paths"] for node in path["through"]}
        wide = []
        for path in self.paths["paths"]:
            for net in self.path_nets(path):
                sinks = self.sinks(net)
                if len(sinks) >= 3:
                    wide.append(net)
                    off_path = [node for node in sinks if "/" in node and node.split("/")[0] not in on_paths]
                    self.assertGreaterEqual(len(off_path), 2, net)
        self.assertTrue(wide, "no path net has three or more sinks")

    def test_side_states(self):
        print("path_sample: two side states each of a22o_1 and mux2_4")
        states = {}
        for path in self.paths["paths"]:
            through = path["through"]
            for node in through[0::2]:
                name, pin = node.split("/")
                pins = self.instances[name]["pins"]
                side = {other: self.constants.get(net) for other, net in pins.items()
                        if other != pin and other not in OUTPUT_PINS}
                self.assertNotIn(None, side.values(), f"{node}: a side input is not held")
                states.setdefault(self.cell(name), set()).add((pin, tuple(sorted(side.items()))))
        for cell in ("a22o_1", "mux2_4"):
            self.assertGreaterEqual(len(states[cell]), 2, f"{cell}: {states[cell]}")

    def test_through_pins_connect(self):
        print("path_sample: every through pin exists and connects in order")
        for path in self.paths["paths"]:
            through = path["through"]
            self.assertEqual(len(through) % 2, 0, path["name"])
            previous = path["from"]
            for input_node, output_node in zip(through[0::2], through[1::2]):
                name, pin = input_node.split("/")
                self.assertEqual(output_node.split("/")[0], name, output_node)
                self.assertIn(pin, self.instances[name]["pins"], input_node)
                self.assertIn(output_node.split("/")[1], self.instances[name]["pins"], output_node)
                self.assertIn(output_node.split("/")[1], OUTPUT_PINS, output_node)
                self.assertNotIn(pin, OUTPUT_PINS, input_node)

                # Check that the net reaching this input is the one left by the last output
                net = self.instances[name]["pins"][pin]
                self.assertEqual(net, previous, input_node)
                roots, reached = tree_nodes(self.nets[net])
                self.assertIn(input_node, reached, f"{net} does not reach {input_node}")
                previous = self.instances[name]["pins"][output_node.split("/")[1]]
                self.assertEqual(tree_nodes(self.nets[previous])[0], {output_node}, previous)
            self.assertEqual(previous, path["to"], path["name"])
            self.assertIn(path["to"], tree_nodes(self.nets[previous])[1], path["name"])

    def test_check(self):
        print("path_sample: --check against the committed and an edited copy")
        command = [sys.executable, str(SCRIPT), "--check"]
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        self.assertEqual(result.returncode, 0, result.stdout)
        self.assertEqual(len(re.findall(r"is up to date", result.stdout)), 2, result.stdout)

        with tempfile.TemporaryDirectory() as folder:
            design = Path(folder) / DESIGN.name
            paths = Path(folder) / "paths.json"
            design.write_text(DESIGN.read_text().replace('"p2_u3"', '"p2_u9"'))
            shutil.copy(PATHS, paths)
            result = subprocess.run(command + ["--design", str(design), "--paths", str(paths)],
                                    stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertIn('-      "name": "p2_u9",', result.stdout)
        self.assertIn("paths.json is up to date", result.stdout)


if __name__ == "__main__":
    unittest.main()
