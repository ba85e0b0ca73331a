#!/usr/bin/env bash
# Measured and fitted stage figures of every arc, two runs side by side
set -euo pipefail
here=$(cd "$(dirname "$0")/.." && pwd)
if [ $# != 4 ] && [ $# != 5 ]; then
  echo "usage: scripts/stage_table.sh BEFORE AFTER COMMIT_BEFORE COMMIT_AFTER [OUTPUT]" >&2
  echo "  BEFORE, AFTER  build folders of two make characterise runs" >&2
  echo "  OUTPUT         the page to write, doc/stage_figures.rst unless given" >&2
  exit 2
fi
output=${5:-$here/doc/stage_figures.rst}
for build in "$1" "$2"; do
  [ -d "$build" ] || { echo "stage_table: build folder $build is missing" >&2; exit 1; }
done
for commit in "$3" "$4"; do
  [[ $commit =~ ^[0-9a-f]{7,40}$ ]] || { echo "stage_table: '$commit' is not a commit hash" >&2; exit 1; }
done
scratch=$(mktemp)
trap 'rm -f "$scratch"' EXIT

echo "stage_table: reading $1 (commit $3) and $2 (commit $4)"
python3 - "$1" "$2" "$3" "$4" "$scratch" <<'EOF'
import math
import os
import re
import sys

before_build, after_build, before_commit, after_commit, output = sys.argv[1:]
corner = "tt_025C_1v80"
prefix = "sky130_fd_sc_hd__"
device_fields = ["gain", "threshold", "alpha", "vdsat_gain", "length_modulation", "smoothing", "dibl"]
laws = {"inverter": ["pull", "oppose"], "stack": ["single", "series"]}
capacitances = {
    "inverter": ["output_cap", "miller_cap"],
    "stack": ["output_cap", "miller_cap", "stack_cap", "stack_coupling", "channel_cap"],
}
numeric_keys = {"vdd", "input_threshold", "ramp_factor", "slew_lower", "slew_upper", "slew_derate", "fit_residual"}
word_keys = {"cell", "arc", "corner", "variant", "output_edge", "model", "stack_case", "stack_type"}


def fail(message):
    print("stage_table: " + message, file=sys.stderr)
    sys.exit(1)


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        fail(f"{where}: '{text}' is not a number")
    if not math.isfinite(value):
        fail(f"{where}: '{text}' is not a finite number")
    return value


# Read one model file, and fail on any line that is not known
def read_model(path, cell, arc):
    with open(path) as handle:
        text = handle.read()
    lines = text.split("\n")
    if lines and lines[-1] == "":
        lines.pop()
    if not lines or lines[-1] != "end":
        fail(f"{path}: no end line, the file is cut short")
    model = {"fields": {}, "measured": {}, "fitted": {}}
    for index, line in enumerate(lines[:-1], 1):
        where = f"{path}:{index}"
        if line.startswith("#"):
            continue
        words = line.split()
        if not words:
            fail(f"{where}: empty line")
        key = words[0]
        if key in word_keys or key in numeric_keys:
            if len(words) != 2:
                fail(f"{where}: unparsed line '{line}'")
            if key in model["fields"]:
                fail(f"{where}: {key} given twice")
            model["fields"][key] = number(words[1], where) if key in numeric_keys else words[1]
        elif key == "thresholds":
            if len(words) < 2:
                fail(f"{where}: unparsed line '{line}'")
            for word in words[1:]:
                number(word, where)
        elif key.endswith("_netlist") and len(key) > len("_netlist"):
            if len(words) != 2:
                fail(f"{where}: unparsed line '{line}'")
            name = key[: -len("_netlist")]
            if name in model["measured"]:
                fail(f"{where}: {key} given twice")
            model["measured"][name] = number(words[1], where)
        elif key == "coefficient":
            if len(words) != 3:
                fail(f"{where}: unparsed line '{line}'")
            if words[1] in model["fitted"]:
                fail(f"{where}: coefficient {words[1]} given twice")
            model["fitted"][words[1]] = number(words[2], where)
        else:
            fail(f"{where}: unparsed line '{line}'")

    # check the file's identity against its place
    expected = {"cell": prefix + cell, "arc": arc, "corner": corner}
    for key, value in expected.items():
        if model["fields"].get(key) != value:
            fail(f"{path}: {key} is {model['fields'].get(key, 'missing')}, its folder says {value}")
    if model["fields"].get("model") not in laws:
        fail(f"{path}: model kind {model['fields'].get('model', 'missing')} is neither inverter nor stack")
    return model


# Check that a model of the run after holds every figure of its kind
def require_figures(path, model):
    kind = model["fields"]["model"]
    names = capacitances[kind] + [law + "_" + field for law in laws[kind] for field in device_fields]
    measured = [name for name in names if name != "channel_cap"]
    if kind == "stack":
        measured += ["channel_cap", "channel_cap_mid"]
    for name in measured:
        if name not in model["measured"]:
            fail(f"{path}: no {name}_netlist, so the build was not made by the code that measures the stage")
    for name in names:
        if name not in model["fitted"]:
            fail(f"{path}: no coefficient {name}")


# Read each arc's coverage and held-out worst from a run's report
def read_report(path):
    if not os.path.isfile(path):
        fail(f"{path} is missing")
    rows = {}
    cell = None
    in_rows = False
    with open(path) as handle:
        lines = handle.read().split("\n")
    for index, line in enumerate(lines, 1):
        where = f"{path}:{index}"
        if line.startswith("cell "):
            name = line[len("cell "):].strip()
            if not name.startswith(prefix):
                fail(f"{where}: cell {name} is not of the library")
            cell = name[len(prefix):]
            if cell in rows:
                fail(f"{where}: cell {cell} reported twice")
            rows[cell] = {}
            if index >= len(lines) or not lines[index].startswith("  arc  "):
                fail(f"{where}: no arc header under the cell line")
            in_rows = False
            continue
        if cell is not None and line.startswith("  arc  "):
            in_rows = True
            continue
        if not in_rows:
            continue
        if not line.startswith("  ") or line.startswith("  stack ") or line.startswith("  ngspice runs:"):
            in_rows = False
            continue
        match = re.fullmatch(r"  (\S+) +(\S+) +(\S+) +(\S+)(.*)", line)
        if not match:
            fail(f"{where}: unparsed arc row '{line}'")
        arc, residual, coverage, worst, rest = match.groups()
        rest = rest.strip()
        left_out = rest.endswith("(left out)")
        if left_out:
            rest = rest[: -len("(left out)")].strip()
        if rest and not re.fullmatch(r"TR \S+ ps, Cl \S+ fF", rest):
            fail(f"{where}: unparsed arc row '{line}'")
        if residual != "-":
            number(residual, where)
        if arc in rows[cell]:
            fail(f"{where}: {cell} {arc} reported twice")
        # a worst without its place means that no held-out point was run
        rows[cell][arc] = {
            "coverage": number(coverage, where),
            "worst": number(worst, where) if rest else None,
            "left_out": left_out,
        }
    if not rows:
        fail(f"{path}: no cell reported")
    for cell, arcs in rows.items():
        if not arcs:
            fail(f"{path}: no arc row under cell {cell}")
    return rows


# Read one run: its report and every model file, each tied to a report row
def read_run(build, side):
    results = os.path.join(build, "work", "plain", corner)
    if not os.path.isdir(results):
        fail(f"{build} has no results folder work/plain/{corner}")
    report = read_report(os.path.join(results, "report.txt"))
    models = {}
    for cell in sorted(os.listdir(results)):
        folder = os.path.join(results, cell, "models")
        if not os.path.isdir(folder):
            continue
        for name in sorted(os.listdir(folder)):
            if not name.endswith(".model"):
                continue
            arc = name[: -len(".model")]
            path = os.path.join(folder, name)
            if arc not in report.get(cell, {}):
                fail(f"{path} has no row in the report of the same run")
            model = read_model(path, cell, arc)
            if side == "after":
                require_figures(path, model)
            models[(cell, arc)] = model
    print(f"stage_table: {side}: {sum(len(arcs) for arcs in report.values())} arcs reported, {len(models)} model files")
    return report, models


before_report, before_models = read_run(before_build, "before")
after_report, after_models = read_run(after_build, "after")

# Cells and arcs in the order of the run after, then any only in the run before
order = []
for report in (after_report, before_report):
    for cell, arcs in report.items():
        for arc in arcs:
            if (cell, arc) not in order:
                order.append((cell, arc))
cell_order = list(dict.fromkeys(cell for cell, _ in order))
order.sort(key=lambda key: cell_order.index(key[0]))


def significant(value):
    return format(value, ".3g")


def report_cells(report, cell, arc):
    row = report.get(cell, {}).get(arc)
    if row is None:
        return ["not in the run", "not in the run"]
    worst = "no held-out point" if row["worst"] is None else significant(row["worst"])
    if row["left_out"]:
        worst += ", left out"
    return [significant(row["coverage"]), worst]


def row_text(cells):
    return "   * - " + "\n     - ".join(cells).replace(" \n", "\n").rstrip() + "\n"


def table(headers, rows):
    return ".. list-table::\n   :header-rows: 1\n\n" + row_text(headers) + "".join(row_text(row) for row in rows)


# Capacitances in fF, Cch in fF per volt of overdrive
capacitance_rows = []
for cell, arc in order:
    model = after_models.get((cell, arc))
    cells = [cell, arc]
    if model is None:
        cells += ["no model file"] * 10
    else:
        measured, fitted = model["measured"], model["fitted"]
        for name in ["output_cap", "miller_cap", "stack_cap", "stack_coupling"]:
            if name in fitted:
                cells += [significant(measured[name] * 1e15), significant(fitted[name] * 1e15)]
            else:
                cells += ["", ""]
        if "channel_cap" in fitted:
            cells += [
                significant(measured["channel_cap"] * 1e15) + ".." + significant(measured["channel_cap_mid"] * 1e15),
                significant(fitted["channel_cap"] * 1e15),
            ]
        else:
            cells += ["", ""]
    cells += [report_cells(before_report, cell, arc)[0], report_cells(after_report, cell, arc)[0]]
    cells += [report_cells(before_report, cell, arc)[1], report_cells(after_report, cell, arc)[1]]
    capacitance_rows.append(cells)


# One row a device law of each arc
def device_rows(fields, scales):
    rows = []
    for cell, arc in order:
        model = after_models.get((cell, arc))
        if model is None:
            rows.append([cell, arc, ""] + ["no model file"] * (2 * len(fields)))
            continue
        for law in laws[model["fields"]["model"]]:
            cells = [cell, arc, law]
            for field, scale in zip(fields, scales):
                name = law + "_" + field
                cells += [significant(model["measured"][name] * scale), significant(model["fitted"][name] * scale)]
            rows.append(cells)
    return rows


capacitance_headers = ["Cell", "Arc", "CO measured", "CO fitted", "CM measured", "CM fitted", "CX measured",
                       "CX fitted", "CXg measured", "CXg fitted", "Cch measured (rail..mid)", "Cch fitted",
                       "Coverage before", "Coverage after", "Held-out worst before", "Held-out worst after"]
drive_headers = ["Cell", "Arc", "Law", "K measured (µA/V^α)", "K fitted (µA/V^α)", "VT measured (V)",
                 "VT fitted (V)", "α measured", "α fitted"]
shape_headers = ["Cell", "Arc", "Law", "Kv measured", "Kv fitted", "λ measured (1/V)", "λ fitted (1/V)",
                 "Softplus width measured (V)", "Softplus width fitted (V)", "DIBL measured", "DIBL fitted"]

page = f""".. Generated by scripts/stage_table.sh from the make characterise runs of commits {before_commit} (before) and {after_commit} (after).

Stage figures
=============

The tables give every arc that the ``make characterise`` runs of commit {before_commit} (before) and commit {after_commit} (after) reported, at {corner}. Each figure of the stage is given as ngspice measured it for the run of commit {after_commit} (the ``_netlist`` lines of the model file) beside the value that the fit of that run kept. Coverage and the held-out worst ratio come from the ``report.txt`` of each run. An arc that a run did not report, or for which it wrote no model file, is named so in its cells, and "left out" marks an arc that the run left out of the Liberty. An empty cell is a figure that the arc's stage does not have, because the inverter stage has no stack node and no lone device.

Capacitances
------------

CO is the output's own capacitance, CM the Miller coupling of the switching pin, CX the stack node's capacitance and CXg its coupling to the switching gate, all in fF. Cch is the lone device's drain share of its channel charge in fF per volt of overdrive. Its measured figure is given with Y at the start rail and with Y halfway.

{table(capacitance_headers, capacitance_rows)}
Device laws
-----------

Each arc has two device laws, ``pull`` and ``oppose`` in the inverter stage, ``single`` (the lone device) and ``series`` (each device of the pair) in the stack stage. K is the gain, VT the threshold and α the exponent of the alpha-power law.

{table(drive_headers, device_rows(["gain", "threshold", "alpha"], [1e6, 1, 1]))}
The shape figures of the same laws are Kv, the saturation voltage's gain in V^(1 − α/2), λ, the softplus width of the turn-on and the DIBL coefficient.

{table(shape_headers, device_rows(["vdsat_gain", "length_modulation", "smoothing", "dibl"], [1, 1, 1, 1]))}"""

with open(output, "w") as handle:
    handle.write(page)
EOF
mkdir -p "$(dirname "$output")"
chmod 644 "$scratch"
mv "$scratch" "$output"
trap - EXIT
echo "stage_table: wrote $output"
