#!/usr/bin/env python3
"""Datasheet curves and the electrical characteristics table from a signoff run's records.

    python3 doc/datasheet.py --run "CI run of 2026-12-21 on commit abc1234"
    python3 doc/datasheet.py --records-only

It reads build/signoff/txfilter and build/signoff/conditioner (the folders that `signoff run`
leaves) and doc/records (the records of `make records`), and writes doc/*.png,
doc/characteristics.rst and doc/compliance.rst. --records-only redraws just what comes from
doc/records alone.
"""

import argparse
import csv
import pathlib
import re
import subprocess
import sys
import tomllib

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.data import read_complex, read_wrdata  # noqa: E402

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:red"}
SIZE = (5.6, 3.4)

# where each testbench's figures come from
SOURCES = {
    "ac": "extracted core", "noise": "extracted core", "im3": "extracted core", "fullscale": "extracted core",
    "wake": "extracted core", "fullscale_4m5": "extracted core", "power": "extracted core",
    "im3_edge": "extracted core", "gain_steps": "extracted core", "im3_step": "extracted core",
    "pd": "extracted core", "stab": "extracted core", "startup": "schematic", "model": "model, extracted core",
    "logic": "RTL, model", "flow": "routed layout",
}
ROW_SOURCES = {"logic_reset": "RTL"}


NAMES = {
    "noise_30m": "output noise at 30 MHz", "atten_30m": "attenuation at 30 MHz", "f3db": "-3 dB corner",
    "im3": "two-tone IM3", "im3_mismatch": "two-tone IM3, mismatch samples",
    "im3_low_hot": "two-tone IM3 at 3.0 V and 125 C", "power_q": "quiescent power",
    "pd_current": "power-down current at 125 C", "wake": "wake-up to 1%", "im3_stretch": "two-tone IM3, stretch",
    "noise_30m_stretch": "output noise at 30 MHz, stretch", "gain_typ": "in-band gain at 1 MHz, mismatch samples",
    "fullscale": "full-scale 2 MHz amplitude", "pm_mirror": "mirror loops, phase margin",
    "gm_mirror": "mirror loops, gain margin", "pm_conditioner": "conditioner loops, phase margin",
    "gm_conditioner": "conditioner loops, gain margin", "pm_cmfb": "common-mode loop, phase margin",
    "gm_cmfb": "common-mode loop, gain margin", "startup_bias": "bias start-up to 95%",
    "model_atten": "model against transistors, attenuation at 30 MHz", "logic_bench": "sequencer testbench, failed checks",
    "logic_reset": "sequencer reset test, unknown outputs", "flow_route": "sequencer layout, route violations",
    "flow_setup": "sequencer, worst setup slack", "flow_hold": "sequencer, worst hold slack",
    "wake_peak": "wake-up, largest output against the settled crest", "wake_ready": "wake-up, amplitude error at ready",
    "fullscale_4m5": "full-scale 4.5 MHz amplitude error", "hd3_4m5": "full-scale 4.5 MHz HD3",
    "im3_edge": "two-tone IM3 at 4.0 and 4.4 MHz", "im3_edge_mismatch": "two-tone IM3 at 4.0 and 4.4 MHz, mismatch samples",
    "noise_op": "noise testbench, operating point drift", "stab_op": "stability testbench, operating point drift",
    "f3db_wide": "-3 dB corner, wide mode", "atten_60m_wide": "attenuation at 60 MHz, wide mode",
    "noise_80m_wide": "output noise at 80 MHz, wide mode", "im3_wide": "two-tone IM3 at 3.8 and 4.2 MHz, wide mode",
    "hd3_9m_wide": "full-scale 9 MHz HD3, wide mode", "fullscale_9m_wide": "full-scale 9 MHz amplitude error, wide mode",
    "power_q_wide": "quiescent power, wide mode", "power_q_wide_fast": "quiescent power at fast, wide mode",
    "wake_wide": "wake-up to 1%, wide mode", "model_atten_wide": "model against transistors, attenuation at 60 MHz, wide mode",
    "gain_step_6": "gain step of code 1", "gain_step_12": "gain step of code 2", "gain_step_18": "gain step of code 3",
    "gain_step_6_mismatch": "gain step of code 1, mismatch samples",
    "gain_step_12_mismatch": "gain step of code 2, mismatch samples",
    "gain_step_18_mismatch": "gain step of code 3, mismatch samples", "im3_step_18": "two-tone IM3 in gain code 3",
    "pm_mirror_gain3": "mirror loops in gain code 3, phase margin", "gm_mirror_gain3": "mirror loops in gain code 3, gain margin",
}


def trim_code(folder):
    found = re.findall(r"^trim_code = (\d+)$", (folder / "command.log").read_text(), re.M)
    if len(found) != 1:
        sys.exit(f"{folder}: no trim code in command.log")
    return int(found[0])


def record(path):
    """Rows of a model record, past its comment line."""
    if not path.is_file():
        sys.exit(f"{path}: missing; run make records")
    rows = list(csv.DictReader(line for line in path.read_text().splitlines() if line and not line.startswith("#")))
    if not rows:
        sys.exit(f"{path}: no rows")
    return rows


def response(spec, records, out):
    figure, axes = plt.subplots(figsize=SIZE)
    curves = {}
    for row in record(records / "model_response.csv"):
        curves.setdefault((row["corner"], int(row["code"])), []).append(
            (float(row["frequency_mhz"]), float(row["gain_db"])))
    for (corner, code), points in sorted(curves.items()):
        frequency, level = np.array(points).T
        axes.semilogx(frequency, level, color=COLOURS[corner], linewidth=0.5, alpha=0.25)
    for corner in CORNERS:
        folder = spec / "ac" / corner
        frequency, (gain,) = read_complex(folder / "ac_out.txt", 1)
        axes.semilogx(frequency / 1e6, 20 * np.log10(np.abs(gain)), color=COLOURS[corner],
                      label=f"{corner}, code {trim_code(folder)}")
    axes.set_xlim(0.1, 100)
    axes.set_ylim(-50, 20)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("current gain (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def two_tone(spec, out):
    time, (current,) = read_wrdata(spec / "im3" / "slow" / "im3_out.txt", 1)
    start, stop, points = 2e-6, 12e-6, 8192
    grid = start + (stop - start) * np.arange(points) / points
    samples = np.interp(grid, time, current)
    spectrum = np.abs(np.fft.rfft(samples)) * 2 / points
    frequency = np.fft.rfftfreq(points, (stop - start) / points)
    reference = np.mean([spectrum[np.argmin(np.abs(frequency - tone))] for tone in (1.9e6, 2.1e6)])
    figure, axes = plt.subplots(figsize=SIZE)
    keep = frequency <= 10e6
    axes.plot(frequency[keep] / 1e6, 20 * np.log10(np.maximum(spectrum[keep], 1e-15) / reference), color="tab:orange")
    axes.set_xlim(0, 10)
    axes.set_ylim(-120, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("output (dBc)")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def wake(spec, out):
    folder = spec / "wake" / "tt"
    time, (current, ready, output, bias, amplifiers) = read_wrdata(folder / "wake_out.txt", 5)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.6, 4.2), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 2]})
    top.plot(time * 1e6, current * 1e3, color="tab:blue", linewidth=0.8)
    top.set_ylabel("output (mA)")
    top.grid(True, alpha=0.3)
    names = ("ready", "out_en", "amp_en", "bias_en")
    for offset, trace in enumerate((ready, output, amplifiers, bias)):
        bottom.plot(time * 1e6, trace / 1.2 * 0.8 + 1.2 * offset, color="black", linewidth=0.8)
    bottom.set_yticks([1.2 * offset + 0.4 for offset in range(len(names))], names, fontsize=8)
    bottom.set_xlabel("time (us)")
    bottom.set_xlim(0, time[-1] * 1e6)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def noise(spec, records, out):
    figure, axes = plt.subplots(figsize=SIZE)
    data = {}
    for row in record(records / "model_noise_spectrum.csv"):
        if row["verdict_at_30mhz"]:
            continue
        data.setdefault(row["corner"], []).append((float(row["frequency_mhz"]), float(row["noise_dbc_hz"])))
    values = figures(spec)
    for corner in CORNERS:
        if corner not in data:
            sys.exit(f"{records}: no {corner} noise spectrum")
        frequency, level = np.array(sorted(data[corner])).T
        axes.semilogx(frequency, level, color=COLOURS[corner], label=f"{corner}, model")
        axes.plot(30, values[("noise_30m", corner)][0], "o", color=COLOURS[corner])
    axes.axhline(-150, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("output noise (dBc/Hz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def measured(rows):
    """The rows of a transistor record whose run gave figures."""
    return [row for row in rows if row["verdict"] == "measured"]


def edge_distortion(records, out):
    figure, axes = plt.subplots(figsize=SIZE)
    rows = [row for row in measured(record(records / "edge_distortion.csv")) if row["sweep"] == "frequency"]
    for corner in CORNERS:
        points = sorted((float(row["frequency_mhz"]), float(row["hd3_dbc"])) for row in rows if row["corner"] == corner)
        if not points:
            continue
        frequency, level = np.array(points).T
        axes.plot(frequency, level, "o-", color=COLOURS[corner], label=corner)
    axes.axhline(-50, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("tone frequency (MHz)")
    axes.set_ylabel("HD3 at full scale (dBc)")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def input_impedance(records, out):
    figure, axes = plt.subplots(figsize=SIZE)
    rows = measured(record(records / "input_impedance.csv"))
    for corner in CORNERS:
        points = sorted((float(row["frequency_mhz"]), float(row["magnitude_ohm"])) for row in rows
                        if row["corner"] == corner)
        if not points:
            continue
        frequency, magnitude = np.array(points).T
        axes.loglog(frequency, magnitude, color=COLOURS[corner], label=corner)
    axes.set_xticks([1, 2, 5, 10, 20, 30], ["1", "2", "5", "10", "20", "30"])
    axes.yaxis.set_major_locator(matplotlib.ticker.LogLocator(subs=(1, 2, 5)))
    axes.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("differential input impedance (Ohm)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def compliance(records, out):
    rows = {row["corner"]: row for row in record(records / "output_compliance.csv")}
    lines = [".. generated by doc/datasheet.py from doc/records/output_compliance.csv; do not edit", "",
             ".. list-table:: Output compliance (compliance testbench, extracted core, ``make records``)",
             "   :header-rows: 1", "   :widths: 16 12 18 18 36", "", "   * - corner", "     - trim code",
             "     - lowest outp, outn", "     - highest outp, outn", "     - note"]
    for corner in CORNERS:
        row = rows.get(corner)
        if row is None:
            sys.exit(f"output_compliance.csv: no {corner} row")
        lines.append(f"   * - {corner}")
        if row["verdict"] != "measured":
            lines += ["     -", "     -", "     -", f"     - run failed: {row['reason']}"]
            continue
        ends = [side for side in ("low", "high") if row[f"{side}_at_sweep_end"] == "1"]
        note = f"{' and '.join(ends)} end set by the sweep" if ends else ""
        lines += [f"     - {row['trim_code']}", f"     - {float(row['compliance_low_v']):.2f} V",
                  f"     - {float(row['compliance_high_v']):.2f} V", f"     - {note}"]
    out.write_text("\n".join(lines) + "\n")


def figures(spec):
    """{(row, where): (value, unit)} from a run's values.csv."""
    path = spec / "values.csv"
    values = {}
    with path.open() as handle:
        for row in csv.DictReader(handle):
            values[(row["row"], row["where"])] = (float(row["value"]), row["unit"])
    if not values:
        sys.exit(f"{path}: no figures")
    return values


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def number(value):
    return f"{value:.2f}" if abs(value) >= 10 else f"{value:.4g}"


def cell(values, name, where):
    found = [value for (row, place), (value, _) in values.items() if row == name and place.split()[0] == where]
    if not found:
        return ""
    if len(found) == 1:
        return number(found[0])
    return f"{number(min(found))} to {number(max(found))} ({len(found)} samples)"


def characteristics(run, out):
    rows = []
    for config in ("txfilter", "conditioner"):
        spec = ROOT / "build/signoff" / config / "spec"
        values = figures(spec)
        table = tomllib.loads((ROOT / f"signoff/{config}.limits.toml").read_text())["spec"]
        own = tomllib.loads((ROOT / f"signoff/{config}.toml").read_text()).get("spec", [])
        for row in table + own:
            bench = row["figure"].split(".")[0]
            name = NAMES.get(row["name"], row["name"])
            if config != "txfilter":
                name += ", drawn conditioner's configuration"
            limit = limit_text(row)
            if row.get("stretch"):
                limit += " (stretch)"
            if row.get("out_of_reach"):
                limit += " (open, out of reach)"
            places = [cell(values, row["name"], corner) for corner in CORNERS]
            source = ROW_SOURCES.get(row["name"], SOURCES.get(bench, "extracted core"))
            rows.append([f"{name} (``{row['name']}``)", limit, *places, source, bench])
    lines = [f".. generated by doc/datasheet.py from the {run}; do not edit", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 18 16 12 12 12 16 10", "",
             "   * - row", "     - limit", "     - tt", "     - slow", "     - fast", "     - source",
             "     - testbench"]
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {entry}" for entry in row[1:]]
    out.write_text("\n".join(lines) + "\n")


def printed(folder):
    """Figures that a run printed as "name = value", from its command or deck log."""
    logs = [folder / name for name in ("command.log", "run.log") if (folder / name).is_file()]
    if not logs:
        sys.exit(f"{folder}: no command.log or run.log")
    values = {}
    for log in logs:
        for name, value in re.findall(r"^(\w+) = (\S+)\s*$", log.read_text(), re.M):
            try:
                values[name] = float(value)
            except ValueError:
                continue
    return values


def figure_of(folder, name):
    values = printed(folder)
    if name not in values:
        sys.exit(f"{folder}: printed no {name}")
    return values[name]


def modes(spec, run, out):
    """Corner, gain, power, noise and IM3 in each mode at tt, from one run's testbench folders."""
    wide = "tt_wide_1"
    steps = spec / "gain_steps" / "tt"
    im3_step = figure_of(spec / "im3_step" / "tt", "im3_dbc")
    rows = [["wide 0, gain 0", "5 MHz (LTE10)", figure_of(spec / "ac" / "tt", "f3db_mhz"),
             figure_of(spec / "ac" / "tt", "gain_db"), figure_of(spec / "power" / "tt", "quiescent_mw"),
             f"{figure_of(spec / 'noise' / 'tt', 'out_dbc_hz'):.2f} at 30 MHz",
             f"{figure_of(spec / 'im3' / 'tt', 'im3_dbc'):.2f} (1.9, 2.1 MHz)"],
            ["wide 1, gain 0", "10 MHz (LTE20)", figure_of(spec / "ac" / wide, "f3db_mhz"),
             figure_of(spec / "ac" / wide, "gain_db"), figure_of(spec / "power" / wide, "quiescent_mw"),
             f"{figure_of(spec / 'noise' / wide, 'out_dbc_hz'):.2f} at 80 MHz",
             f"{figure_of(spec / 'im3' / wide, 'im3_dbc'):.2f} (3.8, 4.2 MHz)"]]
    for code, label in ((1, "-6 dB"), (2, "-12 dB"), (3, "-18 dB")):
        rows.append([f"wide 0, gain {code}", f"5 MHz, {label}", None, figure_of(steps, f"gain_{code}_db"),
                     figure_of(steps, f"power_{code}_mw"),
                     f"{figure_of(steps, f'noise_{code}_dbc_hz'):.2f} at 30 MHz",
                     f"{im3_step:.2f} (1.9, 2.1 MHz)" if code == 3 else "not run"])
    lines = [f".. generated by doc/datasheet.py from the {run}; do not edit", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 16 16 12 12 12 18 18", "",
             "   * - pins", "     - mode", "     - -3 dB corner (MHz)", "     - gain at 1 MHz (dB)",
             "     - quiescent power (mW)", "     - noise (dBc/Hz)", "     - IM3 (dBc)"]
    for pins, mode, f3db, gain, power, noise_text, im3_text in rows:
        lines += [f"   * - {pins}", f"     - {mode}", f"     - {f3db:.3f}" if f3db is not None else "     - as gain 0",
                  f"     - {gain:.3f}", f"     - {power:.3f}", f"     - {noise_text}", f"     - {im3_text}"]
    out.write_text("\n".join(lines) + "\n")


def mode_response(spec, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for folder, label, colour in ((spec / "ac" / "tt", "wide 0", "tab:blue"),
                                  (spec / "ac" / "tt_wide_1", "wide 1", "tab:green")):
        frequency, (gain,) = read_complex(folder / "ac_out.txt", 1)
        axes.semilogx(frequency / 1e6, 20 * np.log10(np.abs(gain)), color=colour,
                      label=f"{label}, gain 0, code {trim_code(folder)}")
    for code, style in ((1, "--"), (2, "-."), (3, ":")):
        frequency, (gain,) = read_complex(spec / "gain_steps" / "tt" / f"steps{code}_response.txt", 1)
        axes.semilogx(frequency / 1e6, 20 * np.log10(np.abs(gain)), color="tab:blue", linestyle=style,
                      label=f"wide 0, gain {code}")
    axes.set_xlim(0.1, 100)
    axes.set_ylim(-60, 20)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("current gain (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower left", fontsize="small")
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def trim_table(records, out):
    rows = record(records / "model_trim_table.csv")
    corners = {}
    for row in rows:
        corners.setdefault(int(row["code"]), {})[row["corner"]] = row
    lines = [".. generated by doc/datasheet.py from doc/records/model_trim_table.csv; do not edit", "",
             ".. list-table:: -3 dB corner by code at each corner (model, MHz), with the code that the "
             "testbenches choose at 27 C in bold", "   :header-rows: 1", "", "   * - code", "     - C scale",
             *[f"     - {corner}" for corner in CORNERS]]
    for code in sorted(corners):
        lines.append(f"   * - {code}")
        lines.append(f"     - {0.815 + 0.03135 * code:.4f}")
        for corner in CORNERS:
            row = corners[code].get(corner)
            if row is None:
                sys.exit(f"model_trim_table.csv: no {corner} row for code {code}")
            text = f"{float(row['f3db_mhz']):.2f}"
            lines.append(f"     - **{text}**" if row["chosen"] == "yes" else f"     - {text}")
    out.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", help="the run that made the records, as the docs name it")
    parser.add_argument("--records-only", action="store_true", help="only the curves and tables of doc/records")
    options = parser.parse_args()
    spec = ROOT / "build/signoff/txfilter/spec"
    records = ROOT / "doc/records"
    doc = ROOT / "doc"
    edge_distortion(records, doc / "edge_distortion.png")
    input_impedance(records, doc / "input_impedance.png")
    compliance(records, doc / "compliance.rst")
    if options.records_only:
        return
    if not options.run:
        parser.error("--run is needed unless --records-only is given")
    response(spec, records, doc / "response.png")
    noise(spec, records, doc / "noise.png")
    two_tone(spec, doc / "two_tone.png")
    wake(spec, doc / "wake.png")
    characteristics(options.run, doc / "characteristics.rst")
    modes(spec, options.run, doc / "modes.rst")
    mode_response(spec, doc / "modes.png")
    trim_table(records, doc / "trim_table.rst")
    subprocess.run(["klayout", "-zz", "-r", str(doc / "conditioner_layout.py")], check=True)


if __name__ == "__main__":
    main()
