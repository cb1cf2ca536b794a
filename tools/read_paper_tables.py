#!/usr/bin/env python3
"""Read the line cases of the reference document's scan into a CSV fixture."""
import argparse
import difflib
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCAN = ROOT / "tests/fixtures/kahng-muddu-analytical-delay-model-rlc-interconnects.txt"
OUTPUT = ROOT / "tests/fixtures/paper_tables.csv"
TREE_OUTPUT = ROOT / "tests/fixtures/paper_table4.csv"
COLUMNS = ["case", "length_um", "r_ohm_per_um", "l_ph_per_um", "c_ff_per_um", "rs_ohm", "ls_ph", "ct_pf",
           "spice_ps", "elmore_ps", "model_ps", "note"]


def plain_text(raw):
    # Drop the HTML tags of the web copy and keep the lines
    text = re.sub(r"</?strong>", "", raw)
    text = text.replace("<br />", "")
    return [line.strip() for line in text.splitlines()]


def scan_number(text):
    # The scan prints a decimal point as a colon
    return text.replace(":", ".")


def line_parameters(caption, where):
    found = re.search(r"R\s*=\s*([\d:.]+)\s*=m,\s*L\s*=\s*([\d:.]+)\s*pH=m,?\s*(?:and\s*)?C\s*=\s*([\d:.]+)\s*fF=m", caption)
    length = re.search(r"length of the (?:interconnect|line) is (\d+)\s*m", caption)
    if not found or not length:
        sys.exit(f"cannot read the line parameters of {where}")
    return {"length_um": length.group(1), "r_ohm_per_um": scan_number(found.group(1)),
            "l_ph_per_um": scan_number(found.group(2)), "c_ff_per_um": scan_number(found.group(3))}


def block(lines, header_index, caption):
    # Rows between a table's unit line and its caption
    end = next(i for i in range(header_index, len(lines)) if lines[i].startswith(caption))
    return [line for line in lines[header_index + 1:end] if line]


def caption_text(lines, caption):
    start = next(i for i, line in enumerate(lines) if line.startswith(caption))
    return re.sub(r"\s+", " ", " ".join(lines[start:start + 16]))


def read(raw):
    lines = plain_text(raw)
    text = re.sub(r"\s+", " ", " ".join(lines))
    rows = []

    # Figure 1, from its caption and the introduction
    figure = re.search(r"RLC model\s*is\s*(\d+)\s*ps, and for the RC model the delay is (\d+) ps\. "
                       r"The driver resistance is ([\d:]+) and the load capacitance at the end of the line is ([\d:]+) pF", text)
    elmore = re.search(r"same delay estimate of (\d+) ps for both the RC and the RLC cases", text)
    if not figure or not elmore:
        sys.exit("cannot read Figure 1")
    line = line_parameters(caption_text(lines, "Figure 1:"), "Figure 1")
    for case, inductance, spice in (("figure1-rlc", line["l_ph_per_um"], figure.group(1)),
                                    ("figure1-rc", "0", figure.group(2))):
        rows.append(dict(line, case=case, l_ph_per_um=inductance, rs_ohm=scan_number(figure.group(3)), ls_ph="0",
                         ct_pf=scan_number(figure.group(4)), spice_ps=spice, elmore_ps=elmore.group(1), model_ps="",
                         note="read from the caption and section 1" + ("; L = 0 for the RC model" if inductance == "0" else "")))

    # Tables 1 and 2 share the unit line of their headers
    headers = [i for i, line in enumerate(lines) if line == "pH pF ps ps ps"]
    if len(headers) < 2:
        sys.exit("cannot find the headers of Tables 1 and 2")

    table1 = line_parameters(caption_text(lines, "Table 1:"), "Table 1")
    number = r"(\d+(?:\.\d+)?)"
    for index, row in enumerate(block(lines, headers[0], "Table 1:"), start=1):
        cells = row.split()
        if len(cells) != 6 or not all(re.fullmatch(number, cell) for cell in cells):
            sys.exit(f"Table 1 row {index} is garbled: {row!r}")
        rows.append(dict(table1, case=f"table1-{index}", rs_ohm=cells[0], ls_ph=cells[1], ct_pf=cells[2],
                         spice_ps=cells[3], elmore_ps=cells[4], model_ps=cells[5], note=""))

    table2 = line_parameters(caption_text(lines, "Table 2:"), "Table 2")
    pattern = re.compile(rf"{number} {number} {number} {number} {number} \(\s*(\d*)\s*%\) {number} \(\s*(\d*)\s*%\)")
    for index, row in enumerate(block(lines, headers[1], "Table 2:"), start=1):
        match = pattern.fullmatch(row)
        if not match:
            sys.exit(f"Table 2 row {index} is garbled: {row!r}")
        rs, ls, ct, spice, elmore_value, elmore_pct, model, model_pct = match.groups()
        notes = []
        if elmore_pct == "":
            notes.append("the scan lost the Elmore error percentage")
        if model_pct == "":
            notes.append("the scan lost the model error percentage")
        rows.append(dict(table2, case=f"table2-{index}", rs_ohm=rs, ls_ph=ls, ct_pf=ct, spice_ps=spice,
                         elmore_ps=elmore_value, model_ps=model, note="; ".join(notes)))
    return rows


TREE_COLUMNS = ["case", "r_ohm_per_um", "l_ph_per_um", "c_ff_per_um", "rs_ohm", "ct_pf", "spice_ps", "elmore_ps",
                "model_ps", "note"]


def read_table4(raw):
    # Each row of Table 4 spans three lines: R, then C with the figures, then L
    lines = plain_text(raw)
    start = next(i for i, line in enumerate(lines) if line.startswith("/m pF ps ps ps"))
    end = next(i for i in range(start, len(lines)) if lines[i].startswith("Table 4:"))
    text = re.sub(r"\s+", " ", " ".join(lines[start + 1:end]))
    pattern = re.compile(r"R =([\d:]+) C =([\d:]+) fF (\d+) ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+) L =([\d:]+) pH")
    rows = []
    for index, match in enumerate(pattern.finditer(text), start=1):
        r, c, rs, ct, spice, elmore, model, l = match.groups()
        rows.append({"case": f"table4-{index}", "r_ohm_per_um": scan_number(r), "l_ph_per_um": scan_number(l),
                     "c_ff_per_um": scan_number(c), "rs_ohm": rs, "ct_pf": ct, "spice_ps": spice,
                     "elmore_ps": elmore, "model_ps": model, "note": ""})
    leftover = pattern.sub("", text).strip()
    if len(rows) != 7 or leftover:
        sys.exit(f"Table 4 gives {len(rows)} rows, and this text is left over: {leftover!r}")
    return rows


def render(rows, source_name, columns=None):
    columns = columns or COLUMNS
    out = [f"# Generated by tools/read_paper_tables.py from tests/fixtures/{source_name}; do not edit.",
           ",".join(columns)]
    for row in rows:
        out.append(",".join(row[column] for column in columns))
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    parser.add_argument("--check", action="store_true", help="fail if the committed fixture differs")
    arguments = parser.parse_args()

    print(f"reading {SCAN.relative_to(ROOT)}")
    rows = read(SCAN.read_text(encoding="utf-8"))
    text = render(rows, SCAN.name)
    counts = {}
    for row in rows:
        counts[row["case"].split("-")[0]] = counts.get(row["case"].split("-")[0], 0) + 1
    print("rows: " + ", ".join(f"{name} {count}" for name, count in counts.items()))
    for row in rows:
        if row["note"] and "lost" in row["note"]:
            print(f"garbled: {row['case']}: {row['note']}")

    tree_rows = read_table4(SCAN.read_text(encoding="utf-8"))
    print(f"rows: table4 {len(tree_rows)}")
    outputs = [(arguments.output, text), (TREE_OUTPUT, render(tree_rows, SCAN.name, TREE_COLUMNS))]

    if arguments.check:
        for path, expected in outputs:
            committed = path.read_text(encoding="utf-8") if path.exists() else ""
            if committed != expected:
                sys.stdout.writelines(difflib.unified_diff(committed.splitlines(True), expected.splitlines(True),
                                                           "committed", "regenerated"))
                sys.exit(f"{path} differs from what the script writes")
            print(f"{path.relative_to(ROOT)} is up to date")
        return
    for path, expected in outputs:
        path.write_text(expected, encoding="utf-8")
        print(f"wrote {path.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
