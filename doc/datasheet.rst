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

RESULTS

Plots
-----

.. image:: sine_spectrum.png

.. image:: dc_transfer.png
