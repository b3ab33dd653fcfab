# Design notes

Each entry is a design failure met while building itadeg, with its cause and fix.
Figures are from the schematic unless stated otherwise.

## AC benches biased at zero supply

The first ac run read -248 dB of gain. The supply and EN sources were pure PWL
sources, whose value at t = 0 (0 V) sets the operating point of an AC, noise or
DC analysis. The ac, cmrange, noise, offset and transfer decks now give each
such source a DC value as well (`dc {vdd} pwl(...)`), so the operating point is
taken at full supply while a transient still sees a real edge.

## Signal current lost at G

With the G sink M6 at l=2u, gds6/gm7 read 1.07% at typical
(`signoff sim signoff/itadeg.toml transfer --corner typical`), above the 1%
that the design review sets. M6 is now drawn at l=4u with the same W/L, which
gives 0.53% to 0.70% over the four corners.

## Input noise from the F sink

The first `noise` run gave 21.3 nV/rtHz at typical. The per-device summary of
`.noise` showed the sink M4 on top, with 10.4 nV/rtHz input-referred per side
(flicker 8.5, thermal 5.3), because its current noise enters M1 directly. M4
was then drawn at 96u/4u (384 um2, same W/L), which gave 18.2 nV/rtHz at typical
and 20.2 at slow_hot on the first circuit. M4 is now 120u/4u (480 um2, ten
units), and the figure is 17.5 nV/rtHz at typical and 19.4 at slow_hot
(`signoff sim signoff/itadeg.toml noise --corner typical`, and `--corner
slow_hot`, extracted core). The same summary shows the three rppd units of R1
contributing their thermal noise (3.3e-8 V/rtHz at the output each at typical,
first circuit).

## Common-mode loop phase margin

The first `loops` run gave 16.5 to 25.8 degrees on the output common-mode loop,
against 55. The loop crossed at 33 to 38 MHz, above a pole near 20 MHz at
VCMFB, where a 6u/2u diode was loaded by a wide sense pair (40u) and two
12u/2u M6C gates. The sense pair is now 8u/1u, which lowers the loop's
gain-bandwidth, and the diode and M6C are 3u/1u and 6u/1u (same 1:2 ratio),
which moves the VCMFB pole up. With the sense and divider resistors in rppd
the margin is now 65.2 to 68.6 degrees over the four corners, with the follower
loops at 68.4 to 69.2 degrees (`make check`, schematic, first circuit). The
loop was rebuilt later, as the entries below on the grounded load and the
common-mode accuracy describe.

## Bench measurements that read wrong

- ngspice keeps the vectors of a finished analysis in its own plot, so a
  value kept with `let` before the next `ac` is gone afterwards. The cmrange
  deck keeps its running values in `set` variables.
- ngspice reports `.noise` spectra in V/rtHz, not V^2/Hz. The noise deck reads
  `inoise_spectrum` directly. A stand-in amplifier with a known 10 kohm input
  resistor in `tests/cases` checks the reading.
- A transient that stops at its first step leaves an empty plot on which
  `meas` returns 0. The startup deck ends the run with an error when the last
  time point is short of the stop time.
- In the loops deck, `>` inside a `let` line is output redirection in ngspice.
  The comparisons are written as `gt`, `lt`, `ne` and `le`.
- Tian's injection read wrong values unless the voltage source's + terminal is
  on the probed net and the current source injects into that same net. The
  loops deck keeps that wiring, and the known-answer loops in `tests/cases`
  (about 60 and 40 degrees) check it.
- ngspice drops `$` variables from a `.control` section that sits in an
  included file, so the loops control code stays in the deck, and its test
  copies that block out of it.

## Isolbox at zero bias in the cold fast crossing

An earlier note recorded a startup transient that failed at t = 0 at the
crossing ff, -40 C, wcs, 3.6 V, on a false operating point of the kit's isolbox
model. The run does not reproduce. `signoff sim benches/crossings.toml startup
--corner ff_cold_high --at tramp=1u,100u,1m` starts at every ramp, on the
current circuit and on the first circuit (its commit checked out in a separate
work tree), with and without `rshunt=1e12` in the options. The reference reads
7.64 uA and the output CM 17 mV from 0.31 VDD on the first circuit. No cause
was found for the earlier record, so it is withdrawn rather than explained.

## Operating point of the cmrange bench at slow

At the slow corner the operating point at CM 1.4 V failed (a singular matrix at
an internal node of an rppd unit of R1, then failed gmin and source stepping).
ngspice fell back to a transient operating point, which settled in the
zero-current state of the reference, and the bench read -461 dB of gain. The
sign-off options now add `rshunt=1e12`, a 1 Tohm conductance from every node to
ground, with which the operating point converges by gmin stepping at every CM
level and corner. The AC, noise, DC and THD benches also set
`optran 1 1 1 0 0 0`, so a failed operating point now voids the run instead of
falling back.

## Follower pair common mode through a shared bias line

With both follower loops broken at once in phase (`loops`, pm_pcm_deg), the
return ratio's phase rose from DC instead of falling, reached +235 degrees at
the 24 MHz crossover and read as a margin of 415 degrees. A transient kick of
2 uA into both F nodes settled within 1.5 us, so the closed loop was stable,
but only by encircling -1 twice: the open loop had two poles in the right half
plane. Making each bias line ideal in turn showed VBN as the path. The G sinks
M6 and the output sinks MF3 and MF4 coupled G and OUT into VBN, which also
biased the F sinks M4, so the pair's common mode closed a positive loop through
the output CM loop. M4 now has a line of its own, VBNF (a two-unit diode), and
M6 shares it behind a 52 kohm rppd filter so that a mismatch between the
lines still cancels at G. The phase now falls from DC, and the pair's common
mode reads 62.7 degrees at typical (`signoff sim signoff/itadeg.toml loops
--corner typical`, extracted core).

## Loop margin read past +180 degrees

The loops deck took the margin as 180 degrees plus the phase at crossover,
which gives 415 degrees for a phase that has risen past +180 and would pass
any minimum. A phase that rises from DC now has its margin taken as its
distance past +180 degrees. `tests/test_loops.py` checks both cases on a loop
with two right-half-plane poles, one that crosses over past +180 (51.7
degrees) and one that falls short (-5.8 degrees).

## Output CM loop with grounded load

With 1 pF and 4 pF from each output to VSS, pm_cm_deg read 54.1 and 31.5
degrees at typical, against 66.4 with the load across the pair only
(`signoff sim signoff/itadeg.toml loops --corner typical --at cgnd=1p,4p`,
schematic). The crossover sat at 23 to 28 MHz, set by the sense gm over the
capacitance at O, and the followers loaded with 4 pF added about 35 degrees of
lag there. A 5.4 pF MIM from MID, the R2 midpoint, to VSS now gives a zero near
5.5 MHz behind the R2 halves and brings the crossover to about 9 MHz. MID
carries no differential signal, so O is not loaded. The single MIM is close to
the largest the kit allows (rule MIM.g, 5625 um2).

Two other steps were tried. A 42-square load resistor at VCMFB with 1.35 pF
there and a second 5.4 pF at MID doubled the loop gain, but the VCMFB pole fell
below the crossover and the margin fell to 58.7 degrees at fast with 4 pF (40.7
degrees without the VCMFB capacitor), so it was dropped. A 6u/8u mirror load on
the sense pair cost about 7 degrees (70.4 at fast with 4 pF); 4u/4u gave 77.3
with the same mismatch.

## Output CM accuracy

The first cmerr runs gave a worst sample of 51.8 mV at slow, sigma 13 mV, with
17 of 40 samples beyond 30 mV (`signoff sim signoff/itadeg.toml cmerr --corner
slow --samples 40`, schematic). M6C's 20 uA came from the CMFB tail through a
2:1 mirror, while G needs M8 less M5 plus M4 less M6, and the diode load gave
the loop about 50 uS per side. M6 is now the same device as M4 on the same
line, M6C carries four PMOS units set by a replica (xmr, xmrp) that VCMFB rests
on, and the sense pair has a mirror load with a 3.6 kohm resistor to the
replica (about 136 uS per side).

Giving M4 its own line (the follower pair entry above) first brought the worst
sample back to 34.1 mV at fast, sigma 7.8 mV, because the two bias diodes and
their PMOS feeds no longer matched across G: eight units per side moved
together. With M6 on VBNF behind the filter, sigma fell to 2.3 to 2.7 mV. About
1.0 mV of every nominal figure is the divider ratio 9/29 (0.3103).

## Output conductance at G with M6C

Holding gds6 + gds6c against gm7, as the review asked, read 0.0099 at typical
and 0.0112 at slow with M6C at 6u/1u (`signoff sim signoff/itadeg.toml transfer
--corner slow`, schematic). M6C is now 48u/4u at the density of M6. At the
crossing ff, 3.0 V, -40 C, wcs the figure still read 0.0099, so M7 is now 60u/1u
with its replica diode in the bias block at 10u/1u, which keeps G where it was.
That gives 0.0075 at the same crossing and 0.0073 at slow.

## THD over mismatch at slow

Over 10 fixed-seed samples at slow, CM 1.0 V, the worst THD was -69.2 dBc
(`signoff sim signoff/itadeg.toml thd --corner slow --at vcm=1.0 --samples
10`, extracted core) against the stretch target of -70 dBc. Runs with the
kit's mismatch switched off (`mm_ok=0`) one group at a time, in a copy of the
cells, showed the input pair and M2 with M2C as the two sources, each worth
about 2 dB at the worst sample. At the slow corner M2 carried 34 uA against the
+/-25 uA of R1 current, so its square law left an HD2 that only the symmetric
circuit cancelled.

- Attempt 1: M4 and M6 at ten units (M2 and M2C at 80 uA, supply +80 uA). The
  worst sample read -70.5 dBc on the schematic.
- Attempt 2: as 1, with output followers of twice the width (300u). The worst
  sample read -71.9 dBc on the extracted core, but A_OUT rose and the typical
  gain read 20.09 dB (C-only) and 20.11 dB (RC extraction), past the own row
  of 19.9 to 20.1 dB, so it was not kept.
- Attempt 3: as 1, with M7 at 60u for the crossing above and the followers
  back at 150u. The worst sample reads -71.6 dBc on the extracted core and the
  typical gain 19.985 dB.

Attempt 3 is the design. The supply current at typical is now 1.02 mA
(`signoff sim signoff/itadeg.toml supply --corner typical`, extracted core).

## Circuit fault hidden by the extracted core

The planted fault that drew one M2C at half width patched the core's schematic.
Once the core was simulated from its layout, the patch no longer reached the
netlist, and `signoff run signoff/itadeg.toml --only faults` reported that no
item of spec:function_typical went from pass to fail. The circuit fault now
sits in itadeg_transfer, which stays schematic (M7 of one side with its gate on
VBNG), and the layout has a fault of its own (the input wells reached from the
drain strips), which the lvs check of `signoff/itadeg_core.toml` catches.
A fault patch holds the lines around its change, so it has to be made again
whenever those lines change: the first CI run after M7 was widened stopped with
the transfer patch rejected (`patch exited with 1`), and the patch was remade
from the current cell.

## Wiring resistance of R1 and R2

The extraction in CI is capacitance only, so the wiring resistance at the ends
of R1 and R2 is worked out here from the kit's technology LEF (Metal1 0.135
ohm/sq, Metal2 to Metal5 0.103 ohm/sq, 22 ohm for each contact and 20 ohm for
each Via1 to Via4 cut). Only the part that carries the signal current of R1
outside the follower loops moves the gain, by 0.0043 dB per ohm.

| end | path from the star or pin to the rppd head | ohm |
|---|---|---|
| R1 at XP | 32 Via1 and 32 Via2 cuts under the star plate, Metal1 head | 1.3 |
| R1 at XN | 10 Via1 and 10 Via2 cuts, 1.7 squares of Metal1 to the head | 4.2 |
| R2 link, each of 15 per half | two sites of 8 Via1 cuts, about 8 squares of Metal2, Metal1 risers | 6.3 |
| R2 at OP, ON and MID | 1.7 squares of Metal1 from the pin to the head | 0.2 |

R1 then carries 5.5 ohm of wiring in series (2.0 kohm of rppd, -0.024 dB) and
each R2 half about 95 ohm (10.7 kohm, +0.077 dB), so the wiring adds about
+0.05 dB to the gain. Magic's RC extraction (`signoff sim` of a copy of the
configuration with `parasitics = "rc"` on the core, outside CI) gives 20.003 dB
at typical against 19.985 dB with capacitance only, +0.018 dB. Its via
resistance is lower than the LEF's 20 ohm a cut. The first layout had four-cut
vias on the R2 links (11 ohm a link by the same count) and read +0.049 dB.

## Extracted loads against the schematic estimates

The core's schematic carried estimated wire loads of 20 to 60 fF. The
extraction of the drawn core gives 120 fF at X, 215 to 222 fF at Y, 36 to 40 fF
at FPD and FND, 30 fF at G and 11 to 12 fF at F. About 85 fF of each Y figure
and 35 fF between INP and X is not wiring: the kit's Magic rules charge
poly-over-NWell capacitance under every gate channel, which the device models
already hold, so the extracted netlist counts it twice. The follower loops
read 72.7 degrees at typical on the extracted core against 71.5 on the
schematic (the added capacitance at Y lowers the crossover), and the pair's
common mode 62.7 against 61.2 (`signoff sim
signoff/itadeg.toml loops --corner typical`, with and without `--schematic`).

## Figures below the unit check

`signoff sim` reported the power-down supply current (0.7 nA at typical) and the
output CM error after wake-up (below 1.6 mV at fast) as "not measured", because
a figure far below its limit looked like one printed without its unit prefix.
The powerdown, startup and cmerr benches list such figures under `as_printed`.

## Crossings

Before the corners were closed, the shortest bench of each block was run at the
crossings of the specification's ranges that the four sign-off corners leave
out, with the core extracted (`make crossings`, which then ran `signoff sim
benches/crossings.toml BENCH --corner NAME` for each bench and corner). Passives run against the
transistors: high-resistance passives with fast devices, low-resistance ones
with slow devices.

| figure (bench) | ff, 3.6 V, -40 C, wcs | ff, 3.0 V, -40 C, wcs | ff, 3.0 V, 105 C, bcs | ss, 3.6 V, -40 C, bcs |
|---|---|---|---|---|
| reference current, uA (bias) | 7.64 | 7.39 | 13.65 | 10.68 |
| F and G, V (transfer) | 0.46, 0.50 | 0.44, 0.48 | 0.69, 0.75 | 0.53, 0.58 |
| sinks' gds against gm7 (transfer) | 0.0073 | 0.0075 | 0.0057 | 0.0067 |
| follower margin, deg (loops) | 71.7 | 72.0 | 73.0 | 71.4 |
| pair common and differential mode, deg (loops) | 62.4, 74.0 | 62.5, 74.3 | 62.8, 74.7 | 62.0, 73.3 |
| output CM loop margin, deg (loops) | 88.6 | 89.2 | 86.3 | 85.5 |
| output CM against 0.31 VDD, mV (cmerr) | 2.5 | 2.6 | 0.5 | 1.6 |
| transient gain, dB (function) | 19.97 | 19.96 | 20.00 | 20.03 |
| reference after every ramp, uA (startup) | 7.64 | 7.39 | 13.65 | 10.68 |
| injector VGS, V (startup) | 0.022 | 0.015 | 0.008 | 0.016 |
| supply with EN low, uA (powerdown) | 0.0035 | 0.0022 | 0.014 | 0.0023 |
| THD at CM 1.0 V, dBc (thd) | -74.6 | -73.3 | -78.8 | -78.8 |

Every block works at every crossing and each figure holds its row's limit. The
first run of this table read 0.0099 for the sinks' gds against gm7 at ff,
3.0 V, -40 C, which led to the wider M7 in the entry on the output conductance
at G. The startup failure at ff, -40 C, wcs that an earlier note described does
not occur (the entry on the isolbox above).

Each of those calls emptied the bench's folder, so only the last crossing's
records remained and the table above was typed from the logs. `make crossings`
now runs every bench and crossing in one `signoff sim` call into
build/signoff/crossings (THD into build/signoff/crossings_thd), and the
datasheet's crossing table is generated from those runs.

## Model parameter dropped by Icarus

The first run of the model bench passed the fitted pole to `iverilog -P` as
Python's repr of a numpy float (`np.float64(28306668.7)`). iverilog printed
"invalid value specified for defparam", exited with 0 and built the model with
the default pole, so the run looked clean. Every parameter is now written as a
plain exponent number, and the bench fails when iverilog prints anything at
all.

## Model THD against the transistors

The model's static curve is a cubic fitted to a DC sweep of ±50 mV at the THD
bench's reltol of 1e-5, with the quadratic term fitted and dropped. The first
fit at each corner already met the row (`signoff sim signoff/itadeg.toml model
--corner C`, extracted core): the model's THD lay 0.06 dB from the transistors
at typical, 0.09 dB at slow, 0.04 dB at fast and 0.07 dB at slow_hot. The
transistor THD at 10 kHz is therefore set by the static curve, and the pole
near 28 MHz adds nothing measurable. The fit's largest residual is 3.4 uV at
slow, against a third-order deviation near 0.25 mV at full scale.

## Model header defaults

The header of `model/itadeg.sv` (and of its testbench) still held the values of
the model's first version: GAIN 9.96, A3 -0.10 V/V³, POLE_HZ 28 MHz and VN
17.5 nV/rtHz. The model bench passes every fitted parameter with `-P`, and the
model's tests set their own, so nothing ran the module with its defaults. The
model bench now also runs it with its header values (testbench parameter
HEADER, noise off), and the row model_header_thd holds that THD within 3 dB of
the transistors at typical. On the old header it read 24.80 dB: -104.05 dBc
against -79.25 dBc (`make model CORNER=typical`, all five blocks extracted),
since A3 was about a seventeenth of the fit and the pole 6.6 times the fitted
4.22 MHz. The header now holds the typical fit of that run (GAIN 9.9688, A3
-1.7242, POLE_HZ 4.2248 MHz, VN 17.51 nV/rtHz, VOS 0), and the same command
reads 0.073 dB.

## Flicker corner of the input noise

The noise spectrum from 100 Hz to 10 MHz (`signoff sim signoff/itadeg.toml
noise --corner typical`, extracted core) has its 1/f corner near 31 kHz, with
323 nV/rtHz at 100 Hz against a white floor of 15.5 nV/rtHz. The specification
holds the noise at 100 kHz only, which is met, but a bridge signal near DC sees
the flicker part. The model carries white noise only. The datasheet states the
corner, and a chopped input around the same core is the planned remedy.

## Model fault

A planted circuit fault must move a figure of the model. The chosen slip puts
the bodies of the output followers MF1 and MF2 on VSS, the default hookup of an
NMOS, while the isolation boxes stay. On a copy of the project the model bench
then fitted 18.47 dB at typical (`signoff sim signoff/itadeg.toml model
--corner typical`, extracted core), against 19.98 dB as built, so the row
model_gain (19.5 to 20.5 dB) fails. The fault sits in the output block, which
is still a schematic, so the extracted core does not hide it.

## Datasheet generator on its first runs

The first `make datasheet` stopped twice in the generator, both times on its
own reading. It required the crossing run of the bias bench to carry the
extracted core, but that bench holds the bias block alone, so only the
whole-circuit benches (function, cmerr, thd) are now checked for it. It then
took the corner as the first word of a row's place, which for the offset row
reads "typical," in "typical, sigma of 40 samples". The corner is now read up
to the first character that cannot be in a name, with a test on that place.

## Enable pin at logic levels

EN drove the gates of PMOS power-down switches directly, so any level below
VDD half-opened them: at VDD 3.6 V and EN at 2.7 V the reference was off while
the circuit drew 72 uA. EN now passes a pull-down (0.5u/40u, gate on VDD) and a
Schmitt trigger on VDD, and two static inverters give ENI and ENB, which drive
every switch. The trigger's devices are long (input NMOS 1u/20u, input PMOS
1u/8u, feedback NMOS 1u/40u and PMOS 1u/8u), which sets the thresholds by
ratio and limits the current at VIL. Run on the bias block alone with a slow
EN ramp (scratch deck, schematic), the thresholds were 1.03 to 1.27 V falling
and 1.72 to 2.07 V rising over every corner and both supply ends, and the block
drew 0.20 uA at EN = 0.8 V at fast, 3.6 V. The whole circuit reads 0.22 uA
there (`signoff sim signoff/itadeg.toml enable --corner fast --at vdd=3.6`,
extracted core).

## Bandwidth and wideband noise

The bandwidth was 25 to 28 MHz against a 2 MHz row, so a sampling ADC folded in
959 uV rms of output noise. Two 22u x 22u MIMs across OP and ON, plates
swapped, now set a differential pole that the CM loop does not see. With the
transfer block as a schematic, `signoff sim signoff/itadeg.toml ac` read 4.68
MHz at typical, 3.96 MHz at slow and 5.59 MHz at fast, and `noise` read a
wideband SNR of 58.7 dB at typical and 57.3 dB at slow_hot and fast (extracted
core). The longer M2 and M2C of the THD entry below then lowered the follower
pole, which brought slow to 3.65 MHz with an SNR of 60.8 dB there (extracted
core and transfer).

## Output common mode under overload

Held at twice full scale, the output CM moved 11.3 mV at slow but 69 mV at 2.3
times and 143 mV at 2.6 times (`signoff sim signoff/itadeg.toml overload
--corner slow --at over=2.3`, schematic), so M7 was at the edge of cut-off:
M2C carried 61 uA plus 46 uA of R1 current against 106 uA of sinks.

- Attempt 1: M6 at twelve units, two more than M4 on the same line, and M8 at
  eight. Overload read 0.6 mV at slow, but the output CM at rest moved to 10.5
  mV at typical and 17.5 mV at fast (`cmerr`, schematic). The two extra
  NMOS units at 4 um do not equal the two extra PMOS units of M8, so the CM
  loop corrected a systematic imbalance.
- Attempt 2: M6 back at ten units, M6C and its replica MR at six, so the
  replica again sets exactly what the balance at G needs. The CM at rest read
  0.9, 2.4 and 1.6 mV at typical, slow and fast, but the CM loop margin with
  4 pF from each output to VSS fell to 66.3 degrees at fast, because M6C and
  MR at 1.5 times the width raised the loop gain.
- Attempt 3: as 2, with the load resistor RL cut from 14 to 9 squares. The
  margin read 79.2, 82.4 and 83.4 degrees at fast, typical and slow with 4 pF,
  and the worst of 40 CM samples at slow 12.5 mV (schematic). This is the
  design.

## Copy mismatch and THD

Entry 27 of the review found one of 20 samples at -69.81 dBc at slow, CM 1.0 V.
The even-order copy error from a threshold mismatch between M2 and M2C grows
with dVT times the square root of W/L, so area helps only with the same W/L or
a longer device. 360u/3u (2.25 times the area, same W/L) halved the follower
loop's crossover to 10.7 MHz and cut the bandwidth to 4.08 MHz at typical.
240u/3u (1.5 times the area) keeps the crossover at 12.9 MHz and the bandwidth
at 4.30 MHz, and costs 0.05 V of M2's headroom at slow_hot, CM 1.6 V (0.34 V
left above VDsat). Over 20 samples with the same seeds at slow, CM 1.0 V
(`signoff sim signoff/itadeg.toml thd --corner slow --at vcm=1.0 --samples 20
--schematic`), the worst sample moved from -72.51 dBc with 240u/2u to -73.32
dBc with 240u/3u. The nominal figure had already moved from -73.8 to -75.5 dBc
with M7 at 80 uA. The rows now hold 40 samples.

## Loop joins at the core's edge

FPD and FP now leave the core on its left edge on Metal4, 2 um apart centre to
centre, and FND and FN on its right edge, 4 um apart. The top level's join is
then a Metal4 strap of about 2.8 um (P side) and 4.8 um (N side), 0.8 um wide,
near 0.2 and 0.3 fF by the kit's area and fringe figures. The FP and FN side
lanes that bring the fold nodes up to those pins add about 10 fF of wiring:
the extraction now gives 21.8 fF at FP and 42.6 fF at FPD, against 11 and 36
fF before, beside several hundred fF of junction at F.

## Extracted capacitance under the gates

About 85 fF of each Y figure and 35 fF between INP and X in the extracted core
are poly-over-well capacitance that the kit's Magic rules charge under every
gate channel, which the device models already hold. The figures of the loops
bench on the extracted core carry this double count, so they read the
crossover slightly low. The extraction is signoff's own and is not changed.

## Layout failures while drawing the blocks

- The transfer block's first draw failed LU.a: each M8 row is 20 um tall, and
  with the only n-well tie between the rows, the far edge of each row lay just
  over 20 um from it. An n-well tie beyond each gate bar mended it.
- The CMFB's first draw split the tail and replica sources into 10 um fingers
  to keep every P+ point near its well tie. Narrower fingers than the 20u/2u
  bias unit moved their current against the unit, and the output CM by 1.1
  mV at every corner. The block now uses the schematic's 20 um fingers with a
  second n-well tie under the gate bars.
- Widening the CMFB replica to six fingers put the VBP via at its last gate
  on the VR lane. The lane now runs just outside the PMOS row's well.
- Magic joined OUTP and OUTN to VSS in the output block, because each ptap1
  PCell carries a "sub!" text that Magic reads as a label, so the isolated
  p-wells became the substrate. The output block's extraction drops those
  texts from the flat copy that Magic reads for capacitance.
- The kit's KLayout LVS deck leaves each isolbox's nBuLay terminal on a net of
  its own, because the PCell's diode marker keeps the n-well ring out of the
  ties. The output block's extraction traces each ring to its metal net.
- The transfer block's sink row, redrawn for six M6C units with 12 um fingers
  throughout, first left the M6p drains open in LVS, because the G tracks ended
  at the pin lanes short of the drain lanes; the tracks now run out to them.
- With M6 in 12 um fingers against the 30 um fingers of M4 in the core, the
  narrow-width difference made M6 take a little more than M4 gives, and the
  output CM at rest moved from 1.5 to 7.4 mV at typical (`signoff sim
  signoff/itadeg.toml cmerr --corner typical --samples 0`, extracted blocks).
  M6 is now drawn in 30 um fingers like M4 (M6C in 18 um fingers), which
  brought it back to 1.8 mV and the block from 168 to 98 um wide.
- In that redraw the GP lanes of M6p and M7 landed 0.07 um apart on the GP
  track, and their Via3 cuts merged into shapes that failed V3.a and V3.b. M7
  now sits where its lane lies exactly over the M6p drain lane.
- The bias block's first LVS left VBN2 and VBN3 open, because their lanes
  landed at the gate-bar height of the 6 um devices while the 5 um replica
  diodes sit lower; each lane now lands on its own bar. DRC then found pSD.b
  and Gat.b 0.2 um short between the PMOS stack and the row above (the row
  moved up 0.3 um), and M2.d on via stacks over the 0.5 um strips of the long
  Schmitt and pull-down devices (the Metal2 was widened).

## Time step at the cold corner in the bias bench

While the bias block was drawn, the bias bench at slow stopped once with
"timestep too small" in the output block's isolation-box diode
(xoutput.xiso1), at the moment the EN ramp switched the Schmitt trigger. With
the block's extracted capacitances scaled by 0.9 to 1.1 it stopped in 2 of 22
runs, and the schematic block with its former wire loads never did. The drawn
block as committed runs at every corner and both supply ends (`signoff sim
signoff/itadeg.toml bias --corner slow`, extracted blocks). No cause in the
circuit was found, so this stays a numerical sensitivity of the isolbox model
at -40 C that a change of any block's netlist can bring back.

## Datasheet generator on the drawn blocks

The generator first read the output block as a schematic, because its
extracted netlist carries a title line ("* itadeg_output") after signoff's
header ("* itadeg_output, extracted by the project"), and the later line
replaced the earlier one. A block now counts as extracted when any of its
header lines says so, with a test of that case. It also judged the block
configurations by all five blocks, while each of their runs holds only its own
block as a netlist; each block's rows are now tagged by that block alone.

## THD record length

With all five blocks extracted the circuit holds 339 MOS instances, because the
extraction splits every finger, against about 110 in the schematics. One THD
run at slow then took 144 s on an idle machine and about 4 minutes with eight
runs at once, and the 52 THD runs of the sign-off (four corners at three input
CM levels, and 40 mismatch samples) took 215 of the 310 CPU-minutes of the
first whole run, which lasted 44 minutes. Recomputed from those records, the
THD over the first two or first four of the eight kept periods equals the
eight-period figure within 2e-6 dB at every corner and sample, because a
noiseless simulation needs no averaging and the rectangular window over whole
periods leaks nothing. The THD bench now keeps four periods after the two
settled ones (600 us in all), and its tolerance line selects the KLU solver,
which took another 10% off one run with the same output to 1e-9 V. The linear
divider in `tests/cases/thd_linear.sp` still reads -205 dBc.
