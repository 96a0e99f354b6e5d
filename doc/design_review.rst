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
     - Cp is held under 2% of Ctot at ff_hot. The sine runs at -0.5 dBFS and the DC
       inputs stay within ±1.14 V. ``sar10.measure`` refuses a sine record that
       holds code 0 or 1023.
     - ``adc_dc`` prints ``full_scale_v`` beside ``gain_error_pct``.
       ``tests/test_measure.py`` refuses a clipped record. The model's unit test
       at Cp = 2% is open until the model exists.
   * - R2
     - The kit's MIM model is a bare capacitor, so the array alone gives exact
       ratios and no attenuation, and model and transistors disagree at the
       outer codes.
     - serious
     - The model takes each bit's top-plate step from a ``sar10_core`` run at the
       corner and seed, with SAMPLE low.
     - Open: the model and ``model_code_diff_lsb`` are not built yet.
   * - R3
     - Reset held the switch in track with an empty boost capacitor, so the
       first DONE carried a stale code, and with EN low the boosted node leaks.
     - serious
     - In reset and with EN low, SAMPLE, UP, DN and COMP_CLK are 0 and the boost
       capacitor recharges with no clock. A six-cycle track precedes the first
       cycle 0.
     - ``tests/test_logic_cosim.py`` checks the reset values and the six track
       cycles. ``switch_startup`` starts from an empty boost capacitor through the
       reset sequence. ``adc_dc`` prints ``first_conversion_diff_lsb``. The 1 ms
       EN-low run at ff 85 C is open.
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
       ``adc_dc`` runs the search through the converter.
   * - R6
     - A kit MIM unit on the StrongARM's integrating node moves the offset by 14
       to 55 mV a step, and 31 steps of 0.5 mV reach only ±15.5 mV.
     - blocker
     - The trim units are minimum MOS capacitors of about 0.2 to 0.6 fF, with a
       step of 0.85 to 1.5 mV and a range of at least ±26 mV.
     - ``comparator_trim`` prints the offset at words -31, -1, 0, +1 and +31 for
       every corner and sample. The trimmed offset meets its limit, but the step
       is 1.6 to 2.7 mV at tt and ff_hot and the range at ss_cold is 24 mV, so the
       window is still open (datasheet, Results).
   * - R7
     - At 1.9 V and 1.2 V input the boosted gate reaches about 2.9 V, so gate to
       bulk overstresses whatever is done, and a power-down in track left 2.9 V
       across thin oxide.
     - serious
     - Every 1.8 V device keeps |Vgs|, |Vgd| and |Vds| within 1.95 V, gate to
       bulk above that only with the channel inverted. The gate pull-down is
       cascoded and reset holds the switch off.
     - The project's rows ``switch_stress`` and ``switch_stress_sine`` hold
       ``stress_max_v`` of ``switch_startup`` and ``switch_sfdr`` to 1.95 V at
       every corner.
   * - R8
     - In merged-capacitor switching every capacitor switches on every
       conversion, so a weight error of d adds about d rms. One mid bit at
       +0.25 LSB takes the SNDR budget from 59.9 to 58.8 dB.
     - serious
     - The array row holds the root-sum-square of the nine systematic weight
       errors to 0.085 LSB and the largest to 0.06 LSB.
     - Open until the array is drawn and extracted.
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
       Cp.
     - Open until the array is drawn (``sar10_cdac.area_um2`` and ``wiring_fF``).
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
