# Generates doc/corner_crossings.md from a signoff run of crossings/crossings.toml.
import argparse
import csv
import datetime
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tomllib


BLOCKS = {
    "ccnf_noise": "vco_core with its CCNF loops",
    "ccnf_loop": "CCNF loops",
    "startup": "whole macro from power-up (core, loops, tail_dac, varactor, bias)",
    "swing_code": "tail_dac and varactor in the whole macro",
    "detector_trip": "peak_detector and strongarm",
    "out_buffer_check": "out_buffer",
    "bias_check": "bias",
}

FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


class ReportError(Exception):
    pass


def read_json(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except (OSError, ValueError) as error:
        raise ReportError(f"{path}: {error}")


def read_values(path):
    values = {}
    try:
        with open(path, newline="") as handle:
            for record in csv.DictReader(handle):
                key = (record["row"], record["where"])
                values.setdefault(key, []).append(float(record["value"]))
    except (OSError, KeyError, ValueError) as error:
        raise ReportError(f"{path}: {error}")
    return values


def split_where(where):
    """Crossing name and its temperature override, from 'fast_wcs' or 'fast_wcs temp=50'."""
    parts = where.split()
    temp = None
    for part in parts[1:]:
        if part.startswith("temp="):
            temp = float(part[len("temp="):])
    return parts[0], temp


def folder_where(folder, corners):
    """The same from a run folder name such as fast_wcs_temp_50."""
    for name in sorted(corners, key=len, reverse=True):
        if folder == name:
            return name, None
        if folder.startswith(name + "_temp_"):
            return name, float(folder[len(name) + len("_temp_"):])
    raise ReportError(f"run folder {folder} matches no crossing")


def printed_figures(log_path):
    figures = {}
    with open(log_path, errors="replace") as handle:
        for line in handle:
            match = FIGURE_LINE.match(line.strip())
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                continue
            figures.setdefault(match.group(1), []).append(value)
    return figures


def bench_runs(run_dir, benches, corners):
    """Printed figures and minutes of every bench run, keyed by bench and crossing."""
    runs = {}
    for bench in benches:
        bench_dir = os.path.join(run_dir, "spec", bench)
        if not os.path.isdir(bench_dir):
            continue
        for folder in sorted(os.listdir(bench_dir)):
            log_path = os.path.join(bench_dir, folder, "run.log")
            start_path = os.path.join(bench_dir, folder, "run.log.cmd")
            if not os.path.isfile(log_path):
                continue
            corner, temp = folder_where(folder, corners)

            # a post script prints its figures to post.log
            figures = printed_figures(log_path)
            end = os.path.getmtime(log_path)
            post_path = os.path.join(bench_dir, folder, "post.log")
            if os.path.isfile(post_path):
                for name, found in printed_figures(post_path).items():
                    figures.setdefault(name, []).extend(found)
                end = max(end, os.path.getmtime(post_path))

            minutes = None
            if os.path.isfile(start_path):
                minutes = (end - os.path.getmtime(start_path)) / 60
            runs[(bench, corner)] = {"temp": temp, "figures": figures, "minutes": minutes}
    return runs


def git(*args):
    try:
        return subprocess.run(["git", *args], capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return None


def changed_inputs(inputs):
    """Inputs of the run that differ from the commit, or are not in it."""
    changed = []
    for path, digest in sorted(inputs.items()):
        committed = None
        try:
            committed = subprocess.run(["git", "show", f"HEAD:{path}"], capture_output=True,
                                       check=True).stdout
        except (OSError, subprocess.CalledProcessError):
            pass
        if committed is None or hashlib.sha256(committed).hexdigest() != digest:
            changed.append(path)
    return changed


def number(value):
    if value is None or not math.isfinite(value):
        return str(value)
    if value == 0:
        return "0"
    digits = max(0, 3 - int(math.floor(math.log10(abs(value)))))
    return f"{value:.{min(digits, 4)}f}"


def span(values):
    low, high = number(min(values)), number(max(values))
    if low == high:
        return low
    return f"{low} to {high}"


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}"
    if low is not None:
        return f"≥ {number(low)}"
    return f"≤ {number(high)}"


def crossing_table(corners, transient_temp):
    lines = [
        "| crossing | MOS | HBT | resistors and capacitors | VDDA (V) | VDDD (V) | temperature (°C) |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        temp = f"{number(corner['temp'])}"
        if corner["name"] in transient_temp:
            temp += f" ({number(transient_temp[corner['name']])} for varactor transients)"
        passives = corner.get("res", "typical")
        if corner.get("cap", "typical") != passives:
            passives += f", {corner.get('cap', 'typical')}"
        lines.append(f"| {corner['name']} | {corner['process']} | {corner.get('hbt', 'typical')} | "
                     f"{passives} | {number(corner['vdd'])} | {number(corner['params']['vddd'])} | {temp} |")
    return lines


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default="crossings/crossings.toml")
    parser.add_argument("--run", default="build/signoff/crossings")
    parser.add_argument("--out", default="doc/corner_crossings.md")
    args = parser.parse_args(argv[1:])

    try:
        with open(args.config, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        print(f"error: {args.config}: {error}", file=sys.stderr)
        return 1

    try:
        report = read_json(os.path.join(args.run, "report.json"))
        spec_check = report.get("checks", {}).get("spec")
        if not spec_check:
            raise ReportError(f"{args.run}/report.json holds no spec check")
        values = read_values(os.path.join(args.run, "spec", "values.csv"))
        corners = config["corner"]
        corner_names = [corner["name"] for corner in corners]
        benches = [bench["name"] for bench in config["bench"]]
        runs = bench_runs(args.run, benches, corner_names)
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    items = {item["name"]: item for item in spec_check["items"]}
    specs = config["spec"]
    missing = [spec["name"] for spec in specs if spec["name"] not in items]
    if missing:
        print(f"error: the run has no item for {', '.join(missing)}", file=sys.stderr)
        return 1

    transient_temp = {}
    for spec in specs:
        if "temp" in spec.get("at", {}):
            for name in spec.get("corners", corner_names):
                transient_temp[name] = spec["at"]["temp"]

    # run identity
    head = (git("rev-parse", "--short", "HEAD") or "unknown").strip()
    stamp = datetime.datetime.fromtimestamp(os.path.getmtime(os.path.join(args.run, "report.json")),
                                            datetime.timezone.utc)
    changed = changed_inputs(report.get("inputs", {}))
    config_changed = changed_inputs({args.config: hashlib.sha256(open(args.config, "rb").read()).hexdigest()})
    changed = sorted(set(changed) | set(config_changed))
    if changed:
        source = f"commit {head} with local changes to {', '.join(changed)}"
    else:
        source = f"commit {head}"

    lines = [
        "# Corner crossings",
        "",
        "<!-- generated by crossings/report.py from the run of `make crossings`; rerun it, do not edit -->",
        "",
        "CI signs the macro off at three corners, and at each of them the devices, the passives, the "
        "supply and the temperature move the same way. The crossings below mix them as the "
        "specification's ranges allow (VDDA 1.3 to 1.5 V, VDDD 1.08 to 1.32 V, −20 to 85 °C). "
        "Each block's shortest bench runs once at each crossing, from `crossings/crossings.toml`, "
        "which lies outside `signoff/`, so CI never runs it. `make crossings` reruns it and rewrites this page.",
        "",
    ]
    lines += crossing_table(corners, transient_temp)
    lines += [
        "",
        "The HBT follows the MOS devices, because it is a transistor. The slow_cold crossing is the "
        "slow corner of CI itself, and it gives the reference for the others at the cold end. "
        "The kit's sg13_hv_svaricap cannot run a transient above 52.47 °C in ngspice, so at the hot "
        "crossings every transient that holds the varactor runs at 50 °C. The .op and .noise benches "
        "and the transients without a varactor (detector_trip, out_buffer_check) run at 85 °C.",
        "",
        "## Benches and rows",
        "",
        "The limits are the specification's where a row of the locked limits judges the figure, and "
        "the project's own otherwise (their rows in `crossings/crossings.toml` say which).",
        "",
        "| block | bench | rows |",
        "|---|---|---|",
    ]
    for bench in benches:
        names = [spec["name"] for spec in specs if spec["figure"].split(".")[0] == bench]
        lines.append(f"| {BLOCKS.get(bench, bench)} | {bench} | {', '.join(names)} |")

    # rows, one line per figure and limit
    groups = []
    for spec in specs:
        key = (spec["figure"], spec.get("min"), spec.get("max"))
        for group in groups:
            if group["key"] == key:
                group["specs"].append(spec)
                break
        else:
            groups.append({"key": key, "specs": [spec]})

    lines += [
        "",
        "## Results",
        "",
        f"Every figure comes from the transistor schematics, without mismatch, in run "
        f"`{args.run}` of {stamp:%Y-%m-%d %H:%M} UTC on {source}. The signoff verdict of "
        f"that run (spec rows alone) was {report.get('verdict', 'unknown')}. Each cell holds the "
        "range of values over the bench's codes and sides at that crossing, and signoff's verdict on "
        "each row is under Failures.",
        "",
        "| row | figure | limit | " + " | ".join(corner_names) + " |",
        "|---|---|---|" + "---|" * len(corner_names),
    ]
    failures = []
    for group in groups:
        first = group["specs"][0]
        cells = []
        for corner in corner_names:
            cell = ""
            for spec in group["specs"]:
                if corner not in spec.get("corners", corner_names):
                    continue
                where = corner
                if "temp" in spec.get("at", {}):
                    where = f"{corner} temp={spec['at']['temp']:g}"
                found = values.get((spec["name"], where))
                if not found:
                    cell = "no figure"
                    continue
                cell = span(found)
                if "temp" in spec.get("at", {}):
                    cell += f" ({spec['at']['temp']:g} °C)"
            cells.append(cell)
        names = ", ".join(spec["name"] for spec in group["specs"])
        unit = first.get("unit", "")
        lines.append(f"| {names} | {first['figure']} | {limit_text(first)} {unit} | " + " | ".join(cells) + " |")
        for spec in group["specs"]:
            item = items[spec["name"]]
            if item["status"] != "pass":
                failures.append((spec["name"], item["status"], item["text"]))

    lines += ["", "## Failures", ""]
    if failures:
        lines += ["| row | status | what signoff reported |", "|---|---|---|"]
        for name, status, text in failures:
            lines.append(f"| {name} | {status} | {text.replace('|', '/')} |")
    else:
        lines.append("Every row held at every crossing.")

    # everything each bench printed
    lines += [
        "",
        "## Printed figures",
        "",
        "These are all the figures that each bench printed, so the values that no row judges can be "
        "compared with the corners of CI too. A range covers the codes, sides or windows of one run.",
    ]
    for bench in benches:
        names = []
        for corner in corner_names:
            for name in runs.get((bench, corner), {}).get("figures", {}):
                if name not in names:
                    names.append(name)
        lines += ["", f"### {bench}", ""]
        if not names:
            lines.append("The bench printed no figure at any crossing.")
            continue
        lines += ["| figure | " + " | ".join(corner_names) + " |", "|---|" + "---|" * len(corner_names)]
        for name in names:
            cells = []
            for corner in corner_names:
                found = runs.get((bench, corner), {}).get("figures", {}).get(name)
                cells.append(span(found) if found else "")
            lines.append(f"| {name} | " + " | ".join(cells) + " |")

    # minutes per run
    lines += [
        "",
        "## Run time",
        "",
        "Minutes per run on one thread, from the start of the run to its last log line, with three runs "
        "sharing the machine at a time.",
        "",
        "| bench | " + " | ".join(corner_names) + " |",
        "|---|" + "---|" * len(corner_names),
    ]
    for bench in benches:
        cells = []
        for corner in corner_names:
            minutes = runs.get((bench, corner), {}).get("minutes")
            cells.append("" if minutes is None else f"{minutes:.1f}")
        lines.append(f"| {bench} | " + " | ".join(cells) + " |")

    with open(args.out, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"wrote {args.out} from {args.run} ({report.get('verdict', 'unknown')})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
