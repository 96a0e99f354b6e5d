Design review
=============

The plan was reviewed before any circuit existed, and again later by reading the
plan and the specification. Each finding below has a failing case, a fix, and the
test or run that covers it. A finding marked open has no covering run yet, and it
stands in ``signoff/pending`` until it has one.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Top-plate sampling stores the input on Ctot + Cp while each DAC step is
       Ci/(Ctot + Cp), so the coded range shrinks to about ±1.17 V. A 1.2 V sine
       clips and DC inputs at ±1.2 V leave 8 LSB of endpoint INL.
     - blocker
     - The sine runs at -0.5 dBFS and the DC inputs stay within ±1.14 V.
       ``sar10.measure`` refuses a sine record that holds code 0 or 1023. Cp was
       to be held under 2% of Ctot at ff_hot, and the first drawn array alone
       broke that budget (R23).
     - The project's row ``full_scale`` holds ``adc_dc.full_scale_v`` to at
       least 2.342 V at every corner. ``tests/test_measure.py`` refuses a
       clipped record. ``tests/test_model.py`` gives the model Cp = 2% and
       expects a coded range of 2.4 V/1.02, codes 0 and 1023 at ±1.18 V and a
       refused sine at 1.2 V.
   * - R2
     - The kit's MIM model is a bare capacitor, so the array alone gives exact
       ratios and no attenuation, and model and transistors disagree at the
       outer codes.
     - serious
     - The model takes each bit's top-plate step from a ``sar10_core`` run at the
       corner and seed, with SAMPLE low.
     - ``sar10.model_parameters`` steps every bottom plate of ``sar10_core``
       (extracted array) with the plates floating, and both the ``model`` bench
       and ``adc_dc`` build the model from those steps in their own run.
       ``model_agreement`` holds ``adc_dc.model_code_diff_lsb`` to 1 LSB at
       every corner, over the eight DC inputs with the outermost at ±1.14 V.
   * - R3
     - Reset held the switch in track with an empty boost capacitor, so the
       first DONE carried a stale code, and with EN low the boosted node leaks.
     - serious
     - In reset and with EN low, SAMPLE, UP, DN and COMP_CLK are 0 and the boost
       capacitor recharges with no clock. A six-cycle track precedes the first
       cycle 0.
     - ``tests/test_logic_cosim.py`` checks the reset values and the six track
       cycles. The logic bench (``logic_failures``) checks them after every reset
       and EN rise in Icarus, and the planted
       ``tests/faults/logic_first_track_short.patch`` breaks them. The reset
       test (``logic_reset``) fails on any unknown output bit after reset, and
       the planted ``tests/faults/logic_dout_not_reset.patch`` leaves 20.
       ``switch_startup`` starts from an empty boost capacitor through the
       reset sequence. ``adc_dc`` prints ``first_conversion_diff_lsb``.
       ``make crossings`` holds EN low for 1 ms at ff, 85 C
       (``doc/crossings.rst``).
   * - R4
     - A NAND latch after a PMOS-input StrongARM flips both outputs high within
       about 0.5 ns of the reset, at the edge where the logic samples.
     - serious
     - A NOR SR latch holds the decision through the whole reset half. CMP_P
       comes from the INN-side output.
     - ``comparator_delay`` prints the latch outputs in the middle of the reset
       half at +0.5 mV and -0.5 mV.
   * - R5
     - Zero input sits on the 511|512 transition, so comparing the mean code with
       512 parks the trim at -1.17 mV. A failed read gave a NaN and a word with
       no error.
     - serious
     - The search bisects on (codes ≥ 512) minus (codes ≤ 511). Empty, short,
       NaN and out-of-range reads raise, and so does a balance that never changes
       sign.
     - ``tests/test_trim.py``: thresholds at +0.4 and -0.4 LSB with 0.15 LSB
       noise, a tie at 511.5, a reversed trim, and empty and garbled reads.
       ``adc_dc`` runs the search through the converter at tt.
   * - R6
     - A kit MIM unit on the StrongARM's integrating node moves the offset by 14
       to 55 mV a step, and 31 steps of 0.5 mV reach only ±15.5 mV.
     - blocker
     - The trim units are minimum MOS capacitors of about 0.2 to 0.6 fF, with a
       step of 0.85 to 1.5 mV and a range of at least ±26 mV.
     - Superseded by R13, which widened the word to eight bits.
   * - R7
     - At 1.9 V and 1.2 V input the boosted gate reaches about 2.9 V, so gate to
       bulk overstresses whatever is done, and a power-down in track left 2.9 V
       across thin oxide.
     - serious
     - Every 1.8 V device keeps the magnitudes of Vgs, Vgd and Vds within 1.95 V, gate to
       bulk above that only with the channel inverted. The gate pull-down is
       cascoded and reset holds the switch off.
     - The project's rows ``switch_stress``, ``switch_powerdown_track_stress``
       and ``switch_stress_sine`` hold the largest stress of every 1.8 V device,
       taken from the cell's netlist by ``sar10.stress``, to 1.95 V at every
       corner (R15).
   * - R8
     - In merged-capacitor switching every capacitor switches on every
       conversion, so a weight error of d adds about d rms. One mid bit at
       +0.25 LSB takes the SNDR budget from 59.9 to 58.1 dB.
     - serious
     - The array row holds the root-sum-square of the nine systematic weight
       errors to 0.085 LSB and the largest to 0.06 LSB.
     - The row ``weight_error_rss`` of ``signoff/sar10_cdac.toml`` on the
       extracted array at every corner, with the largest error printed.
       ``tests/test_model.py`` puts C4 at +0.25 LSB with the budget's other
       noise and expects 1.8 ± 0.3 dB of SNDR loss (the model gives 1.79 dB),
       and the transitions to move by 0.25 LSB rms. The project's row
       ``model_weight_error`` holds the whole core's largest weight error, from
       the model's steps at tt, to 0.06 LSB.
   * - R9
     - The CI time left out extraction, the second configuration and the faults,
       and a 2-core run came near the 120-minute limit.
     - serious
     - Faults are aimed at short rows, and the time is taken from the longest
       chain.
     - ``make signoff`` prints the time of the whole run and of each bench. The
       figures of the last recorded run are in the README.
   * - R10
     - The generator's unit tile is 5.06 x 3.6 um, so a side with its dummy ring
       is about 121 x 94 um before routing, 26% over the first area budget.
     - minor
     - The area is budgeted from the tile, and the drawn wiring goes back into
       Cp. The first drawn array's wiring put 139 fF on the top plate, which
       broke the Cp budget (R23).
     - ``sar10_cdac.area_um2`` and ``sar10_cdac.wiring_fF`` from the drawn array,
       and the top plate's whole parasitic (to VSS and to substrate) printed by
       ``cdac_weights`` and reported by the row ``top_plate_parasitic``.
   * - R11
     - A multiplexer that changes channel on DONE steps VIN while the switch is in
       track. The boost capacitor lifts the gate with VIN at once while the 4.7 pF
       top plate lags, so gate to top plate reaches about 2.7 V at ff_hot.
     - serious
     - SAMPLE is a macro pin, and a channel change is allowed only while SAMPLE is
       low. The gate's rise at the start of track is shaped so the top plate
       follows a full-range change made during hold.
     - ``switch_startup`` steps VIN from 0 to 1.2 V during hold and prints
       ``stress_channel_change_v``, held to 1.95 V by the project's row
       ``switch_channel_change_stress``.
   * - R12
     - In the first 0.5 to 2 ns after COMP_CLK rises the top plates jump by about
       ±1.8 mV differentially and the decision follows the kick. Seven of nine
       codes at tt were 1 LSB off, with wrong decisions at residues up to
       0.58 LSB.
     - serious
     - The kick is common-mode charge from the comparator's tail, turned
       differential by unequal hold impedances. The tail turns on gently and a
       MIM unit from each input to the tail's gate returns the pair's charge.
       Each large bit's VREFP switch is a low-Vt pfet with the on-resistance of
       its VSS nfet, within 0.93 to 1.28 times over the corners, so both arrays
       hold alike.
     - ``comparator_trim_dac`` prints the differential and common-mode kick
       with 100 and 300 ohm holds. The DC run of ``adc_dc`` saves the top
       plates at every corner, and the project's row ``decision_residue``
       holds the largest residue of a wrong decision to 0.1 LSB. ``adc_sine`` prints the
       ideal quantizer's SNDR on the same inputs.
   * - R13
     - The trim step reached 3.15 mV at ff_hot and the range at ss_cold was
       2.9 sigma of the untrimmed offset. The bench's designed dither let the
       search keep the worse word.
     - serious
     - TRIM[7:0], a sign and seven magnitude bits, each unit its own instance.
       Every adjacent step at most 1.2 mV, range at least 32 mV, untrimmed sigma
       at most 8 mV. The reads carry the comparator's own noise from a
       ``.noise`` estimate, drawn from the run's seed.
     - The project's rows ``trim_step`` and ``trim_range`` from
       ``comparator_trim_dac`` (words near zero and every carry) and
       ``untrimmed_sigma`` over 20 samples. ``make trim-scan`` scans every step.
   * - R14
     - Production trims once, so the word found at 27 C and 1.8 V must hold at
       both temperature and supply ends, and no run showed the drift.
     - serious
     - None needed by the row, which searches at each corner. The drift is
       measured and published.
     - ``make crossings`` trims each process corner at 27 C and 1.8 V and holds
       the word at -40 C, 85 C, 1.7 V and 1.9 V (``doc/crossings.rst``).
   * - R15
     - When VDD falls during track the boosted gate stays near VIN + VDD and
       2.74 to 2.86 V stands across thin oxide. The pull-down cascode reached
       1.964 V at ss_cold.
     - serious
     - Every device with a terminal on the boosted gate or the boost capacitor's
       top plate, and the top device's gate driver, is a 5 V device.
     - ``switch_stress`` and ``switch_powerdown_track_stress`` at every corner.
   * - R16
     - The measurement code returned numbers for records it cannot measure:
       non-coherent or wrong-length sine records, a cycle count sharing a
       factor with the length, complex values, clipped or repeated DC points, a
       histogram missing an end code, and trim searches with too few reads or
       bounds outside the pins.
     - serious
     - Each raises a clear error. The sine bench checks its signal bin and
       coherence, the line fit returns errors in the caller's order, and the
       plot script stops when a record is missing.
     - ``tests/test_measure.py`` and ``tests/test_trim.py``, one test for each
       class of bad input.
   * - R17
     - CI took 53 minutes on 8 cores and 259 CPU-minutes, near the 120-minute
       limit on 2 cores before the array, the model and the flow were added.
     - serious
     - A trim sample runs in one ngspice process. ``adc_sine`` runs its record
       in four parts with device bypass on. A converter bench runs at most half
       the cores' worth of ngspice processes, so on two cores the sine's parts
       run one after another and the search through the converter, at tt only,
       follows the DC run. The decisions are judged in the DC run of
       ``adc_dc``.
     - The run and bench times of the clean-clone CI runs in the README. The
       run of 5133177 took 48 minutes and 300 CPU-minutes, because each of the
       comparator's 254 trim units is its own device. The run of 7dc5bd7, with
       the trim bench, the converter search and the decision-time bench made
       cheaper (design failure notes, "CI: the per-unit trim bank and the run
       time"), took 27 minutes and 183 CPU-minutes with eight sign-off jobs.
       With five jobs, the run of 2b58cab took 23 minutes and 146 CPU-minutes,
       within the budget, but the run of ca360f0 (the same benches) 30 minutes
       and 185 CPU-minutes. With the sine's 64 conversions kept from 64
       simulated (80 before) and the guided trim DAC bench, the runs of 684c0d8
       and d3c4686 took 29 minutes each and 162 and 177 CPU-minutes, and the
       runs of e851459, ee672a7 and 5a53b60 (the benches of d3c4686) 23, 22
       and 26 minutes and 141, 128 and 156 CPU-minutes. The budget is now a
       clean-clone run pinned to two cores within 90 minutes. The run of
       0233a8c was stopped after 104 minutes, with the sine past its 40-minute
       limit, and that of cdc8c14 after 40 minutes, with six converter
       processes on the two cores. The run of 140a570 passed in 83 minutes,
       and that of bbac6e4, with the model's 31 runs, the logic's bench and
       its flow added, in 86 minutes on a faster day, with 4 minutes left
       (runs 13, 15, 16 and 17 of ``doc/ci_runs.rst``).
   * - R18
     - The first command ran 24 minutes and printed nothing until the end, and
       the README had no prerequisites, wrong commit names and no licence.
     - minor
     - ``make first-look`` converts four DC inputs and prints each code as it is
       made. The README lists the prerequisites and the caveats beside the
       figures, and the project carries an Apache-2.0 licence.
     - ``make first-look`` from a fresh clone.
   * - R19
     - In a ring of dummies, sites next to the ring couple less to the top plate.
       A centroid placement that leaves them to the large bits makes C8 light by
       up to 0.23 LSB.
     - serious
     - Each bit holds its binary share of the sites next to the ring, rounded to
       whole pairs, and the even columns are mirrored so that edge units see the
       same neighbours.
     - ``weight_error_rss`` on the extracted array.
   * - R20
     - ``dc_linearity`` read 1.29 LSB at ss_cold with the error at the MSB
       transition, and the sine lost 4.5 dB against an ideal quantizer there. The
       decision bench judged each decision by the plates, so an unsettled DAC
       would count as a right decision.
     - serious
     - The converter benches ran at the default solver tolerance, which decided
       the comparator at ss_cold (design failure notes, "Converter: the solver
       decided the comparator at ss_cold"). They now run at reltol = 3e-4.
     - ``adc_dc`` judges every decision of its DC run against the ideal
       residue, over twelve conversions with two inputs next to zero, held by
       ``decision_residue``. No planted fault is aimed at that row yet, because
       a fault reruns ``adc_dc`` at every corner (``signoff/pending``).
       ``dac_settling`` holds the error at the compare instant after the sampling
       edge and the C8 and C7 steps to 0.25 LSB. ``adc_dc`` prints each code
       beside an ideal quantizer's. ``make sine-corners`` runs the sine at
       ss_cold and ff_hot.
   * - R21
     - ``switch_startup`` followed the boost capacitor, which follows the supply
       ramp, so it read 0.43 cycles with the bootstrap broken.
     - serious
     - The figure counts track phases until the gate drive less the input, at the
       end of a track phase, stays within 5% of its settled value, over track
       phases at several input levels.
     - The planted bootstrap slip is caught by ``switch_startup`` as well as by
       ``switch_sfdr``.
   * - R22
     - The noise estimate held the reset switches half on, so they set the gain
       and added noise, and it rose in the cold.
     - serious
     - The estimate is taken with the reset switches off and the pair at the mean
       current of its integration. ``comparator_trim`` grades its reads at the
       estimate and at a quarter of it, and ``trimmed_offset`` holds the worse.
     - ``comparator_trim_dac`` prints the tail current, gm, density, integration
       time, sigma and excess noise factor at every corner (datasheet, noise
       table). ``comparator_trim`` prints both residuals.
   * - R23
     - The drawn array put 139 fF on each top plate, and with the switch and the
       comparator the coded range was ±1.150 V at ff_hot against ±1.171 V.
     - serious
     - The top-plate wiring runs over the units' own plates (66.5 fF left) and
       the sampling switch is 10 um wide instead of 30 um.
     - The project's row ``full_scale`` at every corner, and the array's whole
       top-plate parasitic reported by ``top_plate_parasitic``.
   * - R24
     - A die trimmed once at 27 C can leave more than 1.5 mV at -40 C, while the
       row searches at each corner.
     - serious
     - The datasheet gives production's one-pass residual at both temperature
       ends beside the per-corner figure.
     - ``trim_drift`` in ``make crossings``, over the comparator's samples at
       each process corner (datasheet, Production trim).
   * - R25
     - A raw file with time going back, a scan table with a NaN and an empty file
       gave figures, bench scripts outside signoff stopped with a traceback, and
       about one coherent record in ten thousand was refused.
     - serious
     - Every reader refuses a time that does not increase, unequal time bases,
       NaN or infinity and short or empty files with a one-line error, the
       scripts stop with one line, and the coherence test allows the drift that
       quantization can cause.
     - ``tests/test_waveform.py``, ``tests/test_stress.py``,
       ``tests/test_comparator_trim.py``, ``tests/test_bench_errors.py`` and the
       coherent records of ``tests/cases/``.
   * - R26
     - One-pass residuals were stated for the whole range; ``trim_drift`` moves
       temperature and supply one at a time.
     - serious
     - The datasheet and crossing page say so and name the combined ends as
       worse.
     - None; no run holds the combined ends.

