# itadeg

itadeg is a current-feedback instrumentation amplifier for the bridge-sensor front end of an industrial transmitter chip on IHP SG13G2. It gives 20.0 dB of differential gain, set by a ratio of rppd resistors, and drives a 20 kohm, 2 pF differential ADC sampling load with its output common mode at 0.31 VDD. It runs from 3.0 to 3.6 V over -40 to 105 C on the 3.3 V sg13_hv devices. Its datasheet, with every figure, the SystemVerilog model and each block's hand calculation, is `doc/datasheet.md`.

Each input drives a PMOS flipped voltage follower (FVF). The two followers force the input difference across R1, and the shunt device of each follower carries the resulting current. A matched copy of that current passes through a folded common-gate cascode into the R2 load, and isolated NMOS source followers drive the ADC. Each input PMOS sits in its own n-well tied to its source, and each output follower in an isolated p-well tied to its source, so neither loses gain to the body effect. The follower's drain is folded to a low node F because, at 3.0 V and above, the classic FVF would need an input above 1.4 V to keep the input device saturated.

A resistive-sense loop holds the output common mode. Its sink M6C is set at rest by a replica of the G balance, so the loop corrects nothing but mismatch, and it is compensated by a capacitor at the R2 midpoint, which carries the common mode only. With EN low every current stops, the outputs, O and G are clamped to VSS, X and F are held low and Y high.

## Block diagram

```
                ┌──────────────────────────────────────┐  GP GN   ┌─────────────────┐
  INP, INN ───▶ │ itadeg_core (drawn)                  │ ───────▶ │ itadeg_transfer │
                │ MIP MIN, M2 M2C M3 M4 M5 CY per side │          │ M6 M6C M7 M8    │
                │ R1, R2P R2N, power-down switches     │ ◀─────── │                 │
                └──────────────────────────────────────┘  OP ON   └─────────────────┘
                  FPD-FP and FND-FN    │ OP ON       │ MID                 ▲ VCMFB
                  joined at the top    ▼             ▼                     │
                              ┌───────────────┐  ┌────────────────────┐    │
                              │ itadeg_output │  │ itadeg_cmfb        │ ───┘
                              │ MF1 .. MF4    │  │ RS, pair, replica, │
                              └───────────────┘  │ CM capacitor       │
                                 │ OUTP OUTN ──▶ └────────────────────┘
                                 ▼
                             to the ADC

  EN ───▶ itadeg_bias ───▶ VBN VBNF VBP VBN2 VBN3 ENB (to every block)
```

The differential gain is 2·R2/R1·A_OUT, where A_OUT is the loss of the output followers into the load. R1 is three rppd units and each R2 half is sixteen, so 2·R2/R1 = 10.67.

## Results

Every figure below comes from `make check` (`signoff run signoff/itadeg.toml`) at the four corners of the specification: typical (tt, 3.3 V, 27 C), slow (ss, 3.0 V, -40 C, wcs), fast (ff, 3.6 V, 105 C, bcs) and slow_hot (ss, 3.0 V, 105 C, bcs). Every bench simulates the whole circuit with the core extracted from its layout (capacitance only) and the other four blocks as schematics, so the Source column says extracted core. signoff prints these rows as met "on the schematic" because those four blocks have no layout. Each command in the tables repeats a figure when you add `--corner` with the corner given. The worst corner is given where the row holds at every corner.

| Row | Limit | Typical | Worst | Worst at | Command | Source |
|---|---|---|---|---|---|---|
| Transient gain (function) | 19.5 to 20.5 dB | 19.98 dB | 19.95 dB | slow | `signoff sim signoff/itadeg.toml function` | extracted core |
| Gain at 1 kHz | 19.5 to 20.5 dB | 19.98 dB | 19.96 dB | slow | `signoff sim signoff/itadeg.toml ac` | extracted core |
| -3 dB bandwidth into the load | at least 2 MHz | 28.3 MHz | 27.5 MHz | slow | `signoff sim signoff/itadeg.toml ac` | extracted core |
| THD, 10 kHz, 1 Vpp, CM 1.0 to 1.6 V | at most -60 dBc | -77.8 dBc | -73.8 dBc | slow, CM 1.0 V | `signoff sim signoff/itadeg.toml thd` | extracted core |
| Gain change over CM 1.0 to 1.6 V | at most 0.3 dB | 0.015 dB | 0.025 dB | slow_hot | `signoff sim signoff/itadeg.toml cmrange` | extracted core |
| Input noise at 100 kHz | at most 30 nV/rtHz | 17.5 nV/rtHz | 19.4 nV/rtHz | slow_hot | `signoff sim signoff/itadeg.toml noise` | extracted core |
| Input offset sigma, 40 samples | at most 4 mV | 1.09 mV | | typical | `signoff sim signoff/itadeg.toml offset --samples 40` | extracted core |
| Supply current, idle | at most 1.2 mA | 1.02 mA | | typical | `signoff sim signoff/itadeg.toml supply` | extracted core |
| INP and INN follower phase margin | at least 55 deg | 72.7 deg | 72.3 deg | slow | `signoff sim signoff/itadeg.toml loops` | extracted core |
| Output CM loop phase margin | at least 55 deg | 89.7 deg | 86.2 deg | fast | `signoff sim signoff/itadeg.toml loops` | extracted core |
| Reference current after each ramp | 2 to 40 uA | 10.0 uA | 7.6 uA | slow | `signoff sim signoff/itadeg.toml startup` | extracted core |
| THD stretch | at most -70 dBc | -77.8 dBc | -73.8 dBc | slow, CM 1.0 V | `signoff sim signoff/itadeg.toml thd` | extracted core |
| Dynamic range, 1 kHz to 1 MHz (estimate) | at least 62 dB | 66.4 dB | 65.5 dB | slow_hot | `signoff sim signoff/itadeg.toml noise` | extracted core |
| Model THD against transistors | at most 3 dB | 0.06 dB | 0.09 dB | slow | `signoff sim signoff/itadeg.toml model` | model, fitted on the extracted core |

The project's own rows, from the design review:

| Row | Limit | Typical | Worst | Worst at | Command | Source |
|---|---|---|---|---|---|---|
| Typical gain near 20.0 dB | 19.9 to 20.1 dB | 19.98 dB | | typical | `signoff sim signoff/itadeg.toml ac` | extracted core |
| gds of both G sinks against gm7 | at most 0.01 | 0.0065 | 0.0073 | slow | `signoff sim signoff/itadeg.toml transfer` | extracted core |
| Start-up injector VGS after every event | at most 0.3 V | 0.013 V | 0.013 V | slow | `signoff sim signoff/itadeg.toml startup` | extracted core |
| Output CM against 0.31 VDD after every event | at most 50 mV | 1.4 mV | 2.8 mV | slow | `signoff sim signoff/itadeg.toml startup` | extracted core |
| Differential output at zero input after every event | at most 50 mV | below 1 nV | below 1 nV | every corner | `signoff sim signoff/itadeg.toml startup` | extracted core |
| Output CM loop margin, 1 pF and 4 pF from each output to VSS | at least 55 deg | 82.1 deg | 79.0 deg | fast, 4 pF | `signoff sim signoff/itadeg.toml loops --at cgnd=1p,4p` | extracted core |
| Output CM against 0.31 VDD, every one of 40 samples | at most 30 mV | 10.2 mV | 11.4 mV | slow | `signoff sim signoff/itadeg.toml cmerr --samples 40` | extracted core |
| Follower pair margin, common mode | at least 55 deg | 62.8 deg | 62.5 deg | slow | `signoff sim signoff/itadeg.toml loops` | extracted core |
| Follower pair margin, differential mode | at least 55 deg | 74.7 deg | 74.5 deg | slow | `signoff sim signoff/itadeg.toml loops` | extracted core |
| THD over 10 samples, slow, CM 1.0 V | at most -60 dBc | | -71.6 dBc | slow, sample 9 | `signoff sim signoff/itadeg.toml thd --corner slow --at vcm=1.0 --samples 10` | extracted core |
| THD over 10 samples, stretch | at most -70 dBc | | -71.6 dBc | slow, sample 9 | as above | extracted core |
| Each output with EN low, CM 1.0 and 1.6 V | at most 50 mV | below 0.1 uV | 0.8 uV | fast | `signoff sim signoff/itadeg.toml powerdown` | extracted core |
| Supply current with EN low, CM 1.0 and 1.6 V | at most 1 uA | 2.2 nA | 21.5 nA | fast, CM 1.6 V | `signoff sim signoff/itadeg.toml powerdown` | extracted core |
| Reference current 20 us after EN rises | 2 to 40 uA | 10.0 uA | 7.6 uA | slow | `signoff sim signoff/itadeg.toml powerdown` | extracted core |
| Output CM 20 us after EN rises | at most 50 mV | 2.4 mV | 4.0 mV | slow, CM 1.6 V | `signoff sim signoff/itadeg.toml powerdown` | extracted core |
| Reference current, bias block | 4 to 25 uA | 10.0 uA | 7.6 uA | slow | `signoff sim signoff/itadeg.toml bias` | schematic (bias block alone) |
| Gain of the fitted model | 19.5 to 20.5 dB | 19.98 dB | 19.96 dB | slow | `signoff sim signoff/itadeg.toml model` | model, fitted on the extracted core |

The core's own configuration, `signoff/itadeg_core.toml` (kind analog, the same four corners), passes DRC, LVS and extraction and holds the core's gain from the input difference to the R2 ends between 20.26 and 20.86 dB: 20.52 dB at typical, 20.51 dB at fast (`signoff sim signoff/itadeg_core.toml core`, extracted core). The ideal 2·R2/R1 is 20.56 dB.

At the fast and slow_hot corners the idle supply current is 1.44 and 1.45 mA (`signoff sim signoff/itadeg.toml supply --corner fast`, and `--corner slow_hot`, extracted core). The specification holds supply current at the typical corner only.

## Using it

You need ngspice (with the OSDI models of the kit), the ihp-sg13g2 kit under `$PDK_ROOT`, KLayout, Magic and Netgen, Icarus Verilog, Python 3 with numpy, pytest, matplotlib and the klayout module, and `signoff`. signoff is the project's sign-off tool. It runs every bench at every corner, checks the drawn core with DRC, LVS and extraction, and holds each figure to its limit. Its last line decides: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make sim` | Runs every bench at one corner through `signoff sim` and prints its figures. Set `CORNER=slow`, `fast` or `slow_hot` for the others (default `typical`). |
| `make mc` | Runs the fixed-seed mismatch benches: offset over 40 samples, the output common mode over 40 samples at typical, slow and fast, and THD over 10 samples at slow. |
| `make layout` | Draws the core from `layout/itadeg_core.py`, runs `signoff run signoff/itadeg_core.toml` (DRC, LVS, extraction and the core's own row), the project's rule script and the ac bench on the extracted core. |
| `make crossings` | Runs the shortest bench of each block at the crossings of the operating ranges, outside CI. |
| `make model` | Fits the SystemVerilog model at one corner (`CORNER=...`), runs it in Icarus Verilog against the transistor THD at the same corner and sweeps its THD over the output amplitude. |
| `make datasheet` | Writes `doc/datasheet.md` and its plots from the last sign-off runs, running those that are missing first. |
| `make check` | The test command: the project's own tests (`pytest tests`), then `signoff run` on every configuration in `signoff/` and the rule script on the drawn core. |

`.ci/run` installs what is missing, draws the core and runs `make check`.

## Blocks

| Cell | Devices | Function |
|---|---|---|
| itadeg_core | per side the input PMOS in two n-well halves, M2, M2C, M3, M4, M5 and CY, with R1 (3 units), R2P and R2N (16 units each), two dummies and the X, F and Y power-down switches | both follower loops, the gain copy and the resistor array, drawn |
| itadeg_transfer | per side M6, M6C, M7, M8, O and G clamps | folded common-gate cascode into R2 |
| itadeg_cmfb | RS1, RS2 with bypass, switched RD divider, PMOS pair with mirror load, load resistor to the M6C replica, CM capacitor at MID | output common-mode loop |
| itadeg_output | MF1, MF2 in isolboxes, MF3, MF4, output clamps | ADC driver |
| itadeg_bias | constant-gm reference (NMOS 1:4, rppd RB), start-up, enable inverter, power-down switches, VBNF line, VBN2 and VBN3 replicas | bias lines |
| itadeg | instances only | top level |

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V |
| VSS | ground | substrate |
| INP, INN | input | bridge, CM 1.0 to 1.6 V, ±50 mV differential full scale |
| OUTP, OUTN | output | 1 Vpp differential into 20 kohm and 2 pF, CM 0.31 VDD |
| EN | input | 3.3 V CMOS, high enables; low cuts every current |

The bias lines follow one convention. An sg13_hv_nmos of 6u/2u on VBN carries 10 uA, and so does an sg13_hv_pmos of 20u/2u on VBP. The F sinks M4 and, behind a 52 kohm filter, the G sinks M6 take VBNF, a line of their own, so that nothing the output stage couples into VBN reaches the follower loops. VBN2 and VBN3 bias the common-gate devices M3 and M7 so that F and G sit near 0.56 V and 0.60 V at typical and track the sinks' overdrive over corners. The constant-gm reference moves every current by 0.76 to 1.42 times over the four corners (`signoff sim signoff/itadeg.toml bias`).

## The drawn core

`layout/itadeg_core.py` draws itadeg_core from the kit's PCells with klayout.db into `build/layout/itadeg_core.gds`, 151 by 118 um. From the top: the PMOS block (M2 and M2C of both sides in one VDD well, each split in two halves and cross-coupled over two rows, with M5 at the ends), the input row (MIP and MIN halves in four n-wells in the order P N N P, each well tied to its own source), the rppd array (R1 at the centre, R2P and R2N interleaved about it, a dummy at each end), the NMOS row (M4 in P N N P, M3 and the switches outside) and the two loop capacitors. Each R1 end is a star point: the M2 drain and the source of each input half reach it on separate wires, so only the short via stack under the star carries the signal current of R1 outside the loops. The picture is made by `klayout -zz -r layout/plot_core.py`.

![itadeg_core layout](doc/itadeg_core_layout.png)

| Core pin | Description |
|---|---|
| VDD, VSS | supply and substrate |
| INP, INN | gates of the input halves |
| XP, XN | R1 ends, the star points (test points) |
| FPD, FND | drains of the input halves, joined to FP and FN at the top level |
| FP, FN | fold nodes, drains of M4 and sources of M3 |
| GP, GN | drains of M2C, to the transfer block |
| OP, ON | R2 ends, the integrating nodes of the output stage |
| MID | R2 midpoint, for the CM loop's capacitor |
| VBN | gates of M4 (the top level joins VBNF) |
| VBP, VBN2 | gates of M5 and M3 |
| EN, ENB | power-down switches |

## Benches

Every deck in `benches/` feeds INP and INN from VCM ± vd/2 through 1 kohm per leg, loads the outputs with 20 kohm and 2 pF across the pair and drives EN through a source with an edge. Transient decks ramp the supply. AC, noise and DC decks stop on a failed operating point rather than accept ngspice's transient fallback. Every bench of `signoff/itadeg.toml` simulates the whole circuit with the extracted core and the other blocks as schematics.

| Bench | Analysis | Figures |
|---|---|---|
| function | supply ramp, EN, 10 kHz sine of 100 mVpp | gain_db from the fundamental over two periods |
| ac | AC at CM 1.3 V | gain_db at 1 kHz, bw_hz |
| cmrange | AC at CM 1.0 to 1.6 V | gain_dev_db, the largest distance from the gain at 1.3 V |
| thd | transient at CM 1.0, 1.3, 1.6 V, post `benches/thd_fft.py` | thd_dbc, fund_vpp |
| noise | .noise with noiseless source resistors | vn_nv at 100 kHz, dr_db |
| offset | DC sweep of vd | vos_mv, the vd that zeroes the output |
| supply | transient, idle | idd_ma |
| startup | supply ramps of 1 us, 100 us and 1 ms, EN toggle, VDD dip to 1.5 V | ibias_ua, vgs_inject_v, cm_dev_mv, diff_mv |
| powerdown | full supply, EN low for 510 us, EN high | idd_off_ua, vout_off_mv, and 20 us after EN rises ibias_on_ua and cm_on_mv |
| loops | AC with Tian's double injection at FPD-FP, FND-FN and VCMFB, each alone and both follower breaks at once; `cgnd` from each output to VSS | pm_inp_deg, pm_inn_deg, pm_cm_deg, pm_pcm_deg, pm_pdm_deg |
| cmerr | operating point | cm_err_mv, the output CM's distance from 0.31 VDD |
| transfer | operating point | gds_sink_gm7, (gds6 + gds6c)/gm7 |
| bias | the bias block alone with its loads | ibias_ua, f_v, g_v, idd_ua |
| model | command bench `benches/model.py`: DC sweep, AC, .noise and THD of the whole circuit, the model in Icarus | gain_db, pole_hz, a3, vos_mv, vn_nv, thd_dbc of the model, thd_transistor_dbc and thd_delta_db |
| blocks | operating point and small-signal injections, run with `--schematic` by `make datasheet` | the device and node figures that `doc/handcalc.py` sets against its hand calculations |
| body | single devices with the body on the source and off it | VSG and VGS, gmb/gm |
| core | AC on the whole circuit for the core's own configuration (`signoff/itadeg_core.toml`), so the core's loops close and G, O and MID see the blocks they drive | gain_o_db, from the input difference to the R2 ends |

The THD method takes reltol 1e-5, a maximum step of T/2000, two settled periods and an FFT over exactly eight periods with a rectangular window. Its floor reads near -205 dBc on the linear resistor case in `tests/cases/thd_linear.sp`. Where the loop phase rises from DC, the loops bench takes the margin as the phase's distance past +180 degrees.

`layout/check_rules.py` measures two of the kit's rules on the drawn core, as the specification states them: every N+ area outside a well lies within 20 um of a substrate tie (LU.b), and the space beside wide lines on Metal1 to Metal5 and TopMetal2. It prints its worst figure for each rule and fails on a violation.

## Datasheet and model

`doc/datasheet.md` is the user guide: pins, operating conditions, every row with its worst corner and the command that made it, start-up and power-down, the crossing table, the plots, the SystemVerilog model and its fit at each corner, each block's figures against its hand calculation and how the technique was adapted to the 3.3 V devices. `make datasheet` generates it from `doc/datasheet.in.md` and the last sign-off runs.

`model/itadeg.sv` is the real-valued model (gain, one pole, third-order term, offset and white noise, with EN). `model/tb_itadeg.sv` drives it with the THD stimulus. The model bench fits it at each corner of the sign-off and holds its THD within 3 dB of the transistors.

See `doc/design_review.rst` for the review of the plan and of the first circuit, and `doc/design_notes.md` for the design failures met so far, the crossing table and the wiring resistance of R1 and R2. `signoff/pending`, which CI prints, lists what is still open.
