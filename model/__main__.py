"""python3 -m model fit | bands | margins | spread | check | settle | jitter"""

import argparse
import json
import sys
from pathlib import Path

from . import fit as fitting
from .fit import FitError

TABLE = str(Path(__file__).resolve().parent.parent / "rtl" / "pump_table.sv")


def parse_list(text, count, what):
    values = text.split(",")
    if len(values) != count:
        raise FitError(f"--{what} needs {count} comma-separated numbers, not '{text}'")
    return [fitting._float(value, what) for value in values]


def command_fit(args):
    from .loop import Filter, design_gain

    filter_values = {}
    for item in args.filter.split(","):
        key, _, value = item.partition("=")
        filter_values[key.strip()] = fitting._float(value, f"filter {key}")
    for key in ("r1", "c1", "c2", "r3", "c3"):
        if key not in filter_values:
            raise FitError(f"--filter lacks {key}")
    filter_values["c_load"] = args.c_load

    whole = args.scope == "whole"
    needed = ("preset", "prescaler_limit") if whole else ("prescaler_divides",)
    for name in needed:
        if getattr(args, name) is None:
            raise FitError(f"a {args.scope} fit needs --{name.replace('_', '-')}")
    vlo, vhi, vmid = parse_list(args.window, 3, "window")
    rows = fitting.read_csv(args.osc, OSC_COLUMNS)
    if whole:
        start, preset_vmid, time_c1, time_vctrl = parse_list(args.preset, 4, "preset")
        oscillator = fitting.oscillator_fit(args.vdd, args.temperature, rows)
    else:
        oscillator = fitting.band_oscillator_fit(args.vdd, args.temperature, rows)
    pump = fitting.pump_fit(args.vdd, fitting.read_csv(args.pump, ("code", "vfraction", "up", "down")), whole)

    # design gain from the nominal filter, with the ring's load
    nominal = Filter(filter_values["r1"] / args.rscale, filter_values["c1"] / args.cscale,
                     filter_values["c2"] / args.cscale, filter_values["r3"] / args.rscale,
                     filter_values["c3"] / args.cscale + args.c_load)
    filter_values["design_gain"] = design_gain(nominal)

    data = {
        "generated": f"by scripts/fitsims.tcl (python3 -m model fit) from the block runs in {args.run}; do not edit",
        "corner": args.corner, "process": args.process, "vdd": args.vdd, "temperature": args.temperature,
        "rscale": args.rscale, "cscale": args.cscale,
        "oscillator": oscillator,
        "pump": pump,
        # The PFD's reset delay outlasts the pump's switch turn-on, so no dead zone is modelled.
        "pfd": {"reset_s": args.pfd_reset, "dead_zone_s": 0.0},
        "filter": filter_values,
    }
    if whole:
        data["preset"] = fitting.preset_fit(filter_values, args.vdd, start, preset_vmid, time_c1, time_vctrl)
        data["divider"] = {"feedback_delay_s": args.feedback_delay, "prescaler_limit_hz": args.prescaler_limit}
    else:
        data = {"generated": data["generated"], "scope": "loop",
                **{key: value for key, value in data.items() if key != "generated"}}
        data["divider"] = {"feedback_delay_s": args.feedback_delay, "prescaler_divides_hz": args.prescaler_divides}
    data["window"] = {"vlo": vlo, "vhi": vhi, "vmid": vmid}
    fitting.Fit(data)
    fitting.write_fit(args.out, data)
    check = oscillator["check"]
    if whole:
        for temperature, entry in check.items():
            error = entry["check_error"]
            print(f"oscillator at {temperature} degC: fit error {100 * entry['fit_error']:.3f} %, "
                  f"worst on {entry['check_points']} points left out "
                  + ("none" if error is None else f"{100 * error:.3f} %"))
        print(f"pump: single bits' sum against code 63 {100 * pump['check']['bit_sum_error']:.2f} %, "
              f"worst up/down error {100 * pump['check']['up_down_error']:.2f} %")
    else:
        for band, entry in check.items():
            print(f"oscillator band {band} at {args.temperature:g} degC: fit error {100 * entry['fit_error']:.3f} % "
                  f"on {entry['points']} points")
        print(f"pump at code(s) {', '.join(str(code) for code in pump['codes'])}: "
              f"worst up/down error {100 * pump['check']['up_down_error']:.2f} %")
    return 0


def command_bands(args):
    """The laws of the measured bands as a loop fit holds them, printed as JSON"""
    rows = fitting.read_csv(args.osc, OSC_COLUMNS)
    oscillator = fitting.band_oscillator_fit(args.vdd, args.temperature, rows)
    print(json.dumps({"oscillator": {key: oscillator[key] for key in ("law", "bands", "check")}}))
    return 0


OSC_COLUMNS = ("temperature", "band", "vctrl", "hz", "use")


def command_margins(args):
    from .loop import MARGIN_POINTS, margin_table, gain_errors, read_pump_table, worst_margin

    fit = fitting.load_fit(args.fit)
    fit.whole("the margins")
    table = read_pump_table(args.table)
    rows = margin_table(fit, table)
    if not rows:
        raise FitError("no band holds any channel inside the window")
    worst = worst_margin(rows)
    if worst.crossover_hz is None:
        raise FitError(f"the loop of band {worst.band}, N = {worst.n}, code {worst.code} at {worst.vctrl:.4f} V "
                       "has no gain crossover below half the reference rate")
    error = max(gain_errors(fit, table), key=lambda row: abs(row[0]))
    show([("pm_min_deg", "%.2f", worst.margin_deg), ("pm_min_band", "%d", worst.band), ("pm_min_n", "%d", worst.n),
          ("pm_min_code", "%d", worst.code), ("pm_min_vctrl", "%.4f", worst.vctrl),
          ("pm_min_rscale", "%g", worst.rscale), ("pm_min_cscale", "%g", worst.cscale),
          ("pm_min_crossover_mhz", "%.3f", worst.crossover_hz / 1e6),
          ("gain_error_max_pct", "%.2f", error[0]), ("gain_error_band", "%d", error[1]),
          ("gain_error_n", "%d", error[2]), ("gain_error_code", "%d", error[3]),
          ("margin_vctrl_points", "%d", MARGIN_POINTS + 1), ("margin_cases", "%d", len(rows))])
    return 0


def command_spread(args):
    """Least margin with the pump current of the lowest and of the highest mismatch draw, whichever is less"""
    from .loop import current_ratios, extreme_ratios, mismatch_margin, read_pump_table

    fit = fitting.load_fit(args.fit)
    fit.whole("the mismatch margin")
    table = read_pump_table(args.table)
    ratios = current_ratios(fitting.read_csv(args.currents, ("seed", "code", "vfraction", "up", "down")),
                            args.draws)
    lowest, highest = extreme_ratios(ratios)
    worst, spread, sides = mismatch_margin(fit, table, lowest, highest)
    for side, row in sides.items():
        if row.crossover_hz is None:
            raise FitError(f"with the {side} draw's pump current the loop of band {row.band}, N = {row.n}, "
                           f"code {row.code} at {row.vctrl:.4f} V has no gain crossover below half the reference rate")
    show([("pm_mismatch_deg", "%.2f", worst.margin_deg), ("pm_mismatch_ratio", "%.4f", spread.ratio),
          ("pm_mismatch_seed", "%s", spread.seed), ("pm_mismatch_band", "%d", worst.band),
          ("pm_mismatch_n", "%d", worst.n), ("pm_mismatch_code", "%d", worst.code),
          ("pm_mismatch_vctrl", "%.4f", worst.vctrl), ("pm_mismatch_rscale", "%g", worst.rscale),
          ("pm_mismatch_cscale", "%g", worst.cscale),
          ("pm_mismatch_crossover_mhz", "%.3f", worst.crossover_hz / 1e6),
          ("pump_ratio_low", "%.4f", lowest.ratio), ("pump_ratio_low_seed", "%s", lowest.seed),
          ("pm_ratio_low_deg", "%.2f", sides["low"].margin_deg),
          ("pump_ratio_high", "%.4f", highest.ratio), ("pump_ratio_high_seed", "%s", highest.seed),
          ("pm_ratio_high_deg", "%.2f", sides["high"].margin_deg), ("pump_draws", "%d", len(ratios))])
    return 0


def show(figures):
    for name, form, value in figures:
        print(f"{name} = {form % value}")


def command_check(args):
    """Figures of the fit's own quality, for the bench log"""
    fit = fitting.load_fit(args.fit)
    fit.whole("the fit check")
    oscillator = fit.data["oscillator"]
    pump = fit.data["pump"]["check"]
    figures = [("osc_check_error_pct", "%.3f", 100 * oscillator["worst_check_error"])]
    for temperature, entry in sorted(oscillator["check"].items(), key=lambda item: float(item[0])):
        label = f"{float(temperature):g}".replace("-", "m")
        figures.append((f"osc_fit_error_{label}c_pct", "%.3f", 100 * entry["fit_error"]))
    show(figures + [("pump_bit_sum_error_pct", "%.2f", 100 * pump["bit_sum_error"]),
                    ("pump_up_down_error_pct", "%.2f", 100 * pump["up_down_error"]),
                    ("feedback_delay_ps", "%.1f", fit.feedback_delay * 1e12),
                    ("prescaler_limit_ghz", "%.2f", fit.prescaler_limit / 1e9),
                    ("ring_load_ff", "%.2f", fit.c_load * 1e15),
                    ("preset_r_c1_ohm", "%.0f", fit.preset_r_c1), ("preset_r_vctrl_ohm", "%.0f", fit.preset_r_vctrl),
                    ("preset_c1_ns", "%.3f", fit.preset_r_c1 * (fit.c1 + fit.c2) * 1e9),
                    ("window_vlo", "%.4f", fit.vlo), ("window_vhi", "%.4f", fit.vhi)])
    return 0


def command_settle(args):
    from .settle import settle

    fit = fitting.load_fit(args.fit)
    result = settle(fit, args.band, args.code, args.n, args.initial_error)
    print(f"settle_ns = {result['settle_s'] * 1e9:.2f}")
    print(f"overshoot_ps = {result['overshoot_s'] * 1e12:.2f}")
    print(f"final_offset_ps = {result['final_s'] * 1e12:.2f}")
    print(f"start_vctrl = {result['vctrl']:.4f}")
    return 0


def command_jitter(args):
    from .loop import read_pump_table
    from .noise import estimate, load_noise, plot

    fit = fitting.load_fit(args.fit)
    fit.whole("the jitter estimate")
    table = read_pump_table(args.table)
    noise = load_noise(args.noise)
    loop, result = estimate(fit, table, noise)
    spur = noise.spur
    figures = [("jitter_rms_ps", "%.3f", result.rms_s * 1e12)]
    figures += [(f"jitter_{name}_pct", "%.2f", share) for name, share in result.shares_pct.items()]
    figures += [("pn_1mhz_dbc", "%.2f", result.pn_1mhz_dbc), ("pn_10mhz_dbc", "%.2f", result.pn_10mhz_dbc),
                ("spur_dbc", "%.2f", spur.dbc(loop.kvco)),
                ("spur_ripple_uv", "%.3f", spur.amplitude() * 1e6),
                ("spur_net_charge_ps", "%.4f", spur.net_charge / noise.pump.icp * 1e12),
                ("noise_band", "%d", loop.band), ("noise_n", "%d", loop.n), ("noise_code", "%d", loop.code),
                ("noise_vctrl", "%.4f", loop.vctrl), ("noise_kvco_ghz_per_v", "%.4f", loop.kvco / 1e9),
                ("noise_icp_ua", "%.3f", loop.icp * 1e6)]
    show(figures)
    print("# jitter_rms_ps is an estimate from simulated sensitivities and device noise, not from a noisy transient")
    if args.plot:
        plot(noise, loop, result, args.plot)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model")
    commands = parser.add_subparsers(dest="command", required=True)

    fit = commands.add_parser("fit", help="fit the block runs of one corner into a fit file")
    fit.add_argument("--out", required=True)
    fit.add_argument("--run", required=True, help="folder of the block runs")
    fit.add_argument("--corner", required=True)
    fit.add_argument("--process", required=True)
    fit.add_argument("--scope", choices=fitting.SCOPES, default="whole",
                     help="whole (the model bench) or loop (the lock band, the codes measured and no preset)")
    for name in ("vdd", "temperature", "rscale", "cscale", "c-load", "pfd-reset", "feedback-delay"):
        fit.add_argument(f"--{name}", type=float, required=True)
    fit.add_argument("--prescaler-limit", type=float, help="whole fit: highest frequency both moduli divide")
    fit.add_argument("--prescaler-divides", type=float, help="loop fit: a frequency at which both moduli divide")
    for name in ("osc", "pump", "filter", "window"):
        fit.add_argument(f"--{name}", required=True)
    fit.add_argument("--preset", help="whole fit: start, vmid and the two preset times")
    fit.set_defaults(handler=command_fit)

    bands = commands.add_parser("bands", help="the law of each band with fit points, as a loop fit holds them")
    bands.add_argument("--osc", required=True)
    for name in ("vdd", "temperature"):
        bands.add_argument(f"--{name}", type=float, required=True)
    bands.set_defaults(handler=command_bands)

    margins = commands.add_parser("margins", help="least phase margin and worst gain error of a fit with the "
                                  "pump table's codes")
    margins.add_argument("--fit", required=True)
    margins.add_argument("--table", default=TABLE,
                         help="the generated pump table (default: the project's rtl/pump_table.sv)")
    margins.set_defaults(handler=command_margins)

    spread = commands.add_parser("spread", help="least phase margin with the pump current of the worst "
                                 "mismatch draw, lowest or highest")
    spread.add_argument("--fit", required=True)
    spread.add_argument("--currents", required=True, help="CSV of the DC runs: seed (or nominal), code, vfraction, "
                        "up, down")
    spread.add_argument("--draws", type=int, required=True, help="draws the CSV must hold besides the nominal run")
    spread.add_argument("--table", default=TABLE,
                        help="the generated pump table (default: the project's rtl/pump_table.sv)")
    spread.set_defaults(handler=command_spread)

    check = commands.add_parser("check", help="figures of a fit's own quality")
    check.add_argument("--fit", required=True)
    check.set_defaults(handler=command_check)

    settle = commands.add_parser("settle", help="settling of a phase error from preset, no logic")
    settle.add_argument("--fit", required=True)
    settle.add_argument("--band", type=int, required=True)
    settle.add_argument("--code", type=int, required=True)
    settle.add_argument("--n", type=int, default=32)
    settle.add_argument("--initial-error", type=float, default=300e-12)
    settle.set_defaults(handler=command_settle)

    jitter = commands.add_parser("jitter", help="integrated jitter, phase noise and reference spur from the noise "
                                 "runs")
    jitter.add_argument("--fit", required=True)
    jitter.add_argument("--noise", required=True, help="noise.json written by scripts/noisesims.tcl")
    jitter.add_argument("--table", default=TABLE,
                        help="the generated pump table (default: the project's rtl/pump_table.sv)")
    jitter.add_argument("--plot", help="PNG of the phase noise by source")
    jitter.set_defaults(handler=command_jitter)

    args = parser.parse_args(argv)
    try:
        return args.handler(args)
    except FitError as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
