"""The model bench: its decks for one corner and mismatch sample, and the figures."""
import math
import os
import sys

import numpy

from model import amplitude, bands, decks, flicker, tank
from model.leeson import phase_noise_dbc
from model.spice import ModelError, read_nodes, read_real, read_values, run_deck

TARGET = decks.VTGT - decks.VREF
OFFSET = 6e6
WINDOW_CODES = (52, 42, 34, 26)
VTUNE_MARGIN = 0.15
TUNING_STEP = 0.1

# Above this temperature the kit's varactor well diode (dsubw, vj 0.1 V) turns NaN in ngspice
# whenever it is reverse biased, which VTUNE always does.
WELL_DIODE_EDGE = 52.47

# Opening the loop at F must leave the operating point alone.
OPEN_LOOP_SHIFT = 1e-3

OP_VALUES = ("ep", "en", "icp", "icn", "vcm", "idd")

# the band that centres on 5.475 GHz at tt, as the benches' default
DEFAULT_BAND = 1
BANDS = range(8)

# bands of the kicked transients at tt, the top and the bottom one
TRANSIENT_BANDS = {"top": 7, "bottom": 0}


class Setup:
    def __init__(self, environment, root):
        def value(name):
            text = environment.get(name, "")
            if not text:
                raise ModelError(f"{name} is not set; the model runs as a signoff command bench")
            return text

        self.folder = value("SIGNOFF_DIR")
        self.header = value("SIGNOFF_HEADER")
        self.netlist = value("SIGNOFF_NETLIST")
        self.corner = value("SIGNOFF_CORNER")
        try:
            self.temp = float(value("SIGNOFF_TEMP"))
            self.vdd = float(value("SIGNOFF_VDD"))
            self.vddd = float(value("SIGNOFF_VDDD"))
        except ValueError as error:
            raise ModelError(f"corner values: {error}")
        band = environment.get("SIGNOFF_BAND", str(DEFAULT_BAND))
        try:
            self.band = int(float(band))
        except ValueError:
            raise ModelError(f"SIGNOFF_BAND '{band}' is not a band number")
        if self.band != float(band) or not 0 <= self.band <= 7:
            raise ModelError(f"SIGNOFF_BAND '{band}' is not a band from 0 to 7")
        seed = environment.get("SIGNOFF_SEED")
        if seed is None:
            raise ModelError("SIGNOFF_SEED is not set; the model runs as a signoff command bench")
        # signoff gives the nominal run an empty seed
        self.nominal = seed == ""
        for path in (self.folder, self.header, self.netlist):
            if not os.path.exists(path):
                raise ModelError(f"{path} does not exist")
        self.top = os.path.join(root, "circuit", "ccnf_vco.sp")
        # the same top level with the comparator held in reset as its gate load, for the transient,
        # which never strobes it (benches/held_top.py)
        self.held = os.path.join(root, "benches", "ccnf_vco_held.sp")
        with open(self.top) as handle:
            text = handle.read()
        # Small-signal runs close the loop through a 1 pH break as well. With the loop nets
        # joined, ngspice only finds the operating point by its transient fallback, five
        # seconds an analysis and a slightly different point.
        self.variants = {}
        for opened in (False, True):
            name, variant = decks.loop_break_top(text, opened)
            path = os.path.join(self.folder, name + ".sp")
            with open(path, "w") as handle:
                handle.write(f"* {name}, written by the model from circuit/ccnf_vco.sp\n" + variant)
            self.variants[opened] = (path, name)
        self.temp_k = tank.kelvin(self.temp)
        self.hot = self.temp > WELL_DIODE_EDGE


class Macro:
    """Small-signal runs of the whole macro, several points to one ngspice run. With PORTS its
    two-ports come from S-parameter runs."""

    def __init__(self, setup, name, top, subckt, ports=False):
        self.setup, self.name, self.top, self.subckt, self.ports = setup, name, top, subckt, ports
        self.runs = 0

    def run(self, points, nodesets=None):
        self.runs += 1
        prefix = f"{self.name}{self.runs}_"
        numbered = [dict(point, index=index) for index, point in enumerate(points)]
        # The hot corner holds the varactor well at VSS, see Varactor.
        for point in numbered:
            point["deck_vtune"] = 0.0 if self.setup.hot else point["vtune"]
        deck = decks.small_signal_deck(self.setup, self.top, self.subckt, prefix,
                                       [dict(point, vtune=point["deck_vtune"]) for point in numbered],
                                       nodesets, self.ports)
        name = prefix.rstrip("_")
        output = run_deck(self.setup.folder, name, deck)
        log = os.path.join(self.setup.folder, name + ".log")
        results = []
        for point in numbered:
            tag = f"{prefix}{point['index']}"
            path = lambda kind: os.path.join(self.setup.folder, f"{tag}_{kind}.txt")
            result = dict(point)
            two_port = point.get("ac", True) and not point.get("nodes")
            if two_port or not (point.get("rf_noise") or point.get("lf_noise")):
                result["op"] = read_values(output, tag, OP_VALUES, log)
            if point.get("nodes"):
                result["nodes"] = read_nodes(output, tag, "xvco.", log)
            elif two_port and self.ports:
                result["frequency"], result["admittance"] = tank.admittance(path("y"))
            elif two_port:
                result["frequency"], result["admittance"] = tank.two_port(path("c"), path("e"))
            if point.get("rf_noise"):
                result["rf_spectrum"] = read_real(path("rf"), 1)
                if two_port:
                    add_noise_current(result)
            if point.get("lf_noise"):
                result["emitter_noise"] = [read_real(path(side), 1) for side in ("lfp", "lfn")]
            results.append(result)
        return results


def add_noise_current(result):
    """Noise current into TP/TN from a point's RF noise and the two-port of its operating point."""
    noise_frequency, (density,) = result["rf_spectrum"]
    result["noise_current"] = tank.port_noise_current(result["frequency"], result["admittance"],
                                                      noise_frequency, density)


class Varactor:
    """At the hot corner the macro runs with its varactor well at VSS, where the kit's well
    diode has no bias and stays finite. The varactor block alone, its well at VSS and its gate
    bias pin at VCM - VTUNE, sees the gate-to-well voltage of each VTUNE point, and its
    admittance replaces the one that the macro's varactor has at VTUNE = 0. Its noise is the
    thermal noise of its real part, as it carries no DC current."""

    def __init__(self, setup, vcm, vtunes):
        self.setup, self.vcm = setup, vcm
        self.vtunes = [0.0] + list(vtunes)
        biases = [vcm - vtune for vtune in self.vtunes]
        run_deck(setup.folder, "varactor", decks.varactor_deck(setup, biases))
        self.admittance = {}
        for index, vtune in enumerate(self.vtunes):
            path = os.path.join(setup.folder, f"var{index}.txt")
            self.frequency, self.admittance[vtune] = tank.varactor_admittance(path)

    def lookup(self, vtune):
        for known in self.admittance:
            if abs(known - vtune) < 1e-9:
                return self.admittance[known]
        raise ModelError(f"no varactor run at VTUNE {vtune:.4f} V")

    def apply(self, result, vtune):
        if abs(result["op"]["vcm"] - self.vcm) > 1e-3:
            raise ModelError(f"VCM moved from {self.vcm:.4f} to {result['op']['vcm']:.4f} V between runs")
        if not numpy.array_equal(result["frequency"], self.frequency):
            raise ModelError("the varactor and macro AC runs have different frequencies")
        change = self.lookup(vtune) - self.lookup(0.0)
        admittance = result["admittance"].copy()
        admittance[:, 0, 0] += change
        noise = None
        if "noise_current" in result:
            power = result["noise_current"] ** 2 + 4 * tank.BOLTZMANN * self.setup.temp_k * change.real
            if numpy.any(power <= 0):
                raise ModelError("the varactor's noise correction leaves no noise current")
            noise = numpy.sqrt(power)
        return admittance, noise


def tuning_points(vdd):
    low, high = VTUNE_MARGIN, vdd - VTUNE_MARGIN
    count = int(round((high - low) / TUNING_STEP)) + 1
    return [float(value) for value in numpy.linspace(low, high, count)]


def nearest_window(codes, code):
    """The window code closest to CODE; of two equally close, the higher."""
    return min(codes, key=lambda window: (abs(window - code), -window))


class Model:
    def __init__(self, setup):
        self.setup = setup
        self.closed = Macro(setup, "closed", *setup.variants[False])
        self.open = Macro(setup, "open", *setup.variants[True])
        self.banded = Macro(setup, "bands", *setup.variants[False], ports=True)
        self.band_noise = Macro(setup, "bandnoise", *setup.variants[False])
        self.band_runs = {}
        self.nodesets = None
        self.varactor = None
        self.mid_runs = {}
        self.balance_points = {}
        self.figures = []
        self.mid = setup.vdd / 2
        self.vtunes = [VTUNE_MARGIN, self.mid, setup.vdd - VTUNE_MARGIN]

    def emit(self, name, value):
        if not math.isfinite(value):
            raise ModelError(f"{name} is not finite")
        self.figures.append((name, value))

    def effective(self, result, vtune):
        """Admittance and noise current of a point at VTUNE, after the hot corner's varactor swap."""
        if self.varactor is None:
            return result["admittance"], result.get("noise_current")
        return self.varactor.apply(result, vtune)

    def point(self, result, vtune, swing=True):
        admittance, noise = self.effective(result, vtune)
        oscillation = tank.oscillation(result["frequency"], admittance)
        if swing:
            current = (result["op"]["icp"] + result["op"]["icn"]) / 2
            oscillation["amplitude"] = tank.describing_amplitude(oscillation, current, self.setup.temp_k)
        if noise is not None:
            oscillation["noise_current"] = float(numpy.interp(oscillation["frequency"], result["frequency"], noise))
        return oscillation

    # the kicked transient of the macro
    def transient(self):
        time, tp, tn, ends = self.kicked("transient", WINDOW_CODES)
        windows = []
        for code, end in zip(WINDOW_CODES, ends):
            measured = amplitude.window(time, tp, tn, end - decks.READ, end)
            windows.append(dict(measured, code=code))
            self.emit("window_code", code)
            self.emit("window_crest_mv", 1e3 * measured["crest"])
            self.emit("window_swing_mv", 1e3 * measured["swing"])
            if measured["frequency"] is not None:
                self.emit("window_f_ghz", measured["frequency"] / 1e9)
        return windows

    def kicked(self, name, codes, band=None):
        output = "tran.txt" if band is None else f"{name}.txt"
        deck, ends = decks.transient_deck(self.setup, codes, band, output)
        run_deck(self.setup.folder, name, deck)
        time, (tp, tn) = read_real(os.path.join(self.setup.folder, output), 2)
        if numpy.any(numpy.diff(time) < 0):
            raise ModelError(f"{output}: time runs backwards")
        return time, tp, tn, ends

    # the macro at mid VTUNE, one run for the codes that the model asks about together
    def fetch(self, op_codes=(), ac_codes=()):
        """Runs the codes at mid VTUNE that are not known yet, OP_CODES for their DC currents
        alone and AC_CODES for their two-port as well."""
        wanted = {code: False for code in op_codes if code not in self.mid_runs}
        wanted.update((code, True) for code in ac_codes
                      if code not in self.mid_runs or "admittance" not in self.mid_runs[code])
        if not wanted:
            return
        results = self.closed.run([{"code": code, "vtune": self.mid, "ac": ac} for code, ac in wanted.items()])
        if self.setup.hot and self.varactor is None:
            self.varactor = Varactor(self.setup, results[0]["op"]["vcm"],
                                     self.vtunes + tuning_points(self.setup.vdd))
        self.mid_runs.update((result["code"], result) for result in results)

    def at_mid(self, code):
        self.fetch(ac_codes=[code])
        return self.mid_runs[code]

    def current(self, code):
        """DC collector current of Q1, the mean of the two sides."""
        self.fetch(op_codes=[code])
        values = self.mid_runs[code]["op"]
        return (values["icp"] + values["icn"]) / 2

    # swing of the describing-function model at mid VTUNE, for the search without a transient
    def balance_swing(self, code):
        if code not in self.balance_points:
            try:
                self.balance_points[code] = self.point(self.at_mid(code), self.mid)
            except tank.NoOscillation:
                self.balance_points[code] = {"amplitude": 0.0}
        return self.balance_points[code]["amplitude"]

    def trip(self, frequency):
        deck = decks.detector_deck(self.setup, TARGET, frequency)
        run_deck(self.setup.folder, "detector", deck)
        time, (tp, tn, detp, detm, cmp) = read_real(os.path.join(self.setup.folder, "detector.txt"), 5)
        first, top, second, end = decks.detector_times()
        trip, lag = amplitude.detector_trip(time, tp, tn, detp, detm, cmp, frequency,
                                            (decks.DETECTOR_SETTLE, top, end), (first, second), self.setup.vddd)
        self.emit("detector_lag_ns", 1e9 * lag)
        return trip

    def run(self):
        setup = self.setup
        self.emit("temp_k", setup.temp_k)
        self.emit("offset_hz", OFFSET)

        windows = None
        if not setup.hot:
            windows = self.transient()
            self.fetch(op_codes=WINDOW_CODES, ac_codes=[63])
            for window in windows:
                self.emit("window_current_ma", 1e3 * self.current(window["code"]))

        # trip level of the detector and comparator, driven at the model's frequency at full code
        if self.balance_swing(63) == 0:
            raise ModelError("the macro does not oscillate at code 63 and mid VTUNE")
        trip = self.trip(self.balance_points[63]["frequency"])
        self.emit("trip_mv", 1e3 * trip)
        self.emit("trip_error_pct", 100 * (trip - TARGET) / TARGET)

        if windows is None:
            balance_code = amplitude.search(self.balance_swing, trip)
            self.emit("balance_code", balance_code)

            # No transient: the search is taken to land on the trip level, or below it where
            # even code 63 falls short, and the crest stands in for the fundamental.
            code = balance_code
            swing_mid = min(trip, self.balance_swing(code))
            check_code = None
        else:
            # swing against the DC current of each window, searched through the current of
            # each trial code, so the search sees the DAC as it is
            oscillating = [window for window in windows if window["frequency"] is not None]
            currents = [self.current(window["code"]) for window in oscillating]
            crest_fit, crest_rms = amplitude.fit_square(currents, [window["crest"] for window in oscillating])
            swing_fit, swing_rms = amplitude.fit_square(currents, [window["swing"] for window in oscillating])

            # Both searches go bit by bit side by side, so each bit's two trials share one run.
            # The fitted curve needs only the trial's DC current.
            balance_code, code = amplitude.search_together(
                [self.balance_swing, lambda trial: amplitude.amplitude_at(crest_fit, self.current(trial))], trip,
                lambda trials: self.fetch(op_codes=trials[1:], ac_codes=trials[:1]))
            self.emit("balance_code", balance_code)
            for name, fit, rms in (("crest", crest_fit, crest_rms), ("swing", swing_fit, swing_rms)):
                c0, c1, c2 = fit["coefficients"]
                self.emit(f"{name}_fit_c0_mv2", 1e6 * c0)
                self.emit(f"{name}_fit_c1_mv2_per_ma", 1e3 * c1)
                self.emit(f"{name}_fit_c2_mv2_per_ma2", c2)
                self.emit(f"{name}_fit_rms_mv", 1e3 * rms)
            check_code = nearest_window([window["code"] for window in oscillating], code)
            self.fetch(op_codes=[code], ac_codes=[check_code])
            self.emit("code", code)
            self.emit("code_current_ma", 1e3 * self.current(code))
            self.emit("crest_mv", 1e3 * amplitude.amplitude_at(crest_fit, self.current(code)))
            swing_mid = amplitude.amplitude_at(swing_fit, self.current(code))
            self.emit("swing_error_pct", 100 * (swing_mid - TARGET) / TARGET)
        self.emit("noise_code", code)

        # the calibrated macro, loops closed and opened
        if setup.hot:
            closed_points = [{"code": code, "vtune": self.mid, "rf_noise": True, "lf_noise": True}]
        else:
            closed_points = [{"code": code, "vtune": vtune, "rf_noise": True, "lf_noise": True}
                             for vtune in self.vtunes]
            # the tuning curve reads the noise runs where its VTUNE is one of theirs
            closed_points += [{"code": code, "vtune": vtune} for vtune in tuning_points(setup.vdd)
                              if not any(abs(vtune - noise) < 1e-9 for noise in self.vtunes)]
        closed = self.closed.run(closed_points)
        opened = self.open.run([dict(point, rf_noise=True, lf_noise=True) for point in closed_points
                                if point.get("rf_noise")])

        for result in opened:
            partner = self.result_at(closed, result["code"], result["vtune"])
            for side in ("ep", "en"):
                shift = abs(result["op"][side] - partner["op"][side])
                if shift > OPEN_LOOP_SHIFT:
                    raise ModelError(f"opening the loop moved V({side.upper()}) by {shift * 1e3:.2f} mV")

        # frequency against the transient at the window code next to the calibrated one
        if check_code is not None:
            window = next(window for window in windows if window["code"] == check_code)
            modelled = self.point(self.at_mid(check_code), self.mid, swing=False)["frequency"]
            self.emit("frequency_check_code", check_code)
            self.emit("transient_f_ghz", window["frequency"] / 1e9)
            self.emit("frequency_error_pct", 100 * (modelled - window["frequency"]) / window["frequency"])

        # Leeson estimate at the three VTUNE points
        estimates = self.leeson([self.result_at(closed, code, vtune) for vtune in self.vtunes], swing_mid)
        open_points = [self.point(self.result_at(opened, code, vtune), vtune, swing=False) for vtune in self.vtunes]
        for vtune, estimate, open_point in zip(self.vtunes, estimates, open_points):
            point = estimate["point"]
            factor_open = tank.noise_factor(open_point["noise_current"], estimate["loss"], setup.temp_k)
            open_result = self.result_at(opened, code, vtune)
            corner_open = flicker.worst_corner([flicker.flicker_corner(frequency, density, OFFSET)
                                                for frequency, (density,) in open_result["emitter_noise"]])
            noise_open = phase_noise_dbc(OFFSET, point["frequency"], estimate["loaded_q"], estimate["power"],
                                         factor_open, corner_open, setup.temp_k)
            self.emit("vtune_v", vtune)
            self.emit("model_f_ghz", point["frequency"] / 1e9)
            self.emit("transconductance_ratio", point["gstar"] / point["g0"])
            self.emit("loaded_q", estimate["loaded_q"])
            self.emit("swing_mv", 1e3 * estimate["swing"])
            self.emit("tank_power_mw", 1e3 * estimate["power"])
            self.emit("noise_factor_db", 10 * math.log10(estimate["factor"]))
            self.emit("flicker_corner_hz", estimate["corner"])
            self.emit("phase_noise_dbc", estimate["noise"])
            self.emit("noise_factor_open_db", 10 * math.log10(factor_open))
            self.emit("flicker_corner_open_hz", corner_open)
            self.emit("phase_noise_open_dbc", float(noise_open))

        # tuning curve from .ac at the calibrated code
        for vtune, frequency in zip(tuning_points(setup.vdd), self.tuning_curve(closed, code)):
            self.emit("tuning_vtune_v", vtune)
            self.emit("tuning_f_ghz", frequency / 1e9)

        if setup.nominal:
            if windows is None:
                ratios = None
            else:
                # transient fit over describing function where the run's band calibrates
                reference = estimates[1]["point"]["amplitude"]
                ratios = {"crest": amplitude.amplitude_at(crest_fit, self.current(code)) / reference,
                          "swing": swing_mid / reference}
            self.bands(code, trip, ratios, closed)
        return self.figures

    def result_at(self, results, code, vtune, band=None):
        for result in results:
            if result["code"] == code and result.get("band") == band \
                    and (self.setup.hot or abs(result["vtune"] - vtune) < 1e-9):
                return result
        raise ModelError(f"no run at code {code}, VTUNE {vtune:.3f} V" + f", band {band}" * (band is not None))

    def tuning_curve(self, results, code, band=None):
        """Frequency at each tuning point. The hot corner swaps the varactor into one macro run."""
        return [self.point(self.result_at(results, code, vtune, band), vtune, swing=False)["frequency"]
                for vtune in tuning_points(self.setup.vdd)]

    def leeson(self, results, swing_mid):
        """Leeson's estimate at the three VTUNE points from their closed runs, with SWING_MID at
        mid VTUNE and the swing at the other points scaled by the describing function."""
        points = [self.point(result, vtune) for result, vtune in zip(results, self.vtunes)]
        reference = points[1]["amplitude"]
        estimates = []
        for result, point in zip(results, points):
            loss, loaded_q = tank.tank_loss(point)
            swing = swing_mid * point["amplitude"] / reference
            power = 0.5 * (2 * swing) ** 2 * loss
            factor = tank.noise_factor(point["noise_current"], loss, self.setup.temp_k)
            corner = flicker.worst_corner([flicker.flicker_corner(frequency, density, OFFSET)
                                           for frequency, (density,) in result["emitter_noise"]])
            noise = phase_noise_dbc(OFFSET, point["frequency"], loaded_q, power, factor, corner, self.setup.temp_k)
            estimates.append({"point": point, "loss": loss, "loaded_q": loaded_q, "swing": swing, "power": power,
                              "factor": factor, "corner": corner, "noise": float(noise)})
        return estimates

    # every coarse band at this corner, in the nominal run alone
    def fetch_bands(self, pairs):
        """Two-ports at mid VTUNE for the (band, code) PAIRS not known yet, in one run. The run's
        own band takes what the searches above already ran."""
        wanted = []
        for band, code in pairs:
            if (band, code) in self.band_runs or (band, code) in wanted:
                continue
            if band == self.setup.band and "admittance" in self.mid_runs.get(code, {}):
                self.band_runs[band, code] = self.mid_runs[code]
                continue
            wanted.append((band, code))
        if wanted:
            results = self.banded.run([{"band": band, "code": code, "vtune": self.mid} for band, code in wanted],
                                      self.nodesets)
            self.band_runs.update(((result["band"], result["code"]), result) for result in results)

    def band_swing(self, band, code):
        """Describing-function swing of BAND at CODE and mid VTUNE, 0 where it does not oscillate."""
        self.fetch_bands([(band, code)])
        try:
            return self.point(self.band_runs[band, code], self.mid)["amplitude"]
        except tank.NoOscillation:
            return 0.0

    def bands(self, code, trip, ratios, closed):
        """Tuning, code and phase noise of every band. Without a transient (RATIOS None) each band's
        crest is its describing-function swing, as in the run's band at the hot corner; otherwise
        that swing times the ratios of the transient fits to it at the run's calibrated code."""
        setup = self.setup
        (solved,) = self.closed.run([{"code": code, "vtune": self.mid, "nodes": True}])
        self.nodesets = solved["nodes"]

        scale = 1.0 if ratios is None else ratios["crest"]
        curves = [lambda trial, band=band: scale * self.band_swing(band, trial) for band in BANDS]
        codes = amplitude.search_together(curves, trip, lambda trials: self.fetch_bands(list(zip(BANDS, trials))))

        # each band at its code: the tuning curve, and the noise at the three VTUNE points in a
        # run of its own, as the ports of the two-port run would load it
        two_ports, noise_points, known = [], [], {}
        for band, band_code in zip(BANDS, codes):
            if band == setup.band and band_code == code:
                known[band] = closed
                continue
            noise_vtunes = [self.mid] if setup.hot else self.vtunes
            noise_points += [{"band": band, "code": band_code, "vtune": vtune, "ac": False,
                              "rf_noise": True, "lf_noise": True} for vtune in noise_vtunes]
            tuning = [] if setup.hot else tuning_points(setup.vdd)
            two_ports += [{"band": band, "code": band_code, "vtune": vtune} for vtune in noise_vtunes + [
                vtune for vtune in tuning if not any(abs(vtune - noise) < 1e-9 for noise in noise_vtunes)]]
        results = self.banded.run(two_ports, self.nodesets) if two_ports else []
        noise = self.band_noise.run(noise_points, self.nodesets) if noise_points else []
        for result in noise:
            partner = self.result_at(results, result["code"], result["vtune"], result["band"])
            result.update((key, partner[key]) for key in ("op", "frequency", "admittance"))
            add_noise_current(result)

        summaries, mid_points = [], {}
        for band, band_code in zip(BANDS, codes):
            runs, noise_runs, tag = (known[band], known[band], None) if band in known else (results, noise, band)
            noise_runs = [self.result_at(noise_runs, band_code, vtune, tag) for vtune in self.vtunes]
            curve = self.tuning_curve(runs, band_code, tag)
            summary = bands.band_figures(tuning_points(setup.vdd), curve)
            if ratios is None:
                swing_mid = min(trip, self.band_swing(band, band_code))
                crest = swing_mid
            else:
                reference = self.point(noise_runs[1], self.mid)["amplitude"]
                swing_mid, crest = ratios["swing"] * reference, ratios["crest"] * reference
            estimates = self.leeson(noise_runs, swing_mid)
            mid_points[band] = (band_code, estimates[1]["point"], crest)
            summaries.append(summary)
            self.emit("band_index", band)
            self.emit("band_f_low_ghz", summary["low"] / 1e9)
            self.emit("band_f_high_ghz", summary["high"] / 1e9)
            self.emit("band_span_mhz", summary["span"] / 1e6)
            self.emit("band_kvco_mhz_per_v", summary["kvco"] / 1e6)
            self.emit("band_kvco_peak_mhz_per_v", summary["kvco_peak"] / 1e6)
            self.emit("band_code", band_code)
            self.emit("band_crest_mv", 1e3 * crest)
            self.emit("band_swing_mv", 1e3 * swing_mid)
            self.emit("band_phase_noise_dbc", max(estimate["noise"] for estimate in estimates))
            # the band's tuning curve on the grid of tuning_vtune_v, for the datasheet's plot
            for frequency in curve:
                self.emit("band_tuning_f_ghz", frequency / 1e9)

        covered = bands.coverage([(summary["low"], summary["high"]) for summary in summaries])
        self.emit("coverage_low_ghz", covered["low"] / 1e9)
        self.emit("coverage_high_ghz", covered["high"] / 1e9)
        self.emit("overlap_min_pct", covered["overlap_min_pct"])
        self.emit("coverage_gap_mhz", covered["gap"] / 1e6)

        # kicked transients of the top and bottom band against the model, at typical alone
        if setup.corner != "tt" or setup.hot:
            return
        for end, band in TRANSIENT_BANDS.items():
            band_code, point, crest = mid_points[band]
            time, tp, tn, (stop,) = self.kicked(f"transient_band{band}", [band_code], band)
            measured = amplitude.window(time, tp, tn, stop - decks.READ, stop)
            if measured["frequency"] is None:
                raise ModelError(f"band {band} does not oscillate steadily in its transient at code {band_code}")
            self.emit(f"transient_f_{end}_ghz", measured["frequency"] / 1e9)
            self.emit(f"frequency_error_{end}_pct",
                      100 * (point["frequency"] - measured["frequency"]) / measured["frequency"])
            self.emit(f"transient_crest_{end}_mv", 1e3 * measured["crest"])
            self.emit(f"crest_error_{end}_pct", 100 * (crest - measured["crest"]) / measured["crest"])


def main():
    try:
        setup = Setup(os.environ, os.getcwd())
        figures = Model(setup).run()
    except (ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0
