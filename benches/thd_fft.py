"""THD from a transient record"""

import math
import os
import sys

import numpy as np

FREQUENCY = 10e3
PERIODS = 4
HARMONICS = 9
RECORD_NAME = "thd_out.txt"

# Sample times may carry the writer's rounding, so spacing is compared to this fraction of a step.
SPACING_TOLERANCE = 1e-3


class RecordError(ValueError):
    pass


def read_record(path, columns=2):
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no such file")

    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                # allow one header line of vector names
                if not rows and number == 1:
                    continue
                raise RecordError(f"{path}:{number}: not a number: {line.strip()!r}")
            if len(values) != columns:
                raise RecordError(f"{path}:{number}: expected {columns} columns, found {len(values)}")
            rows.append(values)

    if not rows:
        raise RecordError(f"{path}: no samples")
    return tuple(np.array(rows).T)


def window(time, value, frequency=FREQUENCY, periods=PERIODS):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise RecordError("time and value must be 1-D and of equal length")
    if time.size < 3:
        raise RecordError(f"record too short: {time.size} samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise RecordError("record holds a non-finite sample")

    # check uniform spacing
    steps = np.diff(time)
    step = (time[-1] - time[0]) / (time.size - 1)
    if step <= 0 or np.max(np.abs(steps - step)) > SPACING_TOLERANCE * step:
        raise RecordError("samples are not uniformly spaced in time")

    # whole samples per period
    per_period = 1.0 / (frequency * step)
    samples = round(per_period)
    if samples < 2 or abs(per_period - samples) > SPACING_TOLERANCE:
        raise RecordError(f"sample step {step:.6g} s does not divide the period {1 / frequency:.6g} s")

    # keep the last periods
    count = periods * samples
    if time.size < count:
        raise RecordError(
            f"record too short: {time.size} samples, {periods} periods need {count}")
    return time[-count:], value[-count:]


def thd(time, value, frequency=FREQUENCY, periods=PERIODS, harmonics=HARMONICS):
    time, value = window(time, value, frequency, periods)
    count = value.size
    if periods * harmonics >= count // 2:
        raise RecordError(f"{count} samples cannot resolve harmonic {harmonics}")

    # rectangular window, one-sided amplitudes
    spectrum = np.abs(np.fft.rfft(value)) * 2.0 / count
    fundamental = spectrum[periods]
    if not fundamental > 0:
        raise RecordError("no fundamental in the record")

    bins = [periods * order for order in range(2, harmonics + 1)]
    power = float(np.sum(spectrum[bins] ** 2))
    ratio = max(power / fundamental**2, 1e-40)
    return {
        "thd_dbc": 10.0 * math.log10(ratio),
        "fund_vpp": 2.0 * float(fundamental),
        "harmonics_dbc": [
            20.0 * math.log10(max(spectrum[index] / fundamental, 1e-20)) for index in bins
        ],
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        path = argv[0]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], RECORD_NAME)
    else:
        print("thd_fft: give a record file or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    print(f"thd_fft: reading {path}", file=sys.stderr)
    try:
        time, value = read_record(path)
        result = thd(time, value)
    except RecordError as error:
        print(f"thd_fft: {error}", file=sys.stderr)
        return 1

    for order, level in enumerate(result["harmonics_dbc"], 2):
        print(f"thd_fft: HD{order} {level:.2f} dBc", file=sys.stderr)
    print(f"thd_dbc = {result['thd_dbc']:.4f}")
    print(f"fund_vpp = {result['fund_vpp']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
