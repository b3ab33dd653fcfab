Design review
=============

The plan was reviewed by reading, before design work, against the specification.
Each finding below names a concrete failing case, its severity, the fix taken into
the design (or the reason for none) and the bench and row or test that covers it.
Rows named here are those of ``signoff/itadeg.limits.toml`` and the project's own
rows in ``signoff/itadeg.toml``. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The constant-gm reference moves currents by 0.53 to 1.84 times and
       overdrives by 0.58 to 1.68 times over corners, so margins checked at
       fixed currents were checked at the wrong values.
     - high
     - Every saturation margin is checked at the corner's overdrive and every
       linearity budget at the corner's current. The slow_hot corner is part of
       every run.
     - Every row at typical, slow, fast and slow_hot, and the crossing runs
       before the corners closed (``make crossings``, table in the design
       notes).
   * - 2
     - At the fast corner the sinks M4 and M6, sized for 0.5 V of overdrive,
       leave saturation against F and G, and M7 then passes only part of the
       signal current. The loss moves with the swing.
     - high
     - VBN2 and VBN3 come from replica branches in itadeg_bias (a diode at the
       density of M3 and M7 on an rppd resistor carrying a bias current), so F
       and G track the overdrive. The sinks run below 0.3 V of overdrive at
       typical, and M6 is drawn at l=4u to hold gds6 below 1% of gm7.
     - ``transfer`` bench, own row ``transfer_gds`` (gds6/gm7 at most 0.01 at
       every corner); rows ``gain`` and ``cm_range`` at fast and slow_hot.
   * - 3
     - At the slow corner the output followers drop to 57 to 71 uA while the
       load still draws 25 uA peaks, so THD lands near -60 dBc.
     - high
     - 200 uA per follower at typical. R2/R1 is set for the resulting A_OUT.
     - Row ``thd`` at every corner and at CM 1.0, 1.3 and 1.6 V, and the
       crossing ff, -40 C, wcs (``make crossings``).
   * - 4
     - With R1 of two units, 2 R2/R1 is a whole number, and the gain either
       misses or keeps only 0.2 dB of margin.
     - medium
     - R1 is three units and each R2 half sixteen (2 R2/R1 = 10.67).
     - Row ``gain`` at every corner; own row ``gain_typical`` (within 0.1 dB of
       20.0 dB at typical).
   * - 5
     - At ff, 3.0 V, 105 C and at slow_hot the output bottoms below the
       saturation voltage of MF3 and MF4, and O peaks near the limit of M8.
     - medium
     - MF3 and MF4 run near 0.27 V of overdrive and M8 near 0.22 V at typical.
       The own row ``headroom`` measures VDS against VDsat of every
       signal-path device at the positive peak of full scale (finding 25).
     - Rows ``thd`` and ``function`` at slow_hot, the crossing ff, 3.0 V,
       105 C (``make crossings``), and the own row ``headroom``.
   * - 6
     - At slow_hot with CM 1.6 V and the positive peak, M2 carries 137 uA with
       little VSD left. Hot binds, not cold.
     - medium
     - MIP and MIN at gm/ID near 14, M2 and M2C near 0.15 V of overdrive.
     - Row ``thd`` at CM 1.6 V at slow_hot; row ``cm_range`` at slow_hot.
   * - 7
     - An HD3 of -72 dBc is 126 uV on a 0.5 V peak, below the error that default
       tolerances allow, so THD would pass or fail on numerics.
     - medium
     - One THD method: reltol 1e-5, maximum step T/2000, two periods settled,
       FFT over exactly four periods (first eight, until the design notes
       showed both equal within 2e-6 dB on the extracted circuit),
       rectangular window. The model's THD is taken the same way with its
       noise off, and its third-order term comes from a DC sweep at the same
       reltol.
     - ``thd`` bench; the linear resistor case in ``tests/cases`` whose floor
       must read below -100 dBc (``tests/test_thd_fft.py``); row
       ``model_thd`` at every corner (``model`` bench).
   * - 8
     - At the slow corner the start-up row passes with the start-up injector
       still on, and no bench checks a loop stuck in a wrong state, an EN
       toggle or a supply dip.
     - medium
     - Two-sided window of 2 to 40 uA on the reference current, and own rows on
       the injector, the output CM and the differential output after each
       ramp, after an EN toggle and after a VDD dip to 1.5 V.
     - ``startup`` bench; rows ``startup``, ``startup_injector``,
       ``startup_cm`` and ``startup_diff`` at every corner and every ramp.
   * - 9
     - A noise current on one side reaches the input through R1/2, gamma is
       near 0.9 and HV flicker at 100 kHz is high, so the first noise budget
       was low.
     - low
     - Budget recomputed. The sink M4, whose current noise enters M1 directly,
       is drawn at 384 um2.
     - Row ``noise`` at every corner.
   * - 10
     - The kit's AVT is 7.0 mV um for HV NMOS and 4.5 mV um for HV PMOS, not 5
       for both.
     - low
     - Offset budget recomputed.
     - Row ``offset``, 40 fixed-seed samples at typical.
   * - 11
     - The drawn core held only MIP, MIN and the resistors. The shunt device M2,
       the fold M3 to M5 and CY stayed schematic, so DRC, LVS and extraction
       could all pass with no layout of the follower loops, and the wiring at
       Y, X and F was never extracted.
     - medium
     - itadeg_core holds both follower loops and M2C (per side the input
       halves, M2, M2C, M3, M4, M5, CY and the power-down switches) with R1
       and the R2 array. FPD/FP and FND/FN are separate core pins joined at
       the top level, where the loops bench breaks them.
     - ``signoff/itadeg_core.toml`` (DRC, LVS, extraction, row ``core_gain``);
       every bench of ``signoff/itadeg.toml`` on the extracted core.
   * - 12
     - With 2 pF from each output to VSS the output CM loop kept 43 to 46
       degrees at every corner (31.5 degrees with 4 pF at typical).
     - high
     - 5.4 pF MIM from the R2 midpoint MID to VSS, which carries the common
       mode only. The crossover moved from 23 to 28 MHz down to about 9 MHz.
       O carries no added load.
     - Own row ``cm_loop_grounded`` (1 pF and 4 pF from each output) and
       ``stability_cm`` at every corner.
   * - 13
     - At rest the output CM sat +22 mV from 0.31 VDD at slow and -20 mV at
       fast, 12 mV sigma over 40 samples, one sample beyond 50 mV.
     - medium
     - M6 is the same device on the same line as M4, and M6C carries M8 less
       M5 (four PMOS units), set by a replica in itadeg_cmfb that VCMFB rests
       on. The sense pair has a mirror load with a 3.6 kohm resistor to the
       replica, about 136 uS per side against 50 uS before.
     - ``cmerr`` bench, own row ``cm_accuracy`` (every one of 40 samples within
       30 mV at typical, slow and fast).
   * - 14
     - A high-gain load on the sense pair makes VCMFB a second slow pole below
       the crossover, and loading O to cover it would pull the differential
       pole under 2 MHz.
     - high
     - Moderate gain only (the resistor load doubles a plain mirror), with the
       VCMFB pole near 11 MHz. A 42-square load was tried and dropped the
       margin to 41 degrees.
     - Rows of 12 and 13, ``stability_cm``, ``bandwidth``.
   * - 15
     - With EN low the outputs floated from 1 V to 3.5 V and most nodes had
       no DC path.
     - high
     - OUT, O and G are clamped to VSS, X and F held low and Y high. Both ends
       of the input PMOS go to VSS together, so no switch pair holds a device
       whose gate sits on the live bridge across a voltage.
     - ``powerdown`` bench, own rows ``powerdown_output``,
       ``powerdown_supply`` (at input CM 1.0 and 1.6 V),
       ``powerdown_wake_bias`` and ``powerdown_wake_cm``.
   * - 16
     - The followers share R1, which carries nothing in their common mode, so
       that mode has about 4 dB more loop gain than one follower alone. Both
       loops broken at once showed a phase that rose from DC (two open-loop
       poles in the right half plane): M6 and the output sinks coupled G and
       OUT into VBN, which also biased the F sinks M4.
     - medium
     - M4 has a bias line of its own (VBNF), and M6 shares it behind a 52 kohm
       filter so that a mismatch between bias lines still cancels at G. The
       loops bench reads a margin past +180 degrees correctly
       (``tests/test_loops.py``).
     - Own rows ``stability_fvf_pair_cm`` and ``stability_fvf_pair_dm``.
   * - 17
     - A resistance in series with R1 outside the follower loops moves the gain
       by 0.0043 dB per ohm, and C-only extraction does not show it.
     - medium
     - Each R1 terminal is a star point: the M2 drain and the input half
       sources land on it on separate wires, so only the via stack under the
       star carries the signal current.
     - Hand calculation in the design notes; one RC extraction of the
       ac bench at typical outside CI.
   * - 18
     - The startup failure at ff, -40 C, wcs listed before did not reproduce
       on the current circuit.
     - low
     - The crossing runs were made and the note corrected.
     - Crossing table in the design notes (``make crossings``).
   * - 19
     - ``transfer_gds`` left out M6C, whose gds was more than half of M6's.
     - low
     - The row holds gds6 + gds6c against gm7, and M6C is drawn at l=4u.
     - Own row ``transfer_gds`` at every corner.
   * - 20
     - Input noise is near 100 nV/rtHz at 1 kHz, a 1/f corner near 30 kHz,
       while the bridge signal sits near DC; the specification holds only
       100 kHz.
     - note
     - Stated in the datasheet with its noise plot, which marks the corner
       (31 kHz at typical). The chopped mode is the remedy.
     - Noise plot of the datasheet from the noise bench's spectrum, 100 Hz to
       10 MHz (``make datasheet``).
   * - 21
     - Over 10 mismatch samples at slow, CM 1.0 V, the worst THD was -68.4 dBc
       against -72.9 dBc nominal, from an HD2 that the symmetric circuit
       cancels.
     - low
     - M4 and M6 at ten units, so M2 runs at 80 uA and the R1 current moves it
       by less, and M7 at twice the width (60u), so G follows the signal
       current less.
     - Own rows ``thd_mismatch`` (-60 dBc) and ``thd_mismatch_stretch``
       (-70 dBc) at slow, CM 1.0 V, now over 40 samples (finding 27).
   * - 22
     - At VDD 3.6 V, EN driven to 2.7 V left the amplifier off while it drew
       72 uA, and EN at 3.0 V at fast left it half biased, because EN drove
       PMOS switch gates directly. A floating EN was undefined.
     - high
     - EN goes through a Schmitt trigger on VDD with long input devices and a
       0.5u/40u pull-down, and two inverters give ENI and ENB, which drive
       every switch. The thresholds sit near 1.0 to 1.3 V falling and 1.7 to
       2.1 V rising over the corners and supplies.
     - ``enable`` bench at VDD 3.0 and 3.6 V, own rows ``enable_vih_gain``,
       ``enable_vih_supply``, ``enable_vih_cm``, ``enable_vil_supply``,
       ``enable_vil_output``, ``enable_open_supply`` and
       ``enable_open_output``; ``bias`` bench, rows
       ``enable_threshold_rise`` (at most 2.4 V) and
       ``enable_threshold_fall`` (at least 0.8 V).
   * - 23
     - The bandwidth was 25 to 28 MHz against a 2 MHz row, and a sampling ADC
       folds in the whole band: 959 uV rms to 500 MHz, so 51.3 dB for 1 Vpp.
     - medium
     - Two 22u x 22u MIMs across OP and ON, with their plates swapped, set a
       differential pole that the CM loop does not see, so the bandwidth
       sits near two times the row at slow and near three times at fast.
     - Own row ``snr_wideband`` (at least 56 dB from 1 kHz to 500 MHz) at
       every corner; rows ``bandwidth``, ``stability_cm`` and
       ``cm_loop_grounded``.
   * - 24
     - ``startup_diff`` read a symmetric circuit at zero input, so it could
       not fail.
     - medium
     - The start-up bench holds 20 mV at the input through every event. The
       first settle is held against ten times the input and each later one
       against the first.
     - Own row ``startup_diff``; ``tests/test_startup.py`` with a stand-in
       whose one side sticks after the EN toggle, and one whose gain is off
       from power-up, both of which fail the figure.
   * - 25
     - Figures that did not come from what they named: the follower gain with
       body effect taken at VSB = 0, the bias bench loaded by the first
       circuit's replicas, this table's notes on the crossings and a row
       ``core_gm`` that does not exist, an unmeasured headroom claim, and
       about 85 fF at Y that the extraction counts beside the models.
     - medium
     - The body bench simulates both followers into the load at their own
       VSB. The bias bench wires the other four blocks to the bias lines.
       Entries 1, 3, 5 and 11 are corrected. The headroom is a row, read
       from replica devices held at the circuit's node voltages so that it
       works on extracted netlists. The double count at Y stays, and the
       design notes say that the extracted loop figures carry it.
     - ``body`` and ``bias`` benches; own row ``headroom`` (at least 0.1 V
       at every corner, CM 1.0 and 1.6 V, positive peak of full scale);
       ``tests/test_headroom.py``.
   * - 26
     - The loop break FPD-FP and FND-FN was an ideal top-level wire between
       pins about 50 um apart inside the core.
     - medium
     - FPD and FP leave the core on its left edge 2 um apart, FND and FN on
       its right edge 4 um apart, so the top level's join is a strap of a
       few microns. Its length and capacitance are in the design notes.
     - Loops rows on the extracted core; the assembled macro will extract
       the strap.
   * - 27
     - One of 20 mismatch samples at slow, CM 1.0 V read -69.81 dBc against
       the -70 dBc stretch, from threshold mismatch between M2 and M2C.
     - low
     - M2 and M2C at 240u/3u (720 um2 each, 1.5 times the former area) at
       the same width. No source degeneration (entry 31).
     - Own rows ``thd_mismatch`` and ``thd_mismatch_stretch`` on 40 samples
       at slow, CM 1.0 V.
   * - 28
     - At 1.5 to 2 times full scale M2C delivered more than the G sinks took,
       M7 cut off, and the output CM sat far below its rest value.
     - low
     - The G sinks carry 160 uA (M6 of ten units, M6C of six), and M8 80 uA,
       so M7 keeps about 15 uA at twice full scale at slow.
     - ``overload`` bench, own row ``overload_cm`` (at most 50 mV from rest
       with twice full scale held, each sign, every corner).
   * - 29
     - Two layout runs at once raced on a fixed file name in the shared
       temporary folder.
     - medium
     - Each layout script gets a temporary folder of its own run under
       build/ before it loads the PCells (``layout/drawing.py``).
     - ``tests/test_layout_scripts.py`` draws two blocks at once, and the
       same block twice at once.
   * - 31
     - Source degeneration of M2 and M2C does not fit the headroom at
       slow_hot, CM 1.6 V, and would take 10 dB from the follower loop gain.
     - high
     - No degeneration. The copy's threshold mismatch is cut with area
       (entry 27), and no resistance sits in M2's path.
     - Own row ``headroom``; rows ``cm_range`` and ``thd`` at CM 1.6 V at
       slow_hot.
   * - 35
     - A Schmitt input NMOS at minimum length draws several microamps at VIL
       and 105 C.
     - medium
     - The Schmitt trigger's input devices are 1u/20u (NMOS) and 1u/8u
       (PMOS), with 1u/40u and 1u/8u feedback devices, which keeps the
       supply at VIL near 0.2 uA at fast.
     - Own row ``enable_vil_supply`` (at most 1 uA at VIL, VDD 3.0 and
       3.6 V, every corner).
   * - R1
     - The model's header defaults (gain 9.96, a3 -0.10 V/V³, pole 28 MHz)
       put its THD 24.8 dB from the transistors at typical.
     - medium
     - The header holds the typical fit.
     - Own row ``model_header_thd`` at typical.
   * - R2
     - The datasheet said EN low or open clamps both outputs to VSS, but while
       VDD ramps they rise first, and a fast ramp briefly enables the
       amplifier.
     - low
     - The datasheet narrows the claim to VDD being up and says so.
     - None: a change to the text alone.
