# itadeg

itadeg is a current-feedback instrumentation amplifier for the bridge-sensor front end of an industrial transmitter chip on IHP SG13G2. It gives 20.0 dB of differential gain, set by a ratio of rppd resistors, and drives a 20 kohm, 2 pF differential ADC sampling load with its output common mode at 0.31 VDD. It runs from 3.0 to 3.6 V over -40 to 105 C on the 3.3 V sg13_hv devices, and EN takes 3.3 V logic.

Each input drives a PMOS flipped voltage follower (FVF), and the two followers force the input difference across R1. A matched copy of the current in each follower's shunt device passes through a folded common-gate cascode into the R2 load, and isolated NMOS source followers drive the ADC. Every block is drawn from the kit's PCells by a short klayout.db script and checked with DRC, LVS and extraction, and every figure below is simulated on the extracted blocks. The datasheet, `doc/datasheet.md`, gives the pins, every row, the plots, the layouts, the SystemVerilog model and each block's hand calculation.

## Block diagram

```
                ┌──────────────────────────────────────┐  GP GN   ┌─────────────────┐
  INP, INN ───▶ │ itadeg_core                          │ ───────▶ │ itadeg_transfer │
                │ MIP MIN, M2 M2C M3 M4 M5 CY per side │          │ M6 M6C M7 M8    │
                │ R1, R2P R2N, power-down switches     │ ◀─────── │ bandwidth MIMs  │
                └──────────────────────────────────────┘  OP ON   └─────────────────┘
                                       │ OP ON       │ MID                 ▲ VCMFB
                                       ▼             ▼                     │
                              ┌───────────────┐  ┌────────────────────┐    │
                              │ itadeg_output │  │ itadeg_cmfb        │ ───┘
                              │ MF1 .. MF4    │  │ RS, pair, replica, │
                              └───────────────┘  │ CM capacitor       │
                                 │ OUTP OUTN ──▶ └────────────────────┘
                                 ▼
                             to the ADC

  EN ───▶ itadeg_bias ───▶ VBN VBNF VBP VBN2 VBN3 ENI ENB (to every block)
```

## Main figures

Each figure is the worst over the four corners of the sign-off: typical (tt, 3.3 V, 27 C), slow (ss, 3.0 V, -40 C, wcs), fast (ff, 3.6 V, 105 C, bcs) and slow_hot (ss, 3.0 V, 105 C, bcs). They come from `signoff run signoff/itadeg.toml` with all five blocks extracted (capacitance only). The datasheet repeats them with the command for each.

| Row | Limit | Worst | At |
|---|---|---|---|
| Differential gain at 1 kHz | 19.5 to 20.5 dB | 19.94 dB | slow |
| Typical gain | 19.9 to 20.1 dB | 19.97 dB | typical |
| -3 dB bandwidth into the load | at least 2 MHz | 3.65 MHz | slow |
| THD at 10 kHz, 1 Vpp, CM 1.0 to 1.6 V | at most -60 dBc | -75.3 dBc | slow, CM 1.0 V |
| THD over 40 mismatch samples | at most -60 dBc | -73.4 dBc | slow, CM 1.0 V |
| Gain change over CM 1.0 to 1.6 V | at most 0.3 dB | 0.022 dB | slow_hot |
| Input noise at 100 kHz | at most 30 nV/rtHz | 19.4 nV/rtHz | slow_hot |
| SNR at 1 Vpp, output noise 1 kHz to 500 MHz | at least 56 dB | 58.0 dB | fast |
| Input offset sigma, 40 samples | at most 4 mV | 0.70 mV | typical |
| Supply current | at most 1.2 mA | 1.07 mA | typical |
| Follower and CM loop phase margins | at least 55 deg | 69.3 deg | slow, follower pair CM |
| Supply current with EN at VIL or open | at most 1 uA | 0.22 uA | fast, 3.6 V, VIL |
| Model THD against the transistors | at most 3 dB | 0.09 dB | slow |

## Using it

You need ngspice (with the OSDI models of the kit), the ihp-sg13g2 kit under `$PDK_ROOT`, KLayout, Magic and Netgen, Icarus Verilog, Python 3 with numpy, pytest, matplotlib and the klayout module, and `signoff`. signoff is the project's sign-off tool: it runs every bench at every corner, checks each drawn block with DRC, LVS and extraction, and holds each figure to its limit. Its last line decides, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list, `signoff/pending`, which CI prints. The output block's configuration ends `SIGNOFF OPEN` today: its LVS stands there with a reason that starts with 'tool:', because signoff stops on the isolation boxes, and its extraction check, which compares the project's extracted netlist with the schematic, stands in.

| Command | What it does |
|---|---|
| `make gds` | Draws every block from `layout/itadeg_BLOCK.py` into `build/layout/` and builds the output block's own extraction. |
| `make sim` | Runs every bench at one corner through `signoff sim` (`CORNER=slow`, `fast` or `slow_hot`, default `typical`). |
| `make mc` | Runs the fixed-seed mismatch benches. |
| `make layout` | Draws and checks every block (`signoff run signoff/itadeg_BLOCK.toml` and the project's rule script), then the ac bench on the extracted circuit. |
| `make crossings` | Runs the shortest bench of each block at the crossings of the operating ranges, outside CI. |
| `make model` | Fits the SystemVerilog model at one corner and holds its THD against the transistors. |
| `make datasheet` | Writes `doc/datasheet.md` and its plots from the last sign-off runs, running those that are missing first. |
| `make check` | The test command: the project's tests (`pytest tests`), `signoff run` on every configuration in `signoff/` and the rule script on every drawn block. |

`.ci/run` installs what is missing, draws the blocks and runs `make check`.

The design review of the plan and the circuit is `doc/design_review.rst`, and the design failures met so far, with their causes and fixes, are in `doc/design_notes.md`.
