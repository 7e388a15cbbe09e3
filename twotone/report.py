"""Write doc/twotone.md from the outputs of the two signoff sims that make twotone runs."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

CHAIN_COMMAND = "signoff sim twotone/lofem_twotone.toml twotone --corner {corner} --out build/twotone/{corner}/chain"
MODEL_COMMAND = "signoff sim signoff/lofem.toml model --corner {corner} --out build/twotone/{corner}/model"


class RunFailed(Exception):
    """A sim failed or printed no figures that we can read."""


def figures(path, names):
    """The name = value lines that a bench printed into its run folder."""
    if not path.is_file():
        raise RunFailed(f"no output at {path}")
    values = {}
    for line in path.read_text().splitlines():
        name, separator, value = line.partition(" = ")
        if separator and not line.startswith("#"):
            try:
                values[name.strip()] = float(value)
            except ValueError:
                raise RunFailed(f"{path}: {line.strip()}")
    missing = [name for name in names if name not in values]
    if missing:
        raise RunFailed(f"{path} holds no {', '.join(missing)}")
    return values


def netlists(text):
    """The blocks that signoff simulated from their schematics."""
    found = re.search(r"(?m)^Not a sign-off\. Schematic of ([^;]+);", text)
    return [name.strip() for name in found[1].split(",")] if found else []


def netlist_words(text):
    """How signoff netlisted the chain's blocks in one run."""
    plain = netlists(text)
    drawn = [name for name in ("balun", "mixer") if name not in plain]
    if not plain:
        return "every block as configured"
    if not drawn:
        return "every block as a schematic"
    return f"the {' and '.join(drawn)} extracted and {', '.join(plain)} as schematics"


def netlist_label(log):
    """Extracted or schematic, for the table."""
    plain = netlists(log.read_text()) if log.is_file() else []
    if not plain:
        return "not known"
    drawn = [name for name in ("balun", "mixer") if name not in plain]
    return f"chain, {' and '.join(drawn)} extracted" if drawn else "chain, schematic"


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        changes = subprocess.run(["git", "status", "--porcelain"], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit (git could not be read)"
    name = f"commit {head.stdout.strip()}"
    return name + " with uncommitted changes in the checkout" if changes.stdout.strip() else name


def offset(difference):
    return f"{abs(difference):.2f} dB {'below' if difference < 0 else 'above'}"


def minutes(seconds):
    return f"{seconds / 60:.1f} min"


def chain_section(log, output, status, corner, seconds):
    text = log.read_text() if log.is_file() else ""
    try:
        if status:
            raise RunFailed(failure_line(log, "twotone", corner, status))
        values = figures(output, ["iip3_dbm", "iip3_lower_dbm", "iip3_upper_dbm",
                                                         "im3_lower_slope", "im3_upper_slope", "fundamental_slope"])
    except RunFailed as error:
        return None, [f"The two-tone run failed after {minutes(seconds)}, so it gives no figure: {error}"]

    # the post names each level's figures by the level, as m40 for -40 dBm
    tokens = re.findall(r"(?m)^fundamental_([mp][\dp]+)_dbv$", "\n".join(values))
    levels = sorted(tokens, key=lambda token: float(token[1:].replace("p", ".")) * (-1 if token[0] == "m" else 1))
    if not levels:
        return None, [f"The two-tone run printed no level figures: {failure_line(log, 'twotone', corner, status)}"]
    rows = ["| Level per tone (dBm) | Fundamental (dBV) | IM3 at 244 MHz (dBV) | IM3 at 274 MHz (dBV) | Floor (dBV) |",
            "|---|---|---|---|---|"]
    for name in levels:
        level = name[1:].replace("p", ".")
        rows.append(f"| {'-' if name[0] == 'm' else ''}{level} | {values[f'fundamental_{name}_dbv']:.2f} | {values[f'im3_lower_{name}_dbv']:.2f} "
                    f"| {values[f'im3_upper_{name}_dbv']:.2f} | {values[f'floor_{name}_dbv']:.2f} |")
    lines = [
        f"The chain ran with {netlist_words(text)}, and took {minutes(seconds)} for its {len(levels)} levels. The IM3 slopes are "
        f"{values['im3_lower_slope']:.2f} (244 MHz) and {values['im3_upper_slope']:.2f} (274 MHz) dB/dB, "
        f"and the fundamental's is {values['fundamental_slope']:.2f}. The fundamental is the geometric mean "
        f"of the 254 and 264 MHz lines, and the floor is the median of the bins near the IF that hold no product.",
        "",
        *rows,
    ]
    return values, lines


def failure_line(log, bench, corner, status):
    text = log.read_text() if log.is_file() else ""
    found = re.findall(rf"(?m)^{re.escape(bench)} {re.escape(corner)}: (.*)$", text)
    reason = found[-1].strip() if found else (text.strip().splitlines() or ["no output"])[-1]
    return f"signoff sim exited with {status}: {reason}"


def model_section(log, output, status, corner, seconds):
    text = log.read_text() if log.is_file() else ""
    try:
        # a missed row also exits 1, so the figures decide whether the run gave any
        if status not in (0, 1):
            raise RunFailed(failure_line(log, "model", corner, status))
        values = figures(output, ["iip3_dbm", "chain_iip3_dbm"])
    except RunFailed as error:
        reason = failure_line(log, "model", corner, status) if status else error
        return None, [f"The model run failed after {minutes(seconds)}, so it gives no figure: {reason}"]
    # signoff's row lines, as "row NAME, VERDICT ...: VALUE UNIT (LIMIT) at CORNER"
    rows = re.findall(r"(?m)^row (\w+), (\w+)[^:]*: (\S+) (\S+) \(([^)]*)\) at \S+$", text)
    lines = [f"The model run took {minutes(seconds)} with {netlist_words(text)}. signoff judged its rows at "
             f"{corner} as follows.", ""]
    if rows:
        lines += ["| Row | Figure | Unit | Limit | Verdict |", "|---|---|---|---|---|"]
        lines += [f"| {name} | {value} | {unit} | {limit} | {verdict} |" for name, verdict, value, unit, limit in rows]
    else:
        lines.append("signoff printed no row line for this run.")
    return values, lines


CSV_FIGURES = (
    ("twotone", "iip3_dbm", "two-tone IIP3 of the worse product"),
    ("model", "chain_iip3_dbm", "single-tone IIP3 from the two-level cubic fit"),
    ("model", "iip3_dbm", "cascaded IIP3 of the model"),
)


def read_number(path):
    try:
        return int(path.read_text().strip())
    except (OSError, ValueError):
        raise RunFailed(f"{path} holds no whole number")


def corner_runs(folder, corner):
    """Each run's log, figures, exit status and time at one corner, as twotone/run.sh leaves them."""
    try:
        chain_status, model_status = read_number(folder / "chain.status"), read_number(folder / "model.status")
        chain_seconds, model_seconds = read_number(folder / "chain.seconds"), read_number(folder / "model.seconds")
    except RunFailed as error:
        return None, None, [f"## Corner {corner}", "", f"The runs at {corner} left no record: {error}", ""], "no record"
    chain, chain_lines = chain_section(folder / "chain.log", folder / "chain" / "spec" / "twotone" / corner / "post.log",
                                       chain_status, corner, chain_seconds)
    model, model_lines = model_section(folder / "model.log", folder / "model" / "spec" / "model" / corner / "command.log",
                                       model_status, corner, model_seconds)

    chain_source, fit_source = netlist_label(folder / "chain.log"), netlist_label(folder / "model.log")
    model_source = fit_source.replace("chain, ", "model from the chain, ")

    def cell(values, name):
        return f"{values[name]:.2f}" if values else "failed"

    verdict = ("Both runs failed." if chain is None and model is None else
               "The two-tone run failed." if chain is None else
               "The model run failed." if model is None else
               f"The two-tone IIP3 is {offset(chain['iip3_dbm'] - model['iip3_dbm'])} the model's and "
               f"{offset(chain['iip3_dbm'] - model['chain_iip3_dbm'])} the single-tone fit.")
    lines = [
        f"## Corner {corner}",
        "",
        "| Figure | Source | Value (dBm) |",
        "|---|---|---|",
        f"| two-tone IIP3, worse product (`twotone.iip3_dbm`) | {chain_source} | {cell(chain, 'iip3_dbm')} |",
        f"| two-tone IIP3 from the 244 MHz product | {chain_source} | {cell(chain, 'iip3_lower_dbm')} |",
        f"| two-tone IIP3 from the 274 MHz product | {chain_source} | {cell(chain, 'iip3_upper_dbm')} |",
        f"| single-tone IIP3 from the two-level cubic fit (`model.chain_iip3_dbm`) | {fit_source} | {cell(model, 'chain_iip3_dbm')} |",
        f"| cascaded IIP3 (`model.iip3_dbm`) | {model_source} | {cell(model, 'iip3_dbm')} |",
        "",
        verdict,
        "",
        "### Two-tone levels",
        "",
        *chain_lines,
        "",
        "### Model",
        "",
        *model_lines,
        "",
    ]
    return chain, model, lines, chain_source


def document(folder, corners):
    state = commit()
    sections, rows, failed = [], [], False
    for corner in corners:
        chain, model, lines, source = corner_runs(folder / corner, corner)
        sections += lines
        failed = failed or chain is None or model is None
        for bench, name, about in CSV_FIGURES:
            values = chain if bench == "twotone" else model
            if values is not None:
                rows.append(f"{corner},{bench}.{name},{values[name]:.2f},{about}")
    text = "\n".join([
        "# Two-tone IIP3 of the chain",
        "",
        "This file is generated by `twotone/report.py` from `make twotone`, and every run rewrites it, "
        "together with `doc/twotone.csv`, which `datasheet/table.py` reads.",
        "",
        "The whole chain is driven by two RF tones of equal available power from one 50 Ω source, at 7128 and "
        "7138 MHz, with the LO at 7392 MHz as in `conv_7128`. The IF tones fall at 264 and 254 MHz and the IM3 "
        "products at 244 and 274 MHz. Each level is a 500 ns coherent window starting at 30 ns, with the step of "
        "the conversion benches (1280 points an IF period), so every tone and product lands exactly on a 2 MHz "
        "bin. The IIP3 is referred to the available power of one tone and comes from the 1:1 and 3:1 lines "
        "through the measured levels. `lofem/twotone.py` refuses a record whose IM3 slope is more than 0.3 "
        "from 3, or whose products stand less than 20 dB above the floor. We run it at tt and at ss_cold, "
        "where the model's IIP3 is lowest.",
        "",
        f"Every figure below comes from {state}.",
        "",
        *sections,
        "## Commands",
        "",
        "Each corner runs `twotone/run.sh CORNER`, and the corners run side by side:",
        "",
        "```",
        *[command.format(corner=corner) for corner in corners for command in (CHAIN_COMMAND, MODEL_COMMAND)],
        "```",
        "",
    ])
    table = "\n".join([f"# generated by twotone/report.py from make twotone at {state}",
                        "corner,figure,value_dbm,about", *rows]) + "\n"
    return text, table, failed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("document", type=Path, help="the Markdown report; the CSV summary goes beside it")
    parser.add_argument("folder", type=Path, help="build/twotone, with one folder a corner")
    parser.add_argument("corners", nargs="+")
    arguments = parser.parse_args()

    text, table, failed = document(arguments.folder, arguments.corners)
    arguments.document.write_text(text)
    arguments.document.with_suffix(".csv").write_text(table)
    if failed:
        print(f"twotone: a run failed, see {arguments.document}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
