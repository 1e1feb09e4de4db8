# Draws the datasheet's curves from a signoff run of signoff/itaso.toml (run: python3 doc/plots/datasheet_plots.py RUN),
# where RUN is that run's folder (build/signoff/itaso, or a CI clone's). Writes doc/plots/*.png.
import csv
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)

from model import converter  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
OUT = os.path.join(ROOT, "doc/plots")


def printed(path):
    """name = number lines of a bench's log, as a dict; a missing log or an unreadable value fails."""
    values = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^(\w+) = (\S+)$", line.strip())
            if match:
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    continue
    if not values:
        sys.exit("no figures in %s" % path)
    return values


def bench_log(run, bench, corner):
    path = os.path.join(run, "spec", bench, corner, "command.log")
    if not os.path.exists(path):
        sys.exit("no log of bench %s at %s in %s" % (bench, corner, run))
    return printed(path)


def model_parameters(run, corner):
    values = bench_log(run, "model", corner)
    params = {name[len("param_"):]: value for name, value in values.items() if name.startswith("param_")}
    try:
        return converter.Parameters.from_values(params), values
    except converter.ModelError as error:
        sys.exit("model parameters at %s: %s" % (corner, error))


def row_values(run, row):
    """{corner: value} of a specification row from the run's values.csv."""
    found = {}
    with open(os.path.join(run, "spec", "values.csv")) as handle:
        for line in csv.DictReader(handle):
            if line["row"] == row and line["where"] in CORNERS and line["value"]:
                found[line["where"]] = float(line["value"])
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        sys.exit("row %s has no value at %s in %s" % (row, ", ".join(missing), run))
    return found


def transfer_plot(params, corner, run_name):
    vin, _ = converter.ramp(params.vref, 64)
    codes = converter.transfer(params, vin)
    line = converter.linearity(params)
    figure, axes = plt.subplots(3, 1, figsize=(6, 6.5), sharex=False)
    axes[0].step(vin, codes, where="post", linewidth=0.8)
    axes[0].plot([0, params.vref], [0, 64], ":", color="grey", linewidth=0.8)
    axes[0].set_xlabel("input (V)")
    axes[0].set_ylabel("code")
    axes[0].set_xlim(0, params.vref)
    codes_axis = np.arange(64)
    axes[1].bar(codes_axis, np.nan_to_num(line.dnl), width=0.8)
    axes[1].set_ylabel("DNL (LSB)")
    axes[2].plot(codes_axis, line.inl, ".-", linewidth=0.8)
    axes[2].set_ylabel("INL (LSB)")
    axes[2].set_xlabel("code")
    for axis in axes[1:]:
        axis.set_xlim(-0.5, 63.5)
        axis.axhline(0, color="grey", linewidth=0.5)
    axes[0].set_title("Model at %s, parameters from the model bench: DNL %.2f, INL %.2f LSB\n%s"
                      % (corner, line.dnl_lsb, line.inl_lsb, run_name), fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "model_transfer.png"), dpi=80)
    plt.close(figure)


def spectrum_plot(params, corner, run_name):
    samples, cycles = 4096, 127
    n = np.arange(samples)
    vin = params.vref / 2 + 0.49 * params.vref * np.sin(2 * np.pi * cycles * n / samples)
    codes = converter.convert(params, vin, np.random.default_rng(1))
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power_db = 10 * np.log10(power / power.max() + 1e-20)
    sine = converter.sine_test(params)
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(np.arange(len(power)) / samples, power_db, linewidth=0.6)
    axis.set_ylim(-100, 5)
    axis.set_xlabel("frequency / sample rate")
    axis.set_ylabel("dB from the signal")
    axis.set_title("Model at %s, %d-point coherent sine (%d cycles), SNDR %.1f dB\n%s"
                   % (corner, samples, cycles, sine.sndr_db, run_name), fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "model_spectrum.png"), dpi=80)
    plt.close(figure)


def corner_plot(run, run_name):
    latency = row_values(run, "latency")
    power_rows = bench_power(run)
    figure, axes = plt.subplots(1, 2, figsize=(7, 3))
    axes[0].bar(CORNERS, [latency[c] for c in CORNERS])
    axes[0].axhline(400, color="red", linewidth=0.8)
    axes[0].set_ylabel("latency (ns)")
    axes[1].bar(CORNERS, [power_rows[c] for c in CORNERS])
    axes[1].axhline(120, color="red", linewidth=0.8)
    axes[1].axhline(60, color="orange", linewidth=0.8, linestyle="--")
    axes[1].set_ylabel("supply power (uW)")
    figure.suptitle("Whole converter on transistors, extracted slice; red: the specification's limit\n%s"
                    % run_name, fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "corners.png"), dpi=80)
    plt.close(figure)


def bench_power(run):
    # the power row is judged at tt alone; the adc bench prints it at every corner
    return {corner: bench_log(run, "adc", corner)["power_uw"] for corner in CORNERS}


def trim_plot(run, run_name):
    figure, axis = plt.subplots(figsize=(6, 3))
    segments = ["0..7", "7..8", "8..15"]
    width = 0.25
    for index, corner in enumerate(CORNERS):
        values = bench_log(run, "offset", corner)
        steps = [values["step_low_mv"], values["step_mid_mv"], values["step_high_mv"]]
        axis.bar(np.arange(3) + (index - 1) * width, steps, width, label=corner)
    axis.axhline(1.5, color="red", linewidth=0.8)
    axis.axhline(2.5, color="red", linewidth=0.8)
    axis.set_xticks(np.arange(3), segments)
    axis.set_xlabel("trim codes")
    axis.set_ylabel("step a code (mV)")
    axis.set_ylim(0, 3)
    axis.legend(fontsize=8)
    axis.set_title("LSB comparator's trim step, extracted slice, nominal devices\n%s" % run_name, fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "trim_step.png"), dpi=80)
    plt.close(figure)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: datasheet_plots.py RUN_FOLDER RUN_NAME")
    run, run_name = sys.argv[1], sys.argv[2]
    params, _ = model_parameters(run, "tt")
    transfer_plot(params, "tt", run_name)
    spectrum_plot(params, "tt", run_name)
    corner_plot(run, run_name)
    trim_plot(run, run_name)


if __name__ == "__main__":
    main()
