SAR10 datasheet
===============

SAR10 is a 10-bit, 500 kS/s differential SAR ADC hard macro in SKY130. It samples
with a bootstrapped switch onto the top plates of a binary MIM array, resolves
ten bits with a PMOS-input StrongARM comparator, and moves one capacitor a side
after each decision from VCM to VREFP or to ground (merged-capacitor switching).
The comparator offset is trimmed once in production through a signed eight-bit
word on pins.

Every figure below names the run that made it and says what was simulated. The
DAC array is drawn, and every converter figure comes from the extracted array
with the switch, drivers and comparator as schematics and estimated wiring
outside the array. The block figures are from the schematics. No figure comes
from the model, which is not built yet.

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
   * - TRIM[7:0]
     - in
     - Comparator trim word, sign and magnitude: TRIM7 set for a negative word,
       TRIM6..TRIM0 the magnitude (words -127 to +127). A positive word raises
       the comparator's threshold.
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
a code. In reset and while EN is low the switch is off and its boost capacitor
is kept charged.

The top-plate parasitic (the drawn array's own 139 fF a side, the switch, the
comparator input and the wiring) attenuates every DAC step, so the coded range
is narrower than ±VREFP: about ±1.157 V at tt and ±1.150 V at ff_hot
(``full_scale_v`` of ``adc_dc``). An input beyond it reads 0 or 1023.

Rules of use
------------

An input multiplexer must change channel only while SAMPLE is low. A change while
the switch tracks lifts the boosted gate with the input at once while the 5 pF
top plate lags. A full-range change made during hold is simulated in
``switch_startup`` and stays within the 1.95 V stress limit.

The supply may fall in any phase. The devices that a boosted node can reach are
5 V devices, and a power-down during track keeps every 1.8 V device within
1.95 V (``switch_startup``, ``stress_powerdown_track_v``).

For an input at full scale near Nyquist, the first four conversions after reset
or EN can differ by up to 2 LSB from the steady state (design failure notes,
"Converter bench: codes after reset"). A DC input converts the same from the
first conversion on (``first_conversion_diff_lsb`` of ``adc_dc``).

Production trim
---------------

The tester shorts both inputs to VCM, converts, and searches the trim word with
``sar10.trim.search``. The search bisects over the words -127 to +127 on the
share of codes at or above 512 less the share at or below 511, and keeps the
better of the two last words. It takes at least 32 codes a word, because the
reads of the two words around the threshold differ only through the comparator's
own noise. It refuses empty, short, non-numeric and out-of-range reads and
bounds outside the pins' range. A reversed trim or an offset outside the range
is reported as an error.

The benches give the search reads that carry the comparator's input-referred
noise, with sigma from a ``.noise`` estimate at the corner and draws from the
run's seed, since the transient itself is noise-free.

Production trims once, at 27 C and 1.8 V. The drift of that word over
temperature and supply is in ``doc/crossings.rst``.

Results
-------

RESULTS_TABLE

Layout
------

One side's array is drawn by ``layout/sar10_cdac.tcl`` from the kit's
``cap_mim_m3_1`` generator: 512 units of 2 x 2 um at a pitch of 5.00 x 3.54 um in
a 32 x 16 core, common-centroid with every bit in point-symmetric pairs, a full
dummy ring, each bit holding its binary share of the sites next to the ring, and
one metal 1 track a bit in each column that holds it, under grounded metal 2.

LAYOUT_TABLE

The picture is generated by ``doc/layout_picture.py`` from the layout that
``make layout`` writes.

.. image:: cdac_layout.png

Plots
-----

PLOTS
