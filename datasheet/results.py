"""Readers for the signoff run and the datasheet sweeps, shared by table.py and plots.py."""

import csv
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

# outputs of make datasheet, left out of the list of changed files
OUTPUTS = ("doc/datasheet.md", "doc/plots/", "README.md")

PRINTED = re.compile(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$")


class Missing(Exception):
    """A run, a file or a figure that the datasheet needs is not there."""


def add_run_arguments(parser):
    """The signoff run and the datasheet sweeps that both scripts read."""
    parser.add_argument("--run", type=Path, default=Path("build/signoff/lofem"), help="folder of the signoff run")
    parser.add_argument("--config", type=Path, default=Path("signoff/lofem.toml"))
    parser.add_argument("--sweeps", type=Path, default=Path("build/datasheet/sweeps"), help="--out of the datasheet sims")
    parser.add_argument("--sweep-config", type=Path, default=Path("datasheet/lofem_datasheet.toml"))


def fail(error):
    print(f"{Path(sys.argv[0]).name}: {error}", file=sys.stderr)
    sys.exit(1)


# configuration

def load_config(path):
    """The configuration with its includes, as one dict of lists, included files first."""
    path = Path(path)
    if not path.is_file():
        raise Missing(f"{path}: no such configuration")
    data = tomllib.loads(path.read_text())
    merged = {"spec": [], "bench": [], "corner": []}
    if "include" in data:
        for key, items in load_config(data["include"]).items():
            merged[key] += items
    for key in merged:
        merged[key] += data.get(key, [])
    return merged


def corner_names(config):
    return [corner["name"] for corner in config["corner"]]


def command_benches(config):
    return {bench["name"] for bench in config["bench"] if "command" in bench}


# values.csv and report.json

def read_values(run):
    """Every value of a run's spec/values.csv, as {row: [(where, value, unit)]}."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise Missing(f"{path}: no such file; run the configuration first")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise Missing(f"{path}: not a signoff values table")
        for line in reader:
            number = float(line["value"])
            if not math.isfinite(number):
                raise Missing(f"{path}: {line['row']} at {line['where']} is {line['value']}")
            values.setdefault(line["row"], []).append((line["where"], number, line["unit"]))
    if not values:
        raise Missing(f"{path}: holds no value")
    return values


def read_report(run):
    path = Path(run) / "report.json"
    if not path.is_file():
        raise Missing(f"{path}: no such file; the values are not from a whole signoff run")
    report = json.loads(path.read_text())
    for key in ("version", "name", "verdict", "checks", "inputs"):
        if key not in report:
            raise Missing(f"{path}: no '{key}'")
    return report


def stale_inputs(report):
    """Inputs of the run whose content has changed since, so that its figures no longer describe them."""
    changed = []
    for name, digest in report["inputs"].items():
        path = Path(name)
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    return changed


def newer_inputs(sweeps):
    """Files behind the datasheet sweeps that changed after they ran. signoff sim keeps no digests, so times must do."""
    values = Path(sweeps) / "spec" / "values.csv"
    if not values.is_file():
        raise Missing(f"{values}: no such file; run the datasheet configuration first")
    patterns = ("datasheet/lofem_datasheet.toml", "datasheet/*.sp", "benches/sources.spice", "spice/*.spice",
                "lofem/spectrum.py", "build/xschem/*.spice", "build/lvs/*.spice", "build/layout/*.gds")
    ran = values.stat().st_mtime
    return sorted(str(path) for pattern in patterns for path in Path().glob(pattern) if path.stat().st_mtime > ran)


def corner_of(where):
    """'ss_hot sample 3' or 'tt rf_dbm=-20.0' to its corner."""
    return where.split()[0]


def parameter_of(where, name):
    found = re.search(rf"\b{re.escape(name)}=(\S+)", where)
    if not found:
        raise Missing(f"'{where}' sets no {name}")
    return float(found[1])


# run folders

def run_folders(run, bench):
    """{folder name: path} of one bench's runs, for example tt, tt_sample_4, tt_rf_dbm_-20.0."""
    base = Path(run) / "spec" / bench
    if not base.is_dir():
        raise Missing(f"{base}: no such folder; the run did not simulate {bench}")
    folders = {path.name: path for path in sorted(base.iterdir()) if path.is_dir()}
    if not folders:
        raise Missing(f"{base}: holds no run")
    return folders


def printed_figures(folder):
    """Every 'name = number' that a bench, its post or its command printed in one run folder."""
    figures = {}
    for log in ("run.log", "post.log", "command.log"):
        path = Path(folder) / log
        if path.is_file():
            for name, text in PRINTED.findall(path.read_text(errors="replace")):
                try:
                    figures[name] = float(text)
                except ValueError:
                    continue
    return figures


def extracted_cells(folder):
    """Cells of a run's cells.spice that are extracted layouts: numbered devices with junction areas, wire caps."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise Missing(f"{path}: no such file")
    cells = {}
    for name, body in re.findall(r"(?ms)^\.subckt (\S+)[^\n]*\n(.*?)^\.ends", path.read_text()):
        devices = re.search(r"(?m)^X\d+ .* ad=", body)
        wires = re.findall(r"(?m)^Cw\d+ \S+ \S+ (\S+)", body)
        if devices and wires:
            cells[name] = sum(float(value) for value in wires)
    return cells


def read_table(path):
    """Columns of a whitespace table that ngspice wrdata wrote with wr_vecnames, as {name: list}."""
    path = Path(path)
    if not path.is_file():
        raise Missing(f"{path}: no such file; the bench did not write its curve")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise Missing(f"{path}: fewer than two points")
    names, rows = lines[0], lines[1:]
    if any(len(row) != len(names) for row in rows):
        raise Missing(f"{path}: rows and header differ in length")
    try:
        columns = {name: [float(row[index]) for row in rows] for index, name in enumerate(names)}
    except ValueError as error:
        raise Missing(f"{path}: {error}") from None
    if not all(math.isfinite(value) for column in columns.values() for value in column):
        raise Missing(f"{path}: holds a value that is not finite")
    return columns


# curves joined from the run and the sweeps

def swept(config, row_name, parameter):
    """The corners and the values that a row of the datasheet configuration sweeps."""
    for row in config["spec"]:
        if row["name"] == row_name:
            corners = row.get("corners", corner_names(config))
            return corners, [float(value) for value in row["at"][parameter]]
    raise Missing(f"the datasheet configuration has no row {row_name}")


def complete(found, corners, settings, what):
    """Refuse a curve that lacks a point, because a simulation failed or was left out."""
    for corner in corners:
        have = {setting for setting, _ in found.get(corner, [])}
        missing = [setting for setting in settings if setting not in have]
        if missing:
            raise Missing(f"{what} at {corner} has no value at {', '.join(f'{value:g}' for value in missing)}")


def gain_over_band(run, sweeps, config):
    """{corner: [(rf_hz, gain_db, source)]} from the cg_NNNN rows of the run and cg_sweep of the sweeps."""
    corners, frequencies = swept(config, "cg_sweep", "rf_hz")
    rows, sweep = {}, {}
    for name, found in read_values(run).items():
        matched = re.fullmatch(r"cg_(\d{4})", name)
        if matched:
            for where, value, _ in found:
                rows.setdefault(corner_of(where), []).append((float(matched[1]) * 1e6, value))
    for where, value, _ in read_values(sweeps).get("cg_sweep", []):
        sweep.setdefault(corner_of(where), []).append((parameter_of(where, "rf_hz"), value))
    complete(rows, corners, [3432e6, 5544e6, 7128e6, 7920e6], f"{run}: cg_NNNN")
    complete(sweep, corners, frequencies, f"{sweeps}: cg_sweep")
    return {corner: sorted([(hz, gain, "run") for hz, gain in rows[corner]]
                           + [(hz, gain, "sweep") for hz, gain in sweep[corner]]) for corner in corners}


def gain_over_level(sweeps, config):
    """{corner: [(dbm, gain_db)]} from cg_level of the sweeps."""
    corners, levels = swept(config, "cg_level", "rf_dbm")
    curves = {}
    for where, value, _ in read_values(sweeps).get("cg_level", []):
        curves.setdefault(corner_of(where), []).append((parameter_of(where, "rf_dbm"), value))
    complete(curves, corners, levels, f"{sweeps}: cg_level")
    return {corner: sorted(curves[corner]) for corner in corners}


def input_p1db(points):
    """Available input power where the gain is 1 dB below its value at the lowest level, or None past the sweep."""
    reference = points[0][1] - 1
    for (low_dbm, low_gain), (high_dbm, high_gain) in zip(points, points[1:]):
        if high_gain <= reference < low_gain:
            return low_dbm + (high_dbm - low_dbm) * (low_gain - reference) / (low_gain - high_gain)
    return None


# the project's state

def git_state():
    """Short commit and the changed or new files of the work tree, outputs of the datasheet left out."""
    try:
        commit = subprocess.run(["git", "log", "-1", "--format=%h"], capture_output=True, text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=all"], capture_output=True, text=True,
                                check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise Missing(f"git can't name the commit: {error}") from None
    changed = sorted({line[3:].split(" -> ")[-1] for line in status.splitlines()
                      if not line[3:].split(" -> ")[-1].startswith(OUTPUTS)})
    return commit, changed


def describe_state(commit, changed):
    if not changed:
        return f"commit {commit}"
    return f"commit {commit} with these files changed or added in the work tree: " + ", ".join(f"`{name}`" for name in changed)


def number(value, digits=2):
    """A figure as text, with a true minus sign."""
    text = f"{value:.{digits}f}"
    if text.startswith("-") and float(text) != 0:
        text = "\u2212" + text[1:]
    return text.lstrip("-")
