"""Datasheet plots"""

import argparse
import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model  # noqa: E402
import thd_fft  # noqa: E402
from thd_fft import RecordError  # noqa: E402

WIDTH, HEIGHT, DPI = 6.4, 4.0, 100
DROP_DB = 3.0
REFERENCE_HZ = 1e3
NOISE_SPAN = (100.0, 10e6)
THD_SPAN = 100e3
THD_BOTTOM_DBC = -180.0
GAIN_RANGE_DB = 50.0

# The thd rows run at three input CM levels, so its folders carry the level. The deck's own 1.3 V is drawn.
THD_FOLDER = "{corner}_vcm_1.3"

PREFIXES = {-12: "p", -9: "n", -6: "u", -3: "m", 0: "", 3: "k", 6: "M", 9: "G"}


def engineering(value, unit):
    exponent = 3 * math.floor(math.log10(abs(value)) / 3) if value else 0
    exponent = min(max(exponent, -12), 9)
    return f"{value / 10**exponent:.3g} {PREFIXES[exponent]}{unit}"


check_sweep = model.check_sweep


# Records

def read_sweep(path):
    frequency, value = thd_fft.read_record(path)
    try:
        return check_sweep(frequency, value)
    except ValueError as error:
        raise RecordError(f"{path}: {error}") from None


def read_ac(path):
    return read_sweep(path)


def read_noise(path):
    frequency, density = read_sweep(path)
    if np.any(density <= 0):
        raise RecordError(f"{path}: noise density must be positive")
    return frequency, density


def read_thd(path):
    return thd_fft.read_record(path)


# Figures from the records

def bandwidth(frequency, gain_db, reference=REFERENCE_HZ, drop=DROP_DB):
    frequency, gain_db = check_sweep(frequency, gain_db)
    if not frequency[0] <= reference <= frequency[-1]:
        raise ValueError(f"reference {reference:g} Hz lies outside the sweep")

    # take the gain at the reference, as the ac bench does
    top = float(np.interp(math.log10(reference), np.log10(frequency), gain_db))

    # find the first fall after the reference, starting from the reference itself
    start = int(np.searchsorted(frequency, reference))
    return model.fall_frequency(np.concatenate(([reference], frequency[start:])),
                                np.concatenate(([top], gain_db[start:])), top, drop)


def white_floor(frequency, density):
    frequency, density = check_sweep(frequency, density)
    return float(np.min(density))


def flicker_corner(frequency, density):
    # The white floor is taken as the lowest density of the sweep, which lies at the upper end of the flat
    # region, before the falling gain lifts the input-referred noise. The corner is where flicker and white
    # noise carry equal power, so the density there is sqrt(2) times the floor. None means the corner lies
    # below the sweep or the sweep shows no flicker at all.
    frequency, density = check_sweep(frequency, density)
    if np.any(density <= 0):
        raise ValueError("noise density must be positive")
    lowest = int(np.argmin(density))
    level = math.sqrt(2) * density[lowest]

    # find the last point still at or above the level
    above = np.nonzero(density[:lowest] >= level)[0]
    if above.size == 0:
        return None
    index = int(above[-1])

    # interpolate on log-log axes
    x0, x1 = np.log10(frequency[index : index + 2])
    y0, y1 = np.log10(density[index : index + 2])
    fraction = (y0 - math.log10(level)) / (y0 - y1)
    return float(10 ** (x0 + fraction * (x1 - x0)))


# Plots

def new_figure(title, context):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    figure = Figure(figsize=(WIDTH, HEIGHT), dpi=DPI)
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    axes.set_title(f"{title}, {context}" if context else title)
    axes.grid(True, which="major", alpha=0.5)
    axes.grid(True, which="minor", alpha=0.15)
    return figure, axes


def frequency_axis(axes, unit="Hz"):
    from matplotlib.ticker import EngFormatter

    axes.xaxis.set_major_formatter(EngFormatter(sep=""))
    axes.set_xlabel(f"Frequency ({unit})")


def plain_log_axis(axis):
    from matplotlib.ticker import FuncFormatter

    # label the decades and their 2 and 5 multiples in plain numbers
    def label(value, position):
        mantissa = round(value / 10 ** math.floor(math.log10(value) + 1e-9))
        return f"{value:g}" if mantissa in (1, 2, 5) else ""

    axis.set_major_formatter(FuncFormatter(label))
    axis.set_minor_formatter(FuncFormatter(label))


def save(figure, path):
    folder = os.path.dirname(os.path.abspath(path))
    os.makedirs(folder, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)


def plot_gain(frequency, gain_db, path, context=None):
    frequency, gain_db = check_sweep(frequency, gain_db)
    corner = bandwidth(frequency, gain_db)
    top = float(np.interp(math.log10(REFERENCE_HZ), np.log10(frequency), gain_db))

    figure, axes = new_figure("Differential gain", context)
    axes.semilogx(frequency, gain_db, color="tab:blue", label=f"{top:.2f} dB at {engineering(REFERENCE_HZ, 'Hz')}")
    frequency_axis(axes)
    axes.set_ylabel("Gain (dB)")
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_ylim(max(float(np.min(gain_db)), top - GAIN_RANGE_DB) - 2, top + 5)

    # mark the -3 dB point
    axes.axhline(top - DROP_DB, color="gray", linestyle=":", linewidth=1)
    if corner is not None:
        axes.axvline(corner, color="tab:red", linestyle="--", linewidth=1,
                     label=f"-3 dB bandwidth {engineering(corner, 'Hz')}")
        axes.plot([corner], [top - DROP_DB], "o", color="tab:red")
    axes.legend(loc="lower left")
    save(figure, path)
    return corner


def plot_thd(time, value, path, context=None, frequency=thd_fft.FREQUENCY, periods=thd_fft.PERIODS,
             harmonics=thd_fft.HARMONICS, span=THD_SPAN):
    result = thd_fft.thd(time, value, frequency, periods, harmonics)
    time, value = thd_fft.window(time, value, frequency, periods)

    # take one-sided amplitudes against the fundamental, as thd_fft does
    amplitude = np.abs(np.fft.rfft(value)) * 2.0 / value.size
    bins = np.arange(amplitude.size) * frequency / periods
    level = 20.0 * np.log10(np.maximum(amplitude / amplitude[periods], 1e-20))

    # drop DC and keep the span
    keep = (bins > 0) & (bins <= span * (1 + 1e-9))
    bins, level = bins[keep], level[keep]

    title = f"Output spectrum, {engineering(frequency, 'Hz')} at {result['fund_vpp']:.2f} Vpp"
    figure, axes = new_figure(title, context)
    axes.vlines(bins / 1e3, THD_BOTTOM_DBC, level, color="tab:blue", linewidth=1.2)

    # mark the harmonics inside the span
    orders = [order for order in range(2, harmonics + 1) if order * frequency <= span * (1 + 1e-9)]
    marks = [result["harmonics_dbc"][order - 2] for order in orders]
    axes.plot([order * frequency / 1e3 for order in orders], np.maximum(marks, THD_BOTTOM_DBC), "v",
              color="tab:red", label=f"harmonics, THD {result['thd_dbc']:.1f} dBc")
    for order, mark in zip(orders, marks):
        axes.annotate(f"H{order}", (order * frequency / 1e3, max(mark, THD_BOTTOM_DBC)),
                      textcoords="offset points", xytext=(0, 8), ha="center", fontsize=8)

    axes.set_xlabel("Frequency (kHz)")
    axes.set_ylabel("Level (dBc)")
    axes.set_xlim(0, span / 1e3)
    axes.set_ylim(THD_BOTTOM_DBC, 15)
    axes.legend(loc="upper right")
    save(figure, path)
    return result


def plot_noise(frequency, density, path, context=None, span=NOISE_SPAN):
    frequency, density = check_sweep(frequency, density)
    keep = (frequency >= span[0] * (1 - 1e-9)) & (frequency <= span[1] * (1 + 1e-9))
    frequency, density = frequency[keep], density[keep]
    corner = flicker_corner(frequency, density)
    floor = white_floor(frequency, density)

    figure, axes = new_figure("Input-referred noise", context)
    axes.loglog(frequency, density * 1e9, color="tab:blue", label="input noise density")
    frequency_axis(axes)
    axes.set_ylabel("Density (nV/\u221aHz)")
    plain_log_axis(axes.yaxis)
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_ylim(bottom=10 ** math.floor(math.log10(floor * 1e9)))

    # mark the white floor and the 1/f corner
    axes.axhline(floor * 1e9, color="gray", linestyle=":", linewidth=1,
                 label=f"white floor {floor * 1e9:.1f} nV/\u221aHz")
    if corner is None:
        axes.plot([], [], " ", label=f"1/f corner below {engineering(frequency[0], 'Hz')}")
    else:
        axes.axvline(corner, color="tab:red", linestyle="--", linewidth=1,
                     label=f"1/f corner {engineering(corner, 'Hz')}")
        axes.plot([corner], [math.sqrt(2) * floor * 1e9], "o", color="tab:red")
    axes.legend(loc="upper right")
    save(figure, path)
    return corner


# Command line

def run_record(runs, bench, folder, name):
    base = runs or os.path.join(ROOT, "build", "signoff", f"itadeg.sim.{bench}", "spec")
    return os.path.join(base, bench, folder, name)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from the bench records.")
    parser.add_argument("--corner", default="typical", help="corner of the runs, named in the titles")
    parser.add_argument("--netlist", choices=["schematic", "extracted"],
                        help="whether the blocks were simulated as schematics or extracted, named in the titles")
    parser.add_argument("--runs", help="folder holding BENCH/CORNER run folders, such as build/signoff/itadeg/spec "
                                       "after a sign-off run (default: the folders that signoff sim leaves)")
    parser.add_argument("--ac", help="gain record (default: ac_out.txt of the ac run)")
    parser.add_argument("--noise", help="noise record (default: noise_out.txt of the noise run)")
    parser.add_argument("--thd", help="THD record (default: thd_out.txt of the thd run at 1.3 V input CM)")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"), help="folder for the PNG files")
    options = parser.parse_args(argv)

    words = {"schematic": "schematic", "extracted": "extracted"}
    context = ", ".join(filter(None, [options.corner, words.get(options.netlist)]))
    ac = options.ac or run_record(options.runs, "ac", options.corner, "ac_out.txt")
    noise = options.noise or run_record(options.runs, "noise", options.corner, "noise_out.txt")
    thd = options.thd or run_record(options.runs, "thd", THD_FOLDER.format(corner=options.corner), "thd_out.txt")

    try:
        path = os.path.join(options.out, "gain.png")
        corner = plot_gain(*read_ac(ac), path, context)
        found = f"-3 dB at {engineering(corner, 'Hz')}" if corner else "no -3 dB point"
        print(f"plots: wrote {path}, {found}", flush=True)

        path = os.path.join(options.out, "thd_spectrum.png")
        result = plot_thd(*read_thd(thd), path, context)
        print(f"plots: wrote {path}, THD {result['thd_dbc']:.1f} dBc", flush=True)

        path = os.path.join(options.out, "noise.png")
        corner = plot_noise(*read_noise(noise), path, context)
        found = f"1/f corner at {engineering(corner, 'Hz')}" if corner else "no 1/f corner in the sweep"
        print(f"plots: wrote {path}, {found}", flush=True)
    except ValueError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
