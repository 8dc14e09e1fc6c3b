# Draws doc/tuning_curve.png, doc/band_tuning.png and doc/phase_noise.png from the printed figures of a signoff run
import argparse
import math
import os
import re
import sys
import tomllib

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}

# The kit's varactor runs no transient above 52.47 C, so calibrate's fast points are at 50 C, in the
# signoff/vco_fast.toml run.
CALIBRATE_RUNS = {"tt": (False, "tt", None), "slow": (False, "slow", None), "fast": (True, "fast_temp_50", 50)}

POINT_FIGURES = ("vtune_v", "model_f_ghz", "loaded_q", "tank_power_mw", "noise_factor_db",
                 "flicker_corner_hz", "phase_noise_dbc", "phase_noise_open_dbc")
OFFSET_HZ = 6e6
MATCH_DB = 0.2
FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")

# about 800 x 500 px
SIZE = (8, 5)
DPI = 100


class PlotError(Exception):
    pass


def read_figures(path):
    """Every 'name = value' line of a log, as lists of floats by name in printed order."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}")
    figures = {}
    for line in lines:
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise PlotError(f"{path}: {name} = {text} is not a number")
        if not math.isfinite(value):
            raise PlotError(f"{path}: {name} = {text}")
        figures.setdefault(name, []).append(value)
    return figures


def need(figures, name, path, count=None):
    values = figures.get(name)
    if not values:
        raise PlotError(f"{path}: no {name} printed")
    if count is not None and len(values) != count:
        raise PlotError(f"{path}: {name} printed {len(values)} times, expected {count}")
    return values


def bench_log(spec_dir, bench, run):
    folder = os.path.join(spec_dir, bench, run)
    for name in ("command.log", "run.log"):
        path = os.path.join(folder, name)
        if os.path.exists(path):
            return path
    raise PlotError(f"{folder}: no command.log or run.log (has the {bench} bench run at {run}?)")


def read_corners(limits_path):
    try:
        with open(limits_path, "rb") as handle:
            limits = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"{limits_path}: {error}")
    corners = {corner["name"]: corner for corner in limits.get("corner", [])}
    for name in CORNERS:
        if name not in corners:
            raise PlotError(f"{limits_path}: no corner {name}")
    rows = [row for row in limits.get("spec", []) if row.get("name") == "phase_noise"]
    if len(rows) != 1 or "max" not in rows[0]:
        raise PlotError(f"{limits_path}: no phase_noise row with a max")
    return corners, rows[0]["max"]


def model_sweep(spec_dir, corner):
    path = bench_log(spec_dir, "model", corner)
    figures = read_figures(path)
    vtune = need(figures, "tuning_vtune_v", path)
    frequency = need(figures, "tuning_f_ghz", path, len(vtune))
    if len(vtune) < 2:
        raise PlotError(f"{path}: the tuning sweep has fewer than two points")
    order = numpy.argsort(vtune)
    return numpy.array(vtune)[order], numpy.array(frequency)[order]


def model_points(spec_dir, corner):
    path = bench_log(spec_dir, "model", corner)
    figures = read_figures(path)
    count = len(need(figures, "vtune_v", path))
    columns = {name: need(figures, name, path, count) for name in POINT_FIGURES}
    return path, [{name: columns[name][index] for name in POINT_FIGURES} for index in range(count)]


def transistor_points(spec_dir, fast_spec_dir, corner, vdd):
    in_fast, run, _ = CALIBRATE_RUNS[corner]
    path = bench_log(fast_spec_dir if in_fast else spec_dir, "calibrate", run)
    figures = read_figures(path)
    low = need(figures, "f_low_ghz", path, 1)[0]
    high = need(figures, "f_high_ghz", path, 1)[0]
    return [0.15, vdd - 0.15], [low, high]


def leeson_arguments(point, temp_c):
    return dict(f0_hz=point["model_f_ghz"] * 1e9, loaded_q=point["loaded_q"],
                power_w=point["tank_power_mw"] * 1e-3,
                noise_factor=10 ** (point["noise_factor_db"] / 10),
                temp_k=temp_c + 273.15)


def open_loop_corner(phase_noise_dbc, arguments, target_dbc, path):
    """Flicker corner that gives the model's open-loop figure at 6 MHz, by bisection in log f."""
    def at_offset(corner_hz):
        return float(phase_noise_dbc(OFFSET_HZ, flicker_corner_hz=corner_hz, **arguments))

    low, high = 1.0, 1e12
    if not at_offset(low) <= target_dbc <= at_offset(high):
        raise PlotError(f"{path}: no flicker corner gives phase_noise_open_dbc = {target_dbc}")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if at_offset(middle) < target_dbc:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def hertz(value):
    if value >= 1e6:
        return f"{value / 1e6:.3g} MHz"
    return f"{value / 1e3:.3g} kHz"


def import_pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is not installed (pip install matplotlib)")
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot


def import_leeson():
    try:
        from model.leeson import phase_noise_dbc
    except ImportError as error:
        raise PlotError(f"cannot import phase_noise_dbc from model.leeson: {error}")
    return phase_noise_dbc


def tuning_curve(spec_dir, fast_spec_dir, corners, output):
    sweeps = {corner: model_sweep(spec_dir, corner) for corner in CORNERS}
    points = {corner: transistor_points(spec_dir, fast_spec_dir, corner, corners[corner]["vdd"])
              for corner in CORNERS}

    pyplot = import_pyplot()
    figure, axes = pyplot.subplots(figsize=SIZE, dpi=DPI)
    axes.axhspan(5.41, 5.54, color="0.9", label="5.41 to 5.54 GHz")
    for corner in CORNERS:
        vtune, frequency = sweeps[corner]
        temp = corners[corner]["temp"]
        axes.plot(vtune, frequency, color=COLOURS[corner], label=f"{corner}, model ({temp:g} C)")
        _, _, transistor_temp = CALIBRATE_RUNS[corner]
        temp = transistor_temp if transistor_temp is not None else temp
        axes.plot(*points[corner], "o", color=COLOURS[corner],
                  label=f"{corner}, transistors ({temp:g} C)")
    axes.set_xlabel("VTUNE (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Tuning curve, model sweep and calibrated transistor runs")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize="small", ncol=2)
    figure.tight_layout()
    figure.savefig(output)
    pyplot.close(figure)


def band_sweeps(spec_dir, corner):
    """Every band's model tuning curve at CORNER, on the grid of the run band's tuning curve."""
    path = bench_log(spec_dir, "model", corner)
    figures = read_figures(path)
    vtune = need(figures, "tuning_vtune_v", path)
    bands = need(figures, "band_index", path)
    frequency = need(figures, "band_tuning_f_ghz", path, len(vtune) * len(bands))
    if bands != [float(band) for band in range(len(bands))]:
        raise PlotError(f"{path}: the bands are not printed in order")
    curves = numpy.array(frequency).reshape(len(bands), len(vtune))
    order = numpy.argsort(vtune)
    return numpy.array(vtune)[order], curves[:, order]


def band_tuning(spec_dir, corners, output):
    sweeps = {corner: band_sweeps(spec_dir, corner) for corner in CORNERS}
    pyplot = import_pyplot()
    figure, axes = pyplot.subplots(figsize=SIZE, dpi=DPI)
    axes.axhspan(5.15, 5.85, color="0.92", label="5.15 to 5.85 GHz")
    for corner in CORNERS:
        vtune, curves = sweeps[corner]
        temp = corners[corner]["temp"]
        for band, curve in enumerate(curves):
            axes.plot(vtune, curve, color=COLOURS[corner], linewidth=1,
                      label=f"{corner} ({temp:g} C), bands 0 to 7" if band == 0 else None)
            axes.annotate(str(band), (vtune[-1], curve[-1]), fontsize="x-small", color=COLOURS[corner],
                          xytext=(2, 0), textcoords="offset points", va="center")
    axes.set_xlabel("VTUNE (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Coarse bands, model tuning curves at each band's calibrated code")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize="small")
    figure.tight_layout()
    figure.savefig(output)
    pyplot.close(figure)


def phase_noise(spec_dir, corners, limit_dbc, output):
    candidates = []
    for corner in CORNERS:
        path, points = model_points(spec_dir, corner)
        candidates.extend((point["phase_noise_dbc"], corner, path, point) for point in points)
    worst, corner, path, point = max(candidates, key=lambda candidate: candidate[0])

    phase_noise_dbc = import_leeson()
    arguments = leeson_arguments(point, corners[corner]["temp"])
    closed_at_offset = float(phase_noise_dbc(OFFSET_HZ, flicker_corner_hz=point["flicker_corner_hz"],
                                             **arguments))
    if abs(closed_at_offset - worst) > MATCH_DB:
        raise PlotError(f"{path}: the printed parameters give {closed_at_offset:.2f} dBc/Hz at 6 MHz, "
                        f"the model printed phase_noise_dbc = {worst:.2f}")
    open_corner = open_loop_corner(phase_noise_dbc, arguments, point["phase_noise_open_dbc"], path)

    offsets = numpy.logspace(5, 8, 301)
    closed = phase_noise_dbc(offsets, flicker_corner_hz=point["flicker_corner_hz"], **arguments)
    opened = phase_noise_dbc(offsets, flicker_corner_hz=open_corner, **arguments)

    pyplot = import_pyplot()
    figure, axes = pyplot.subplots(figsize=SIZE, dpi=DPI)
    axes.semilogx(offsets, closed, color="tab:blue",
                  label=f"CCNF loop closed, flicker corner {hertz(point['flicker_corner_hz'])}")
    axes.semilogx(offsets, opened, color="tab:orange", linestyle="--",
                  label=f"loop opened, flicker corner {hertz(open_corner)} (fitted at 6 MHz)")
    axes.plot([OFFSET_HZ], [limit_dbc], "kv", markersize=9, label=f"limit {limit_dbc:g} dBc/Hz at 6 MHz")
    axes.plot([OFFSET_HZ, OFFSET_HZ], [point["phase_noise_open_dbc"], worst], "o", color="0.3",
              label="model's printed figures at 6 MHz")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(f"Leeson estimate (model): {corner}, VTUNE {point['vtune_v']:g} V, "
                   f"{point['model_f_ghz']:.3f} GHz")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize="small")
    figure.tight_layout()
    figure.savefig(output)
    pyplot.close(figure)
    return corner, point


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec_dir", nargs="?", default=os.path.join(ROOT, "build", "signoff", "vco", "spec"),
                        help="the spec folder of a signoff run of signoff/vco.toml")
    parser.add_argument("fast_spec_dir", nargs="?",
                        default=os.path.join(ROOT, "build", "signoff", "vco_fast", "spec"),
                        help="the spec folder of a signoff run of signoff/vco_fast.toml")
    parser.add_argument("--limits", default=os.path.join(ROOT, "signoff", "vco.limits.toml"))
    parser.add_argument("--out-dir", default=os.path.join(ROOT, "doc"))
    args = parser.parse_args()
    try:
        corners, limit_dbc = read_corners(args.limits)
        tuning_curve(args.spec_dir, args.fast_spec_dir, corners, os.path.join(args.out_dir, "tuning_curve.png"))
        band_tuning(args.spec_dir, corners, os.path.join(args.out_dir, "band_tuning.png"))
        corner, point = phase_noise(args.spec_dir, corners, limit_dbc,
                                    os.path.join(args.out_dir, "phase_noise.png"))
    except PlotError as error:
        sys.exit(f"datasheet_plots: {error}")
    print(f"phase noise drawn at {corner}, VTUNE {point['vtune_v']:g} V "
          f"({point['phase_noise_dbc']:.2f} dBc/Hz at 6 MHz)")


if __name__ == "__main__":
    main()
