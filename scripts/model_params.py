#!/usr/bin/env python3
# ==============================================================================
# model_params: rail model parameters from block runs, and agreement
# ==============================================================================
import argparse
import re
import sys

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)")
PICO = 1.0e-12
MICRO = 1.0e-6


class MissingFigure(Exception):
    pass


# --- Reading "name = value" lines ------------------------------------------------
def read_figures(path):
    figures = {}
    with open(path, encoding="utf-8", errors="replace") as handle:
        for line in handle:
            match = LINE.match(line)
            if match:
                figures[match.group(1).lower()] = float(match.group(2))
    return figures


def need(figures, name, source):
    if name not in figures:
        raise MissingFigure(f"{source} has no figure {name}")
    return figures[name]


# --- Parameters ----------------------------------------------------------------------
def parameters(char, thresholds, char_name="char", thr_name="thresholds"):
    def c(name):
        return need(char, name, char_name)

    dvdd = c("dvdd_v")
    if dvdd == 0:
        raise MissingFigure(f"{char_name} gives a supply step of zero")
    values = {
        "vdd_char": c("vdd_v"),
        "vref": c("vref_v"),
        "q0": c("q0_280_pc") * PICO,
        "dq1_dvdd": (c("q1_vdd_pc") - c("q1_280_pc")) / dvdd * PICO,
        "dq2_dvdd": (c("q2_vdd_pc") - c("q2_280_pc")) / dvdd * PICO,
        "dq4_dvdd": (c("q4_vdd_pc") - c("q4_280_pc")) / dvdd * PICO,
        "qdd0": c("qdd0_pc") * PICO,
        "qdd1": c("qdd1_pc") * PICO,
        "qdd2": c("qdd2_pc") * PICO,
        "qdd4": c("qdd4_pc") * PICO,
        "idd_static": c("istat_ua") * MICRO,
        "g_divider": c("idiv_ua") * MICRO / 2.80,
        "t_strobe": c("strobe_ns"),
        "t_window_open": c("win_open_ns"),
        "t_window": c("win_width_ns"),
    }
    for name in ("q1_275", "q1_280", "q1_285", "q2_275", "q2_280", "q2_285",
                 "q4_270", "q4_275", "q4_280"):
        values[name] = c(f"{name}_pc") * PICO
    for trip, nominal in (("275", 2.75), ("280", 2.80), ("285", 2.85)):
        values[f"vth_{trip}"] = nominal + need(thresholds, f"err_{trip}_mv", thr_name) / 1000.0
    values["v_warm_rise"] = values["vref"] * 15.0 / 12.0
    values["v_warm_fall"] = values["vref"] * 14.0 / 12.0
    if not (values["t_window"] > 0 and values["t_window_open"] > 0 and values["t_strobe"] > 0):
        raise MissingFigure(f"{char_name} gives a clock time that is not positive")
    return values


def svh(values):
    width = max(len(name) for name in values)
    lines = [f"        .{name:<{width}} ({value:.6e})" for name, value in values.items()]
    return ",\n".join(lines) + "\n"


# --- Agreement -----------------------------------------------------------------------
def compare(model, transistor):
    model_mean = need(model, "model_rail_mean_v", "the model run")
    transistor_mean = need(transistor, "rail_mean", "the transistor run")
    return (model_mean - transistor_mean) * 1000.0, transistor_mean


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="mode", required=True)
    p_params = sub.add_parser("params")
    p_params.add_argument("char_log")
    p_params.add_argument("thresholds_log")
    p_figure = sub.add_parser("figure")
    p_figure.add_argument("log")
    p_figure.add_argument("name")
    p_compare = sub.add_parser("compare")
    p_compare.add_argument("model_log")
    p_compare.add_argument("transistor_log")
    args = parser.parse_args(argv)

    try:
        if args.mode == "params":
            values = parameters(read_figures(args.char_log), read_figures(args.thresholds_log),
                                args.char_log, args.thresholds_log)
            sys.stdout.write(svh(values))
        elif args.mode == "figure":
            print(f"{need(read_figures(args.log), args.name.lower(), args.log):.6f}")
        else:
            error, transistor_mean = compare(read_figures(args.model_log),
                                             read_figures(args.transistor_log))
            print(f"transistor_rail_mean_v = {transistor_mean:.6f}")
            print(f"rail_err_mv = {error:.3f}")
    except (MissingFigure, OSError) as problem:
        print(f"Error: model_params: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
