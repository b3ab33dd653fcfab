"""itadeg model fit and THD comparison"""

import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import thd_fft  # noqa: E402

THD_DECK = "benches/thd.sp"
MODEL_SOURCES = ["model/itadeg.sv", "model/tb_itadeg.sv"]
CELLS_INCLUDE = ".include itadeg_cells.inc"
TOP_CELL = "cells/itadeg.spice"

# operating conditions of the fit, those of the thd bench's default row
VCM = 1.3
FULL_SCALE = 0.05
DC_STEP = 0.001
NOISE_FREQUENCY = 100e3

SIMULATION_MINUTES = 20
FIT_NAME = "model_fit.txt"


class FitError(ValueError):
    pass


# records

def read_columns(path, columns):
    try:
        record = np.array(thd_fft.read_record(path, columns))
    except thd_fft.RecordError as error:
        raise FitError(str(error))
    if not np.all(np.isfinite(record)):
        raise FitError(f"{path}: a sample is not finite")
    return record


# fits

def fit_cubic(vin, vout):
    """Gain, third-order term and input offset of vout = GAIN*(vin+VOS) + A3*(vin+VOS)^3."""
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if vin.shape != vout.shape or vin.size < 8:
        raise FitError(f"DC sweep too short: {vin.size} points")
    if not np.all(np.diff(vin) > 0):
        raise FitError("DC sweep is not monotonic in the input")

    coefficients = np.polynomial.polynomial.polyfit(vin, vout, 3)
    curve = np.polynomial.Polynomial(coefficients)

    # zero crossing nearest the middle gives the offset
    roots = [root.real for root in curve.roots() if abs(root.imag) < 1e-12]
    span = vin[-1] - vin[0]
    roots = [root for root in roots if vin[0] - span < root < vin[-1] + span]
    if not roots:
        raise FitError("the DC transfer does not cross zero near the sweep")
    crossing = min(roots, key=abs)

    gain = curve.deriv()(crossing)
    if not gain > 1.0:
        raise FitError(f"gain {gain:.4g} at the zero crossing: output swapped or amplifier off")

    residual = vout - curve(vin)
    return {
        "gain": float(gain),
        "a3": float(coefficients[3]),
        "vos": float(-crossing),
        "residual": float(np.max(np.abs(residual))),
    }


def check_sweep(frequency, value):
    frequency = np.asarray(frequency, dtype=float)
    value = np.asarray(value, dtype=float)
    if frequency.ndim != 1 or frequency.shape != value.shape:
        raise FitError("frequency and value must be 1-D and of equal length")
    if frequency.size < 2:
        raise FitError(f"sweep too short: {frequency.size} points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(value))):
        raise FitError("sweep holds a non-finite point")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise FitError("frequencies must be positive and rising")
    return frequency, value


def fall_frequency(frequency, level_db, top_db, drop_db=3.0):
    """First fall below top_db - drop_db, interpolated in log frequency, or None."""
    target = top_db - drop_db
    below = np.nonzero(np.asarray(level_db) < target)[0]
    if below.size == 0:
        return None
    index = int(below[0])
    if index == 0:
        raise FitError("sweep starts below the level")
    low, high = math.log10(frequency[index - 1]), math.log10(frequency[index])
    fraction = (level_db[index - 1] - target) / (level_db[index - 1] - level_db[index])
    return float(10.0 ** (low + fraction * (high - low)))


def fit_pole(frequency, magnitude):
    """One pole at the -3 dB frequency, interpolated in log frequency."""
    frequency, magnitude = check_sweep(frequency, magnitude)
    if not np.all(magnitude > 0):
        raise FitError("AC magnitude is not positive")

    level = 20.0 * np.log10(magnitude)
    pole = fall_frequency(frequency, level, level[0], 20.0 * math.log10(math.sqrt(2.0)))
    if pole is None:
        raise FitError("AC sweep ends before the -3 dB point")
    return pole


def thd_delta(model_dbc, transistor_dbc):
    for name, value in (("model", model_dbc), ("transistor", transistor_dbc)):
        if not math.isfinite(value):
            raise FitError(f"{name} THD is not finite")
    return abs(model_dbc - transistor_dbc)


# decks

def deck_head(title):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    root = os.getcwd()
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {root}/{TOP_CELL}",
        "",
    ])


def deck_tail():
    # the corner's supply, after any default
    return f".param vdd={os.environ['SIGNOFF_VDD']}\n.param vcm={VCM}\n.end\n"


def thd_options():
    with open(THD_DECK) as handle:
        options = [line.strip() for line in handle if line.lower().startswith(".option")]
    if len(options) != 1:
        raise FitError(f"{THD_DECK}: expected one .option line, found {len(options)}")
    return options[0]


AMPLIFIER = """\
vsupply VDD 0 {vdd}
venable EN 0 {vdd}
vcm cm 0 dc {vcm}
vdiff dd 0 dc 0 ac 1
ep sp cm dd 0 0.5
esn sn cm dd 0 -0.5
rsp sp INP 1k
rsn sn INN 1k
rload OUTP OUTN 20k
cload OUTP OUTN 2p
xdut VDD 0 INP INN OUTP OUTN EN itadeg
"""


def dc_deck():
    return deck_head("itadeg model fit, DC transfer") + AMPLIFIER + f"""
{thd_options()}
.control
optran 1 1 1 0 0 0
dc vdiff {-FULL_SCALE} {FULL_SCALE} {DC_STEP}
let vout = v(outp) - v(outn)
set wr_singlescale
wrdata dc_out.txt vout
.endc
""" + deck_tail()


def ac_deck():
    return deck_head("itadeg model fit, pole") + AMPLIFIER + """
.control
optran 1 1 1 0 0 0
ac dec 50 1k 1g
let gmag = mag(v(outp) - v(outn))
set wr_singlescale
wrdata ac_out.txt gmag
.endc
""" + deck_tail()


def noise_deck():
    return deck_head("itadeg model fit, noise") + AMPLIFIER.replace(
        "rsp sp INP 1k\nrsn sn INN 1k", "rsp sp INP 1k noisy=0\nrsn sn INN 1k noisy=0") + f"""
.control
optran 1 1 1 0 0 0
noise v(outp,outn) vdiff lin 1 {NOISE_FREQUENCY:g} {NOISE_FREQUENCY:g}
setplot noise1
let vn = inoise_spectrum
set wr_singlescale
wrdata noise_out.txt vn
.endc
""" + deck_tail()


def thd_deck():
    with open(THD_DECK) as handle:
        text = handle.read()
    if text.count(CELLS_INCLUDE) != 1:
        raise FitError(f"{THD_DECK}: expected one line '{CELLS_INCLUDE}'")
    title, body = text.split("\n", 1)
    body = body.replace(CELLS_INCLUDE, deck_head("").strip())
    body = re.sub(r"^\.end\s*$", "", body, flags=re.MULTILINE)
    return f"{title} (model bench)\n{body}\n" + deck_tail()


# runs

def simulate(name, text, folder):
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    print(f"model: simulating {name}", file=sys.stderr)
    result = subprocess.run(
        ["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
        timeout=SIMULATION_MINUTES * 60)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FitError(f"ngspice {name} ended with code {result.returncode}")
    for line in (result.stdout + result.stderr).splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower():
            raise FitError(f"ngspice {name}: {line.strip()}")


def verilog_number(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    value = float(value)
    if not math.isfinite(value):
        raise FitError(f"model parameter {value} is not finite")
    return f"{value:.12e}"


def write_fit(parameters, path):
    with open(path, "w") as handle:
        handle.write(f"# itadeg model parameters fitted at {os.environ.get('SIGNOFF_CORNER', '?')}, "
                     "written by benches/model.py\n")
        for name, value in parameters.items():
            handle.write(f"{name} = {verilog_number(value)}\n")


def read_fit(path):
    if not os.path.isfile(path):
        raise FitError(f"{path}: no such file")
    parameters = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            match = re.fullmatch(r"([A-Z][A-Z0-9_]*) = (\S+)", line)
            if not match:
                raise FitError(f"{path}:{number}: not a parameter line: {line!r}")
            try:
                value = float(match.group(2))
            except ValueError:
                raise FitError(f"{path}:{number}: not a number: {match.group(2)!r}")
            parameters[match.group(1)] = int(value) if match.group(1) == "NOISE" else value
    missing = [name for name in ("GAIN", "A3", "VOS", "POLE_HZ", "VN") if name not in parameters]
    if missing:
        raise FitError(f"{path}: missing {', '.join(missing)}")
    return parameters


def run_model(parameters, folder, record, quiet=False):
    binary = os.path.join(folder, "model.vvp")
    overrides = [f"-Ptb_itadeg.{name}={verilog_number(value)}" for name, value in parameters.items()]
    command = ["iverilog", "-g2012", "-o", binary, *overrides, *MODEL_SOURCES]
    if not quiet:
        print(f"model: compiling {' '.join(command)}", file=sys.stderr)

    # iverilog drops a bad override with a message and still builds
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    if result.returncode != 0 or result.stdout.strip() or result.stderr.strip():
        raise FitError(f"iverilog: {result.stdout}{result.stderr}".strip())
    result = subprocess.run(
        ["vvp", "-n", binary, f"+record={record}"], capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or "wrote" not in result.stdout:
        raise FitError(f"Icarus run failed: {result.stdout}{result.stderr}")


def measure(folder):
    simulate("dc", dc_deck(), folder)
    vin, vout = read_columns(os.path.join(folder, "dc_out.txt"), 2)
    static = fit_cubic(vin, vout)

    simulate("ac", ac_deck(), folder)
    frequency, magnitude = read_columns(os.path.join(folder, "ac_out.txt"), 2)
    pole = fit_pole(frequency, magnitude)

    simulate("noise", noise_deck(), folder)
    _, density = read_columns(os.path.join(folder, "noise_out.txt"), 2)
    if density.size != 1 or not density[0] > 0:
        raise FitError("noise record must hold one positive density")
    noise = float(density[0])

    parameters = {
        "GAIN": static["gain"], "A3": static["a3"], "VOS": static["vos"],
        "POLE_HZ": pole, "VN": noise, "NOISE": 0, "VCM": VCM,
        "VDD": float(os.environ["SIGNOFF_VDD"]),
    }
    write_fit(parameters, os.path.join(folder, FIT_NAME))
    record = os.path.join(folder, "model_out.txt")
    run_model(parameters, folder, record)
    model = thd_fft.thd(*thd_fft.read_record(record))

    # the model as it ships: its header values, noise off, with the same stimulus
    record = os.path.join(folder, "model_header_out.txt")
    run_model({"HEADER": 1, "NOISE": 0, "VCM": VCM, "VDD": parameters["VDD"]}, folder, record)
    shipped = thd_fft.thd(*thd_fft.read_record(record))

    simulate("thd", thd_deck(), folder)
    transistor = thd_fft.thd(*thd_fft.read_record(os.path.join(folder, thd_fft.RECORD_NAME)))

    return static, pole, noise, model, shipped, transistor


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.environ.get("SIGNOFF_NETLIST"):
        print("model: run through signoff (SIGNOFF_DIR and SIGNOFF_NETLIST unset)", file=sys.stderr)
        return 2

    try:
        static, pole, noise, model, shipped, transistor = measure(folder)
        delta = thd_delta(model["thd_dbc"], transistor["thd_dbc"])
        header_delta = thd_delta(shipped["thd_dbc"], transistor["thd_dbc"])
    except (FitError, thd_fft.RecordError, subprocess.SubprocessError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"model: cubic fit residual {static['residual'] * 1e3:.4f} mV", file=sys.stderr)
    print(f"gain_db = {20.0 * math.log10(static['gain']):.5f}")
    print(f"pole_hz = {pole:.6g}")
    print(f"a3 = {static['a3']:.6g}")
    print(f"vos_mv = {static['vos'] * 1e3:.5f}")
    print(f"vn_nv = {noise * 1e9:.4f}")
    print(f"thd_dbc = {model['thd_dbc']:.3f}")
    print(f"thd_transistor_dbc = {transistor['thd_dbc']:.3f}")
    print(f"thd_delta_db = {delta:.3f}")
    print(f"thd_header_dbc = {shipped['thd_dbc']:.3f}")
    print(f"thd_header_delta_db = {header_delta:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
