# ============================================================================
# datasheet_plots.py  Writes the datasheet plots of the model bench
# ============================================================================
# Generates zt_corners.png, noise_density.png, dc_transfer.png and
# step_response.png in the given folder (doc/plots) from the run folder of
# `signoff sim signoff/pelora.toml model --out RUN`, and writes nothing else.
# Every input is read before the first plot is written, so a missing corner
# or a garbled file leaves the old plots in place.

import os
import sys
import tomllib
import warnings

try:
    import numpy
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    import matplotlib.ticker as ticker
except ImportError as error:
    sys.exit(f"datasheet_plots.py: no module {error.name}; "
             "make plots installs it in build/venv")

ROOT     = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS   = os.path.join(ROOT, "signoff", "pelora.limits.toml")
COLOURS  = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red",
            "ff_cold": "tab:green", "ff_hot": "tab:purple"}
COMPARED = ["tt", "ss_hot"]

# columns, start and stop of each sweep, as the decks in model/ set them
SWEEPS = {
    "ac_0ua.txt":    (3,  1e3,  1e9),
    "noise_0ua.txt": (2,  1e3,  2e6),
    "dc.txt":        (10, -8e-6, 20e-6),
    "step.txt":      (2,  0.0,  4e-6),
}

SOURCE      = "Model bench (model/fit.tcl), signoff sim signoff/pelora.toml model."
TRANSISTORS = "Transistors: tia_core and tia_bias extracted."
MODEL       = "Model: Verilog-A fit"


def fail(message):
    sys.exit(f"datasheet_plots.py: {message}")


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def read_corners():
    if not os.path.isfile(LIMITS):
        fail(f"missing file {LIMITS}")
    with open(LIMITS, "rb") as file:
        limits = tomllib.load(file)
    corners = {}
    for corner in limits.get("corner", []):
        if not {"name", "vdd", "temp"} <= corner.keys():
            fail(f"{LIMITS}: a corner without name, vdd or temp")
        corners[corner["name"]] = (f"{corner['name']}  {corner['vdd']:.2f} V "
                                   f"{corner['temp']} \u00b0C")
    if set(corners) != set(COLOURS):
        fail(f"{LIMITS}: corners {sorted(corners)} differ from {sorted(COLOURS)}")
    return corners


def read_table(folder, name):
    path = os.path.join(folder, name)
    columns, first, last = SWEEPS[name]
    if not os.path.isfile(path):
        fail(f"missing file {path}")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            table = numpy.loadtxt(path, ndmin=2)
    except (ValueError, UserWarning) as error:
        fail(f"{path}: not a table of numbers: {error}")
    if table.shape[0] < 2 or table.shape[1] != columns:
        fail(f"{path}: {columns} columns and at least two rows expected")
    if not numpy.all(numpy.isfinite(table)):
        fail(f"{path}: a value is not a finite number")

    # wrdata repeats the sweep before every real vector
    sweep = table[:, 0]
    for index in range(2, columns if name == "dc.txt" else 0, 2):
        if not numpy.allclose(table[:, index], sweep, rtol=1e-9, atol=1e-15):
            fail(f"{path}: column {index + 1} is not the sweep")
    if numpy.any(numpy.diff(sweep) < 0):
        fail(f"{path}: the sweep runs backwards")

    # a log sweep can stop one point short of its stop value
    if (abs(sweep[0] - first) > 1e-3 * (sweep[1] - sweep[0])
            or abs(sweep[-1] - last) > sweep[-1] - sweep[-2]):
        fail(f"{path}: sweep from {sweep[0]:g} to {sweep[-1]:g}, "
             f"{first:g} to {last:g} expected")
    return table


def read_run(run, corners):
    data = {}
    for corner in corners:
        folder = os.path.join(run, "spec", "model", corner)
        if not os.path.isdir(folder):
            fail(f"missing corner {corner}: no folder {folder}")
        transistors = os.path.join(folder, "transistors")
        model = os.path.join(folder, "model")
        data[corner] = {
            "ac":       read_table(transistors, "ac_0ua.txt"),
            "model_ac": read_table(model, "ac_0ua.txt"),
            "noise":    read_table(transistors, "noise_0ua.txt"),
            "model_noise": read_table(model, "noise_0ua.txt"),
        }
        if corner in COMPARED:
            data[corner]["dc"]         = read_table(transistors, "dc.txt")
            data[corner]["step"]       = read_table(transistors, "step.txt")
            data[corner]["model_dc"]   = read_table(model, "dc.txt")
            data[corner]["model_step"] = read_table(model, "step.txt")
    return data


# ----------------------------------------------------------------------------
# Figure frame
# ----------------------------------------------------------------------------
# 6.4 in x 4.2 in at 100 dpi gives 640 x 420 pixels. The source goes in a
# footnote under the axes.

def frame(title, footnote):
    figure, axes = pyplot.subplots(figsize=(6.4, 4.2), dpi=100)
    figure.subplots_adjust(left=0.11, right=0.97, top=0.92, bottom=0.22)
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="major", color="0.85", linewidth=0.6)
    axes.tick_params(labelsize=8)
    figure.text(0.01, 0.015, footnote, fontsize=7, color="0.3",
                va="bottom", linespacing=1.4)
    return figure, axes


def save(figure, folder, name):
    path = os.path.join(folder, name)
    figure.savefig(path, dpi=100, metadata={"Software": None})
    pyplot.close(figure)
    print(f"datasheet_plots.py: {path}")


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def plot_zt(data, corners, folder):
    figure, axes = frame(
        "Transimpedance at 0 \u00b5A, transistors (solid) and model (dashed)",
        f"{SOURCE}\n{TRANSISTORS} {MODEL}. 2 pF photodiode, 5 pF load.")
    for corner, label in corners.items():
        for key, style, name in (("ac", "-", label), ("model_ac", "--", None)):
            table = data[corner][key]
            magnitude = numpy.hypot(table[:, 1], table[:, 2])
            axes.semilogx(table[:, 0], 20 * numpy.log10(magnitude),
                          color=COLOURS[corner], linestyle=style,
                          linewidth=1.2, label=name)
    axes.axvline(2e6, color="0.4", linestyle=":", linewidth=1.0)
    axes.text(2.2e6, 52, "2 MHz", fontsize=8, color="0.3")
    axes.set_xlim(1e4, 1e8)
    axes.set_ylim(50, 105)
    axes.set_xlabel("Frequency (Hz)", fontsize=9)
    axes.set_ylabel("|Zt| (dB\u03a9)", fontsize=9)
    axes.legend(fontsize=8, loc="lower left", frameon=False)
    save(figure, folder, "zt_corners.png")


def plot_noise(data, corners, folder):
    def mean_square(corner):
        table = data[corner]["noise"]
        return numpy.trapezoid(table[:, 1] ** 2, table[:, 0])

    noisiest = max(corners, key=mean_square)
    figure, axes = frame(
        "Input-referred noise at 0 \u00b5A, transistors at five corners",
        f"{SOURCE}\n{TRANSISTORS} {MODEL}, "
        "in_psd and en_psd of pelora_tia_model.spice.")
    for corner, label in corners.items():
        table = data[corner]["noise"]
        axes.loglog(table[:, 0], table[:, 1] * 1e12,
                    color=COLOURS[corner], linewidth=1.2, label=label)
    table = data[noisiest]["model_noise"]
    axes.loglog(table[:, 0], table[:, 1] * 1e12, color=COLOURS[noisiest],
                linestyle="--", linewidth=1.2, label=f"model, {noisiest}")
    axes.set_xlim(1e3, 2e6)
    axes.set_ylim(0.3, 5)
    axes.yaxis.set_major_formatter(ticker.FormatStrFormatter("%g"))
    axes.yaxis.set_minor_formatter(ticker.NullFormatter())
    axes.set_yticks([0.3, 0.5, 1, 2, 3, 5])
    axes.set_xlabel("Frequency (Hz)", fontsize=9)
    axes.set_ylabel("Noise current density (pA/\u221aHz)", fontsize=9)
    axes.legend(fontsize=8, loc="upper right", frameon=False)
    save(figure, folder, "noise_density.png")


def plot_views(data, corners, folder, key, title, note, xlim, xlabel, name):
    """Transistors solid and model dashed at the compared corners, against
    the sweep in micro-units (uA or us)."""
    figure, axes = frame(title, note)
    for corner in COMPARED:
        for table_key, style, view in ((key, "-", "transistors"),
                                       ("model_" + key, "--", "model")):
            table = data[corner][table_key]
            axes.plot(table[:, 0] * 1e6, table[:, 1], color=COLOURS[corner],
                      linestyle=style, linewidth=1.2,
                      label=f"{corners[corner]}, {view}")
    axes.set_xlim(*xlim)
    axes.set_xlabel(xlabel, fontsize=9)
    axes.set_ylabel("V(OUT) (V)", fontsize=9)
    axes.legend(fontsize=8, loc="lower right", frameon=False)
    save(figure, folder, name)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

if len(sys.argv) != 3:
    sys.exit("usage: datasheet_plots.py RUN OUTDIR")
run, target = sys.argv[1:]
if not os.path.isdir(run):
    fail(f"no run folder {run}")

corners = read_corners()
data = read_run(run, corners)

os.makedirs(target, exist_ok=True)
plot_zt(data, corners, target)
plot_noise(data, corners, target)
plot_views(data, corners, target, "dc",
           "DC transfer, transistors (solid) and model (dashed)",
           f"{SOURCE}\n{TRANSISTORS} {MODEL}.",
           (-8, 20), "Photocurrent (\u00b5A)", "dc_transfer.png")
plot_views(data, corners, target, "step",
           "0 to 4 \u00b5A step, transistors (solid) and model (dashed)",
           f"{SOURCE}\n{TRANSISTORS} {MODEL}. Photocurrent edges of 20 ns from 1 \u00b5s.",
           (0.9, 1.8), "Time (\u00b5s)", "step_response.png")
