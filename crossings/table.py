"""Write the crossing-corner results into doc/crossings.md, as signoff printed and judged them."""

import argparse
import csv
import json
import re
import sys
from pathlib import Path

BEGIN = "<!-- begin results: make crossings -->"
END = "<!-- end results -->"


def corner_rows(folder):
    """(name, limit, figure, unit, status) for each row of one corner's signoff sim."""
    lines = (folder / "spec" / "table.md").read_text().splitlines()[2:]
    table = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines if line.startswith("|")]
    with open(folder / "spec" / "values.csv", newline="") as handle:
        values = list(csv.DictReader(handle))

    # both files list the rows in the configuration's order, one line each at a single corner
    if len(table) != len(values) or any(value["where"] != folder.name for value in values):
        sys.exit(f"{folder}: table.md and values.csv do not describe the same rows at {folder.name}")
    return [(value["row"], cells[1], cells[2], cells[3], cells[7]) for value, cells in zip(values, table)]


def results(report, corners, benches):
    verdict = json.loads(report.read_text())
    spec = verdict["checks"]["spec"]
    failed = [item["name"] for item in spec["items"] if item["status"] != "pass"]
    by_corner = {folder.name: corner_rows(folder) for folder in corners}
    names = [row[0] for row in by_corner[corners[0].name]]

    lines = ["| Row | Limit | Unit | " + " | ".join(by_corner) + " |",
             "|---|---|---|" + "---|" * len(by_corner)]
    for index, name in enumerate(names):
        _, limit, _, unit, status = by_corner[corners[0].name][index]
        label = f"{name} (stretch)" if status.endswith("(stretch)") else name
        cells = []
        for rows in by_corner.values():
            figure, status = rows[index][2], rows[index][4]
            word = status.split()[0]
            cells.append(f"{figure} {word}" if word == "met" else f"**{figure} {word}**")
        lines.append(f"| {label} | {limit} | {unit} | " + " | ".join(cells) + " |")

    config = verdict["name"]
    bench_list = " ".join(benches)
    return "\n".join([
        "\n".join(lines),
        "",
        f"Each figure and verdict comes from `signoff sim -j 4 crossings/{config}.toml {bench_list} "
        f"--corner CORNER --out build/crossings/CORNER`, one run a corner, with signoff {verdict['version']}. "
        f"The whole configuration, run as `signoff run -j 4 crossings/{config}.toml`, ends in "
        f"SIGNOFF {verdict['verdict']}" + (f" on {', '.join(failed)}." if failed else ".")
        + " Rows marked stretch gate nothing. The balun and the mixer are extracted, the other blocks are schematics.",
    ])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("document", type=Path)
    parser.add_argument("report", type=Path, help="report.json of signoff run")
    parser.add_argument("corners", type=Path, nargs="+", help="--out folder of each corner's signoff sim")
    arguments = parser.parse_args()

    benches = sorted(path.name for path in (arguments.corners[0] / "spec").iterdir() if path.is_dir())
    text = arguments.document.read_text()
    pattern = re.compile(re.escape(BEGIN) + ".*?" + re.escape(END), re.S)
    if not pattern.search(text):
        sys.exit(f"{arguments.document}: no {BEGIN} ... {END} section")
    section = f"{BEGIN}\n{results(arguments.report, arguments.corners, benches)}\n{END}"
    arguments.document.write_text(pattern.sub(lambda _: section, text))


if __name__ == "__main__":
    main()
