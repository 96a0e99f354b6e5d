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
from the model, which is not built yet. The converter benches run at a solver
tolerance of reltol = 3e-4, because the default let the solver decide the
comparator at ss_cold (design failure notes, "Converter: the solver decided the
comparator at ss_cold").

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

The top-plate parasitic (the drawn array's own 66.5 fF a side, the switch, the
comparator input and the wiring) attenuates every DAC step, so the coded range
is narrower than ±VREFP: «fs_tt» at tt, «fs_ss» at ss_cold and «fs_ff» at
ff_hot (``full_scale_v`` of ``adc_dc``). An input beyond it reads 0 or 1023.

Rules of use
------------

An input multiplexer must change channel only while SAMPLE is low. A change while
the switch tracks lifts the boosted gate with the input at once while the 5 pF
top plate lags. A full-range change made during hold is simulated in
``switch_startup`` and stays within the 1.95 V stress limit.

The supply may fall in any phase. The devices that a boosted node can reach are
5 V devices, and a power-down during track keeps every 1.8 V device within
1.95 V (``switch_startup``, ``stress_powerdown_track_v``).

The first conversion after reset converts as the later ones do. A DC input
converts the same from the first conversion on (``first_conversion_diff_lsb`` of
``adc_dc``), and the sine record's four parts keep every conversion from the
first after reset. The errors once seen in the third and fourth conversions came
from the bench's clock source (design failure notes, "Converter bench: codes
after reset").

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

Production trims once, at 27 C and 1.8 V, and holds that word over the whole
range. The specification's row searches the word at each corner, so it does not
show what one pass leaves at the ends of the range. The ``trim_drift`` bench does:
it runs the same search at 27 C and 1.8 V on each process corner and then finds
the threshold with that word held at -40 C and 85 C (and at 1.7 V and 1.9 V).
The table gives the residual offset in mV over ten samples at tt and three at ss
and ff (``signoff sim crossings/sar10_crossings.toml trim_drift``, schematic
comparator, with ``--samples 10`` at trim_tt on commit 9903a59 and the
configuration's three samples at trim_ss and trim_ff on f6bf75b, two commits that
differ only in the time step of the noise estimate's transient).

.. list-table::
   :header-rows: 1

   * - Process, sample
     - Word
     - Untrimmed
     - 27 C
     - -40 C
     - 85 C
   * - tt 1
     - +7
     - -4.12
     - -0.16
     - -0.18
     - -0.61
   * - tt 2
     - -1
     - +0.75
     - -0.03
     - +0.27
     - -0.23
   * - tt 3
     - +14
     - -8.12
     - +0.03
     - -1.26
     - +0.37
   * - tt 4
     - -3
     - +1.75
     - -0.10
     - +0.17
     - -0.56
   * - tt 5
     - -15
     - +8.62
     - -0.08
     - +1.68
     - -1.06
   * - tt 6
     - +2
     - -1.25
     - -0.29
     - -0.43
     - -0.31
   * - tt 7
     - -1
     - +0.75
     - -0.11
     - +0.36
     - -0.52
   * - tt 8
     - -2
     - +1.25
     - -0.02
     - -0.28
     - +0.06
   * - tt 9
     - -4
     - +2.25
     - -0.32
     - +0.20
     - -0.64
   * - tt 10
     - +6
     - -3.75
     - -0.16
     - -0.62
     - +0.05
   * - ss 1
     - +8
     - -3.75
     - -0.00
     - -0.15
     - -0.30
   * - ss 2
     - -1
     - +0.75
     - +0.24
     - +0.56
     - +0.03
   * - ss 3
     - +17
     - -8.38
     - -0.14
     - -1.72
     - +0.52
   * - ff 1
     - +7
     - -4.75
     - +0.30
     - +0.31
     - -0.52
   * - ff 2
     - -1
     - +0.25
     - -0.27
     - +0.00
     - -0.46
   * - ff 3
     - +11
     - -7.88
     - -0.33
     - -1.29
     - -0.41

Production's figure is therefore the one-pass residual: at most 1.72 mV at
-40 C and 1.06 mV at 85 C over these 16 dies, against 0.33 mV at 27 C, and two of
the 16 (untrimmed -8.38 and +8.62 mV) leave more than 1.5 mV in the cold. The
trim step follows the pair's I/gm, so the step changes with temperature while the
mismatch it cancels barely does, and the drift grows with the word. A line
through the cold drift of the 16 dies gives 0.159 mV of drift for each mV of
untrimmed offset, plus 0.20 mV. Going by that line, a die leaves more than
1.5 mV at -40 C when its untrimmed offset lies above +8.2 mV or below -10.7 mV.
With the untrimmed sigma of «sigma_tt» at tt (``comparator_trim``, 20 samples),
that is about «share_cold» of dies. The per-corner figure of the results table
below (``trimmed_offset``) searches the word at each corner. A trim whose step
does not follow I/gm is later work.

Results
-------

Figures from ``make check`` on a clean clone of commit d3c4686, at tt (1.8 V,
27 C) unless a corner is named (ss_cold is ss, 1.7 V, -40 C, ff_hot is ff,
1.9 V, 85 C). Converter figures come from the whole converter with the logic
in the loop, the array extracted and the other blocks as schematics. Block
figures are from the schematics. The transients carry no device noise.

.. list-table::
   :header-rows: 1
   :widths: 44 22 34

   * - Parameter
     - Value
     - Run
   * - Resolution, rate
     - 10 bits, 500 kS/s
     -
   * - SNDR, -0.5 dBFS sine at 242.2 kHz, 64 conversions, noise-free
     - 62.17 dB (10.0 ENOB)
     - ``adc_sine``, tt
   * - Ideal 10-bit quantizer on the same inputs, at the converter's gain
     - 62.30 dB
     - ``adc_sine``, tt
   * - SFDR, same record
     - 70.4 dB
     - ``adc_sine``, tt
   * - Analog supply plus reference power, logic excluded
     - 9.28 uW (VDD 7.12, VREFP 2.17)
     - ``adc_sine``, tt
   * - Endpoint INL, eight DC inputs within ±1.14 V
     - 0.43 / 1.29 / 0.00 LSB
     - ``adc_dc``, tt / ss_cold / ff_hot
   * - Gain error (coded range)
     - 3.72% (±1.157 V) / 3.21% (±1.163 V) / 4.34% (±1.150 V)
     - ``adc_dc``, tt / ss_cold / ff_hot
   * - Offset error
     - 0 / 0.5 / 0 LSB
     - ``adc_dc``, tt / ss_cold / ff_hot
   * - First conversion after reset against the next, DC input
     - 0 LSB at every corner
     - ``adc_dc``
   * - Largest residue of a wrong decision, five DC inputs
     - no wrong decision in 50 at any corner
     - ``adc_decisions``
   * - Top-plate kick at comparisons within 4 LSB of their threshold
     - 0.25 / 0.43 / 0.16 mV differential
     - ``adc_decisions``, tt / ss_cold / ff_hot
   * - Trim search through DOUT, nominal comparator
     - word 0, 0.023 mV left, 22 conversions in 5 runs
     - ``adc_dc``, tt
   * - Comparator offset after trim, 20 samples a corner
     - worst sample 0.44 / 0.33 / 0.64 mV
     - ``comparator_trim``, tt / ss_cold / ff_hot
   * - Comparator offset before trim, sigma of 20 samples
     - 4.07 / 4.18 / 4.28 mV
     - ``comparator_trim``, tt / ss_cold / ff_hot
   * - Largest trim step (words near zero, every carry, the ends)
     - 0.68 / 0.41 / 0.88 mV, each threshold within 50 uV
     - ``comparator_trim_dac``, tt / ss_cold / ff_hot
   * - Smaller one-sided trim range
     - 60.7 / 37.0 / 81.2 mV
     - ``comparator_trim_dac``, tt / ss_cold / ff_hot
   * - Comparator input-referred noise, ``.noise`` estimate at equal inputs
     - 0.48 / 0.77 / 0.43 mV rms
     - ``comparator_trim_dac``, tt / ss_cold / ff_hot
   * - Comparator kick with 100 and 300 ohm holds, peak differential and common mode
     - -2.08 and -3.47 / 1.92 and -3.68 / 1.96 and -3.01 mV
     - ``comparator_trim_dac``, tt / ss_cold / ff_hot
   * - Comparator decision, 0.5 mV overdrive
     - 3.97 / 5.91 / 2.97 ns
     - ``comparator_delay``, tt / ss_cold / ff_hot
   * - Sampling switch SFDR, full-scale sine, loaded by the array
     - 102.8 / 98.8 / 108.3 dB
     - ``switch_sfdr``, tt / ss_cold / ff_hot
   * - Largest stress of a 1.8 V switch device, all sequences and the sine
     - 1.819 / 1.735 / 1.911 V
     - ``switch_startup``, ``switch_sfdr``, tt / ss_cold / ff_hot
   * - Boost start-up from an empty capacitor
     - 0.44 clock cycles
     - ``switch_startup``, worst corner

The comparator's noise estimate is over the plan's 0.35 mV budget at every
corner. It is taken at an integration bias with the tail current below that of
a real decision, so it likely reads high. The converter's transients carry no
noise, so the SNDR above does not include it. Added to the quantization noise,
0.43 to 0.77 mV rms would bring an ideal record's 61.5 dB to 57.9 to 60.0 dB,
still over the 56 dB limit.

The untrimmed offset is set by the low-Vt input pair, 16/0.5 um, whose gate
capacitance counts in the top-plate parasitic. The trim step follows the pair's
I/gm, about 2.3 times larger at ff_hot than at ss_cold, and every step stays
under 1.2 mV.

``make trim-scan`` measured every one of the 254 adjacent steps of the nominal
comparator (schematic) at each corner, each threshold within 50 uV, on commit
7dc5bd7 (56 minutes on three cores):

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Corner
     - Largest step
     - Smallest step
     - Smaller one-sided range
   * - tt
     - 0.641 mV at -122|-121
     - 0.169 mV
     - 60.77 mV
   * - ss_cold
     - 0.397 mV at +2|+3
     - 0.146 mV
     - 36.96 mV
   * - ff_hot
     - 0.875 mV at +0|+1
     - 0.397 mV
     - 81.10 mV

No step is above 1.2 mV and none falls. At tt and ss_cold the largest step lies
between words that the CI bench does not measure. The CI bench takes each
threshold within 50 uV, so its steps are within 0.1 mV: its 0.68, 0.41 and 0.88
mV in the clean-clone run of d3c4686 lie within that of the scan's 0.641, 0.397
and 0.875 mV.

Layout
------

One side's array is drawn by ``layout/sar10_cdac.tcl`` from the kit's
``cap_mim_m3_1`` generator: 512 units of 2 x 2 um at a pitch of 5.00 x 3.54 um in
a 32 x 16 core, common-centroid with every bit in point-symmetric pairs, a full
dummy ring, each bit holding its binary share of the sites next to the ring, and
one metal 1 track a bit in each column that holds it, under grounded metal 2.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure (extracted, ``signoff run signoff/sar10_cdac.toml``)
     - Value
   * - Area, one side with dummy ring and buses
     - 12,313 um2 (168.9 x 72.9 um)
   * - Wiring capacitance of every net
     - 2,927 fF
   * - Array capacitance, one side
     - 5.07 / 6.09 / 4.19 pF at tt / ss_cold / ff_hot
   * - Top plate to VSS, and to substrate
     - 119.7 fF, and 19.5 fF
   * - Root-sum-square of the nine systematic bit-weight errors
     - 0.0094 / 0.0077 / 0.0111 LSB (limit 0.085)
   * - Largest bit-weight error (C8)
     - 0.0078 / 0.0063 / 0.0091 LSB (budget 0.06)
   * - DRC (KLayout deck and Magic full rules), LVS
     - clean, match

The top plate's own parasitic is 139 fF a side, over the plan's 2% of Ctot for
the array, the switch, the comparator and the wiring together. That is what
narrows the coded range to about ±1.15 V (design failure notes, "Array:
top-plate parasitic above its budget").

The picture is generated by ``doc/layout_picture.py`` from the layout that
``make layout`` writes.

.. image:: cdac_layout.png

Plots
-----

The spectrum and the DC transfer are generated by ``doc/plots.py`` from the
records of the run named above (``python3 doc/plots.py build/signoff/sar10 "make
check on a clean clone of be48a1e, extracted array"``).

.. image:: sine_spectrum.png

.. image:: dc_transfer.png
