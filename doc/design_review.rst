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
     - Every row at typical, slow, fast and slow_hot. The crossing runs before
       the corners close are still to be made.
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
     - Row ``thd`` at every corner and at CM 1.0, 1.3 and 1.6 V. The crossing
       ff, -40 C, wcs is still to be run.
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
       At DC full scale every device keeps at least 0.25 V of VDS above its
       saturation voltage at the four corners (operating points read with
       ngspice's ``show`` in a one-off run that is not part of CI).
     - Rows ``thd`` and ``function`` at slow_hot. The crossing ff, 3.0 V, 105 C
       is still to be run.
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
       FFT over exactly eight periods, rectangular window. The model's THD is
       taken the same way with its noise off, and its third-order term comes
       from a DC sweep at the same reltol.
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
     - ``signoff/itadeg_core.toml`` (DRC, LVS, extraction, row ``core_gm``);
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
       (-70 dBc) over 10 samples at slow, CM 1.0 V.
