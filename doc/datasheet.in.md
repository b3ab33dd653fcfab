# itadeg datasheet

itadeg is a fully differential current-feedback instrumentation amplifier for a bridge-sensor front end on IHP SG13G2. It gives 20.0 dB of differential gain, set by a ratio of rppd resistors, and drives a 20 kohm, 2 pF differential ADC sampling load with its output common mode at 0.31 VDD. It runs from 3.0 to 3.6 V over -40 to 105 C and is built only from the kit's 3.3 V devices (sg13_hv_nmos, sg13_hv_pmos), rppd resistors and MIM capacitors.

Each input drives a PMOS flipped voltage follower (FVF). The two followers hold the input difference across the resistor R1, and the shunt device M2 of each follower carries the resulting current. A matched copy of that current, from M2C, passes through a folded common-gate cascode into the load resistors R2, and isolated NMOS source followers drive the ADC. The gain is 2·R2/R1·A_OUT, where A_OUT is the loss of the output followers into the load. R1 is three rppd units and each half of R2 is sixteen, so 2·R2/R1 is 10.67 and A_OUT brings it to 20.0 dB. EN passes a Schmitt trigger with a pull-down, so 3.3 V logic drives it at any supply and an open pin disables the amplifier. When EN is low every current stops and both outputs are clamped to VSS once VDD is up. While VDD ramps they are not held: they rise before the clamps take hold, and a fast ramp briefly enables the amplifier.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V |
| VSS | ground | substrate |
| INP, INN | input | bridge, common mode 1.0 to 1.6 V, ±50 mV differential full scale |
| OUTP, OUTN | output | 1 Vpp differential into 20 kohm and 2 pF across the pair, common mode 0.31 VDD |
| EN | input | 3.3 V CMOS (VIH 2.4 V, VIL 0.8 V at every supply), weak pull-down; high enables, low or open cuts every current and clamps both outputs to VSS once VDD is up. While VDD ramps the outputs are not held: they rise before the clamps take hold, and a fast ramp briefly enables the amplifier. |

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

| Block | Function |
|---|---|
| itadeg_core | both follower loops (MIP or MIN, M2, M3, M4, M5 and CY per side), the gain copy M2C and the R1 and R2 array |
| itadeg_transfer | folded common-gate cascode: the G sinks M6 and M6C, the cascode M7, the O sources M8 and the MIMs across OP and ON that set the bandwidth |
| itadeg_cmfb | output common-mode loop: sense resistors, PMOS pair, a load resistor to the M6C replica and the CM capacitor at the R2 midpoint |
| itadeg_output | ADC driver: MF1 and MF2 in isolated p-wells with their sinks MF3 and MF4 |
| itadeg_bias | constant-gm reference with start-up, the enable buffer (pull-down, Schmitt trigger, ENI and ENB) and the tracking cascode lines VBN2 and VBN3 |

## Operating conditions

| Parameter | Range |
|---|---|
| Supply VDD | 3.0 to 3.6 V |
| Temperature | -40 to 105 C |
| Input common mode | 1.0 to 1.6 V |
| Differential input | ±50 mV full scale (1 Vpp at the output) |
| Source impedance | 1 kohm per leg (bridge) |
| Load | 20 kohm and 2 pF across OUTP and OUTN |
| EN | VIH 2.4 V, VIL 0.8 V, or open for off |
| Corners of the sign-off | typical (tt, 3.3 V, 27 C), slow (ss, 3.0 V, -40 C, wcs), fast (ff, 3.6 V, 105 C, bcs), slow_hot (ss, 3.0 V, 105 C, bcs) |

## Results

Every figure in this section comes from `signoff run signoff/itadeg.toml` at the four corners above. Every bench simulates the whole amplifier with all five blocks extracted from their layouts (capacitance only), which the Source column calls "extracted". Magic extracts four of them. The output block's isolation boxes are beyond Magic, so its netlist comes from the kit's KLayout LVS deck with Magic's wiring capacitance added (`layout/itadeg_output_extract.py`). Only the wiring between the blocks is ideal until the blocks are assembled into one macro. Rows of the model are tagged "model" and were fitted at each corner on the same netlists. Where gives the worst corner, with its input common mode, supply, parameter or mismatch sample where the row has them. The command repeats the worst figure on its own.

{{results}}

The stretch rows gate nothing.

{{stretch}}

## Drawn blocks

Each block is drawn by a short klayout.db script from the kit's PCells (`layout/itadeg_BLOCK.py`, sharing `layout/drawing.py`) and has a configuration of its own (kind analog), which runs DRC, LVS and extraction and holds one row of that block at the four corners. The areas below are the blocks' own. Their sum is the area of the amplifier before the blocks are assembled.

{{areas}}

{{block_rows}}

The output block's LVS stands in signoff/pending with a reason that starts with "tool:": the sign-off tool stops on the schematic's isolbox, which it does not know as a device of the kit. Its extraction check compares the project's extracted netlist with the schematic instead, and passes.

## Start-up, enable and overload

The bias starts by itself from any supply ramp between 1 µs and 1 ms. The startup bench holds 20 mV at the input, ramps the supply at each of those rates, toggles EN and dips VDD to 1.5 V, and checks the reference, the start-up injector and the output common mode after each event. It holds the first settled output against ten times the input and each later one against the first, so a follower loop left stuck by any event shows. When EN falls, the reference and every branch stop, OUTP, OUTN, O and G are clamped to VSS, X and F are held low and Y high, so the bridge that stays live on INP and INN drives no current into the amplifier. The powerdown bench holds EN low for 510 µs with the bridge at both ends of the common-mode range and then raises EN. Within 20 µs the reference and the output common mode are back.

EN is buffered on VDD by a Schmitt trigger whose long input devices keep its own current at VIL to a fraction of a microamp, and a 0.5u/40u pull-down holds an open pin low. It switches on near 1.7 to 2.1 V and off near 1.0 to 1.3 V over the corners and supplies (rows enable_threshold_rise and enable_threshold_fall), so a 3.3 V logic output with VIH of 2.4 V and VIL of 0.8 V drives it at any supply. The enable bench checks both levels and the open pin at VDD 3.0 and 3.6 V: at VIH the gain, supply and output common mode are those of EN at VDD, and at VIL or open the supply stays below 1 µA with both outputs clamped. The pull-down takes a few microamps from the logic that drives EN high.

An input beyond full scale clips the output but leaves the output common mode in place, because the G sinks take the largest current that M2C gives at twice full scale with M7 still on. The overload bench holds twice full scale of each sign.

{{startup}}

## Crossings

The specification's ranges also allow fast devices in the cold and slow devices at high supply, which none of the four corners covers. `make crossings` runs the shortest bench of each block there, with the extracted blocks, and ten mismatch samples for the output common mode. The THD run at the crossings uses input common mode 1.0 V, the worst level at the corners.

| Crossing | Process | VDD | Temperature | Passives |
|---|---|---|---|---|
| ff_cold_high | ff | 3.6 V | -40 C | wcs |
| ff_cold_low | ff | 3.0 V | -40 C | wcs |
| ff_hot_low | ff | 3.0 V | 105 C | bcs |
| ss_cold_high | ss | 3.6 V | -40 C | bcs |

{{crossings}}

## Plots

The gain, spectrum and noise plots come from the typical corner of the sign-off run with the extracted blocks. `make datasheet` draws them with `doc/plots.py` from the records that the ac, thd and noise benches write, and the layout pictures with `layout/plot_blocks.py` from the GDS files.

![Differential gain against frequency](gain.png)

![Output spectrum of the THD run at 1 Vpp](thd_spectrum.png)

The input-referred noise is flat at {{white_nv}} nV/√Hz above a few hundred kilohertz and rises as 1/f below its corner at {{flicker_khz}} kHz, where flicker and white noise carry equal power. A bridge signal sits near DC, where flicker noise of the input PMOS and the sinks dominates: integrated from 0.1 to 10 Hz the input noise is {{low_band_typical_uv}} µV rms at typical and {{low_band_worst_uv}} µV rms at {{low_band_worst_corner}} (noise bench, `.noise` from 0.1 Hz, extracted). If you need the noise at low frequency, take it from this spectrum and not from the white figure of the model. A sampling ADC folds the whole noise band into its own, so the snr_wideband row above integrates the output noise from 1 kHz to 500 MHz; the bandwidth capacitors across OP and ON hold it at or above 56 dB.

![Input-referred noise density from 100 Hz to 10 MHz](noise.png)

![Layout of itadeg_core](itadeg_core_layout.png)

![Layout of itadeg_transfer](itadeg_transfer_layout.png)

![Layout of itadeg_cmfb](itadeg_cmfb_layout.png)

![Layout of itadeg_output](itadeg_output_layout.png)

![Layout of itadeg_bias](itadeg_bias_layout.png)

## SystemVerilog model

`model/itadeg.sv` is a real-valued model for chip simulations in Icarus Verilog (`iverilog -g2012`). Its ports are those of the cell, all of type real: VDD, VSS, INP, INN, EN, OUTP and OUTN. Every update step it forms the input difference vin = INP - INN + VOS + vn, where vn is white noise of density VN from a seeded normal source, applies the static curve GAIN·vin + A3·vin³ and passes the result through one pole at POLE_HZ. The outputs are that difference split about VSS + 0.31·(VDD - VSS). With EN below half the supply both outputs sit at VSS. The parameters sit in the module's header, so you override them per instance. The header holds the typical fit of the table below, and the row model_header_thd holds the model with those values within 3 dB of the transistor THD at typical. At another corner, pass that corner's fit.

| Parameter | Meaning | Unit |
|---|---|---|
| GAIN | differential gain | V/V |
| A3 | third-order term of the static curve | V/V³ |
| VOS | input offset | V |
| POLE_HZ | the one pole | Hz |
| VN | white input noise density | V/√Hz |
| NOISE | 0 turns the noise source off | |
| SEED | seed of the noise source | |
| STEP_NS | update step, 5 ns by default | ns |

The model bench (`make model CORNER=...`, or `signoff sim signoff/itadeg.toml model --corner ...`) fits these parameters from simulations of the blocks at one corner. GAIN, A3 and VOS come from a cubic fit to a DC sweep of the differential input over ±50 mV at the THD bench's tolerance, POLE_HZ from the -3 dB point of an AC run and VN from .noise at 100 kHz. It then drives the model in Icarus with the THD bench's stimulus, noise off, takes its THD with the same FFT as the THD bench, runs the transistor THD at the same corner and prints the distance. VOS reads zero because the sign-off's corners carry no mismatch. Take the offset from the offset row above (sigma over 40 samples) when you need a spread.

{{model}}

The model's THD against output amplitude, swept with the typical fit in Icarus by `model/thd_sweep.py`, is a model figure. Such a sweep on the transistors is too long for CI. The cubic was fitted over ±50 mV of input, so the sweep stops at the 1 Vpp full scale. Above it the model knows nothing of the overload of R1 and M2.

{{sweep}}

![Model THD against output amplitude](model_thd_amplitude.png)

{{blocks}}

## How the technique was adapted to 3.3 V devices

Flipped-voltage-follower current feedback comes from low-voltage bulk CMOS at 1.2 to 1.8 V, where the follower's drain drives the gate of its shunt device directly and every device shares the substrate or one well. On the sg13_hv devices at 3.0 to 3.6 V four changes were needed. The figures from the body bench are `signoff sim signoff/itadeg.toml body --corner typical`, schematic, single devices at the design's currents.

**The folded drain.** In the classic follower the input device's drain sits at the shunt gate, VDD - VSG2. To stay saturated the input device then needs its gate above VDD - VSG2 - |VTP|, which is 1.4 V at 3.0 V supply and 2.0 V at 3.6 V (hand calculation with VSG2 near 0.9 V and |VTP| near 0.7 V). That lies above most of the 1.0 to 1.6 V input range. The drain is therefore folded into the low node F, held near 0.55 V by the sink M4, and the common-gate device M3 carries the loop signal up to Y.

**Wells tied to the sources.** Each input half sits in its own n-well tied to its source X. With the well on VDD, as in a shared-well layout, the body bench reads VSG of {{well_vsg_low}} V at input CM 1.0 V and {{well_vsg_high}} V at 1.6 V, against {{tied_vsg}} V with the well on the source at every CM. The extra 0.3 to 0.45 V would push X above the headroom of M2 at the top of the CM range, and its CM dependence would move the follower's operating point over the range.

**Isolated output followers.** MF1 and MF2 sit in isolated p-wells (isolbox) with the body on the source. With the body on the substrate, the body bench reads gmb/gm = {{gmb_gm}} and {{vgs_extra_mv}} mV more VGS, which would close the output headroom at 3.0 V. Simulated into the ADC load at its own source voltage, one follower gives {{follower_iso}} V/V with the body on the source and {{follower_sub}} V/V with it on the substrate, {{follower_sub_db}} dB.

**Tracking cascode bias.** The constant-gm reference holds gm near 1/RB, so currents move with 1/(β·RB²) and overdrives with 1/(β·RB). Over the four corners the sinks' overdrive moves by about 0.6 to 1.7 times its typical value (hand calculation from the mobility and rppd spread). A fixed gate on M3 and M7 would either push the sinks into triode at slow_hot or waste F's and G's headroom at slow. VBN2 and VBN3 come from replica sinks with diode-connected common-gate devices, so F follows the sink's saturation voltage: the bias bench reads F = {{fold_low_v}} V at {{fold_low_corner}} and {{fold_high_v}} V at {{fold_high_corner}} (`signoff run signoff/itadeg.toml`, bias bench, extracted blocks).
