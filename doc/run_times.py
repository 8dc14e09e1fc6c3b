"""Minutes a run and core-minutes of each bench, from the run folders of a signoff run.

    python3 doc/run_times.py build/signoff/vco build/signoff/vco_fast

A run's minutes are the span between the oldest and the newest file in its folder, which
signoff writes at the run's start and ngspice at its end. Runs under faults/ are counted
apart. The README's run-time table is typed from what this prints.
"""
import os
import sys


def run_folders(top):
    """(group, bench, run, folder) for every spec/BENCH/RUN folder below TOP."""
    for root, folders, _ in os.walk(top):
        if os.path.basename(root) != "spec":
            continue
        group = "fault" if "faults" in os.path.relpath(root, top).split(os.sep) else "run"
        for bench in sorted(folders):
            bench_folder = os.path.join(root, bench)
            for run in sorted(os.listdir(bench_folder)):
                folder = os.path.join(bench_folder, run)
                if os.path.isdir(folder):
                    yield group, bench, run, folder


def span_minutes(folder):
    times = []
    for root, _, files in os.walk(folder):
        for name in files:
            path = os.path.join(root, name)
            if not os.path.islink(path):
                times.append(os.stat(path).st_mtime)
    if not times:
        raise SystemExit(f"run_times: {folder} holds no file")
    return (max(times) - min(times)) / 60


def main(tops):
    if not tops:
        raise SystemExit("usage: run_times.py SIGNOFF_FOLDER [SIGNOFF_FOLDER ...]")
    total = 0.0
    for top in tops:
        if not os.path.isdir(os.path.join(top, "spec")):
            raise SystemExit(f"run_times: {top} has no spec folder")
        benches = {}
        for group, bench, run, folder in run_folders(top):
            benches.setdefault((group, bench), []).append((run, span_minutes(folder)))
        print(f"\n{top}\n")
        print("| group | bench | runs | minutes a run | core-minutes |")
        print("|---|---|---|---|---|")
        for (group, bench), runs in sorted(benches.items()):
            minutes = [value for _, value in runs]
            summed = sum(minutes)
            total += summed
            print(f"| {group} | {bench} | {len(runs)} | {min(minutes):.1f} to {max(minutes):.1f} | {summed:.1f} |")
            for run, value in runs:
                print(f"|  |  | {run} | {value:.2f} |  |")
    print(f"\nsummed over every run: {total:.1f} core-minutes")


if __name__ == "__main__":
    main(sys.argv[1:])
