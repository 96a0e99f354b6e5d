SAR10 datasheet
===============

SAR10 is a 10-bit, 500 kS/s differential SAR ADC hard macro in SKY130. It samples
with a bootstrapped switch onto the top plates of a binary MIM array, resolves
ten bits with a PMOS-input StrongARM comparator, and moves one capacitor a side
after each decision from VCM to VREFP or to ground (merged-capacitor switching).
The comparator offset is trimmed once in production through a signed word on
pins.

Every figure below comes from a transistor-level simulation of the schematic in
ngspice with the PDK's models, and names the run that made it. The DAC array is
not drawn yet, so no figure is from an extracted layout, and the top-plate and
bus wiring are estimates.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - VINP, VINN
     - analog in
     - Differential input, each 0 to 1.2 V with the common mode at VCM ± 50 mV
   * - VREFP
     - analog in
     - 1.2 V reference
   * - VCM
     - analog in
     - 0.6 V common-mode reference
   * - VDD, VSS
     - supply
     - Analog supply, 1.7 to 1.9 V, and ground
   * - VDDD
     - supply
     - Logic supply
   * - CLK
     - in
     - 8 MHz clock, 16 cycles a conversion
   * - RST_N
     - in
     - Asynchronous reset, active low. Release it away from a CLK rising edge.
   * - EN
     - in
     - Enable, sampled at the CLK rising edge
   * - TRIM[5:0]
     - in
     - Comparator trim word, sign and magnitude (TRIM5 set for a negative word)
   * - DOUT[9:0]
     - out
     - Code, offset binary (0 at negative full scale)
   * - DONE
     - out
     - High for one CLK cycle when DOUT is updated
   * - SAMPLE
     - out
     - High while the inputs are tracked. Input channels may change only while
       it is low.

Operation
---------

A conversion takes 16 CLK cycles. SAMPLE falls at the rising edge of cycle 0,
which is the sampling instant, and the first comparison takes place in the low
half of that cycle. In cycles 1 to 9 each rising edge registers a decision and
moves the next capacitor, C8 first. At cycle 10 the tenth decision is
registered, DOUT and DONE are updated, every bottom plate returns to VCM and
SAMPLE rises. The inputs are then tracked for 750 ns.

After RST_N is released with EN high, or when EN rises, the converter tracks for
six cycles before its first sampling instant, so the first DONE already carries
a valid code. In reset and while EN is low the switch is off and its boost
capacitor is kept charged.

Rules of use
------------

An input multiplexer must change channel only while SAMPLE is low. A change while
the switch tracks lifts the boosted gate with the input at once while the 4.7 pF
top plate lags, which overstresses the switch at the fast corner. A full-range
change made during hold is simulated in ``switch_startup`` and stays within the
1.95 V stress limit.

VDD must not fall while SAMPLE is high. Hold RST_N or EN low before the supply is
removed, which turns the switch off. A power-down during track leaves the boosted
gate near VIN + VDD and puts about 2.8 V across thin oxide (``switch_startup``,
``stress_powerdown_track_v``).

Production trim
---------------

The tester shorts both inputs to VCM, converts, and searches the trim word with
``sar10.trim.search``. The search bisects over the words -31 to +31 on the share
of codes at or above 512 less the share at or below 511, keeps the better of the
two last words, and refuses empty, short, non-numeric and out-of-range reads. A
reversed trim or an offset outside the range is reported as an error.

Results
-------

Figures from ``make check`` on a clean clone of commit 1601913, schematic, at
tt (1.8 V, 27 C) unless a corner is named. Each converter figure comes from the
whole converter on transistors with the SAR logic in the loop.

.. list-table::
   :header-rows: 1
   :widths: 46 18 36

   * - Parameter
     - Value
     - Run
   * - Resolution, rate
     - 10 bits, 500 kS/s
     -
   * - SNDR, -0.5 dBFS sine at 242.2 kHz, 64 conversions
     - 58.58 dB (9.44 ENOB)
     - ``adc_sine``, tt
   * - SFDR, same record
     - 67.2 dB
     - ``adc_sine``, tt
   * - Analog supply plus reference power
     - 5.34 uW
     - ``adc_sine``, tt
   * - Endpoint INL, eight DC inputs within ±1.14 V
     - 0.43 / 0.43 / 0.86 LSB
     - ``adc_dc``, tt / ss_cold / ff_hot
   * - Gain error (coded range)
     - 1.25% (±1.185 V) / 1.05% / 1.36%
     - ``adc_dc``, tt / ss_cold / ff_hot
   * - First conversion after reset against the next
     - 0 LSB at every corner
     - ``adc_dc``
   * - Comparator offset after trim, 20 samples a corner
     - worst sample 0.87 / 0.61 / 1.38 mV
     - ``comparator_trim``, tt / ss_cold / ff_hot
   * - Comparator offset before trim, sigma of 20 samples
     - 8.0 / 8.9 / 7.7 mV
     - ``comparator_trim``, tt / ss_cold / ff_hot
   * - Trim step, smallest one-sided range
     - 1.62 to 1.73 mV, 50 mV / 0.79 to 0.87 mV, 24 mV / 2.56 to 2.68 mV, 79 mV
     - ``comparator_trim``, tt / ss_cold / ff_hot
   * - Comparator decision, 0.5 mV overdrive
     - 2.60 / 5.74 / 1.75 ns
     - ``comparator_delay``, tt / ss_cold / ff_hot
   * - Sampling switch SFDR, full-scale sine, loaded by the array
     - 106.3 / 106.7 / 89.2 dB
     - ``switch_sfdr``, tt / ss_cold / ff_hot, ``signoff sim`` on the commit
       after 83eb671
   * - Boost start-up from an empty capacitor
     - 0.42 clock cycles
     - ``switch_startup``, worst corner

The plan's budgets of 5 mV for the untrimmed offset sigma, 0.85 to 1.5 mV for
the trim step and ±26 mV for the trim range are not met. The offset sigma is set by the low-Vt input pair,
whose area is limited by the top-plate parasitic budget, and the step follows
the pair's I/gm, which changes about three times from ss_cold to ff_hot. The
trimmed offset stays within its limit because the search keeps the better of
the two words around the threshold.

The noise of the comparator has not been estimated yet (ngspice runs no
periodic noise analysis, and the ``.noise`` estimate comes with the model). The
converter's transient runs are noise-free, so the SNDR above holds quantization,
distortion and the solver's own error at the last decisions, and no thermal
noise.

Plots
-----

Both plots are generated by ``doc/plots.py`` from the records of the run named
above (``python3 doc/plots.py build/signoff/sar10 "make check, clean clone of
1601913, schematic"``).

.. image:: sine_spectrum.png

.. image:: dc_transfer.png
