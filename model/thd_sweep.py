"""Model THD against output amplitude"""

import argparse
import os
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model  # noqa: E402
import thd_fft  # noqa: E402

# differential output amplitudes, up to the full scale the cubic was fitted over
AMPLITUDES_VPP = [0.05, 0.1, 0.2, 0.3, 0.5, 0.7, 0.85, 1.0]


def sweep(parameters, amplitudes=AMPLITUDES_VPP):
    rows = []
    with tempfile.TemporaryDirectory() as folder:
        for vpp in amplitudes:
            # each input leg moves by VD/4, so the output swings GAIN*VD peak to peak
            run = dict(parameters, NOISE=0, VD=vpp / parameters["GAIN"])
            record = os.path.join(folder, "sweep_out.txt")
            model.run_model(run, folder, record, quiet=True)
            result = thd_fft.thd(*thd_fft.read_record(record))
            rows.append((vpp, result["fund_vpp"], result["thd_dbc"]))
            print(f"thd_sweep: {vpp:.2f} Vpp, THD {result['thd_dbc']:.2f} dBc", flush=True)
    return rows


def plot(rows, path, context):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    figure = Figure(figsize=(6.4, 4.0), dpi=100)
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    axes.semilogx([row[1] for row in rows], [row[2] for row in rows], "o-", color="tab:blue")
    axes.set_title(f"THD at 10 kHz against output amplitude, model, {context}")
    axes.set_xlabel("Differential output (Vpp)")
    axes.set_ylabel("THD (dBc)")
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    figure.savefig(path, dpi=100)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweep the fitted model's THD over the output amplitude.")
    parser.add_argument("fit", help="model_fit.txt written by the model bench")
    parser.add_argument("--corner", default="typical", help="corner of the fit, named in the title")
    parser.add_argument("--png", help="plot to write")
    parser.add_argument("--csv", help="table to write")
    options = parser.parse_args(argv)

    try:
        parameters = model.read_fit(options.fit)
        rows = sweep(parameters)
    except (model.FitError, thd_fft.RecordError, OSError) as error:
        print(f"thd_sweep: {error}", file=sys.stderr)
        return 1

    if options.csv:
        with open(options.csv, "w") as handle:
            handle.write("target_vpp,fund_vpp,thd_dbc\n")
            for row in rows:
                handle.write(f"{row[0]:.3f},{row[1]:.5f},{row[2]:.3f}\n")
        print(f"thd_sweep: wrote {options.csv}")
    if options.png:
        plot(rows, options.png, options.corner)
        print(f"thd_sweep: wrote {options.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
