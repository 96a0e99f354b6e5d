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
outside the array. The block figures are from the schematics. Figures marked
model come from ``sar10.model``, whose parameters are simulated in the same run
at the same corner (see Model below). The converter benches run at a solver
tolerance of reltol = 3e-4, because the default let the solver decide the
comparator at ss_cold (design failure notes, "Converter: the solver decided the
comparator at ss_cold").

.. code-block:: text

    VINP ─[bootsw]─┬─ TOPP ─────────┐                       TRIM[7:0]
                   │  [cdac P]──B_P[8:0],BD_P──[dacdrv P]◄─┐    │
                   │                                  UP,DN│    ▼
                   │  [cdac N]──B_N[8:0],BD_N──[dacdrv N]◄─┤  [comp]─OUTP,OUTN─┐
    VINN ─[bootsw]─┴─ TOPN ─────────┘                      │    ▲              │
           ▲ SAMPLE                              UP/DN[8:0]│    │COMP_CLK      ▼
           └──────────────────────── [sar10_logic] ◄───────┴────┴──── CLK, RST_N, EN
                                            └─► DOUT[9:0], DONE, SAMPLE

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

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Value
     - Note
   * - Analog supply VDD
     - 1.7 to 1.9 V
     - simulated at 1.7, 1.8 and 1.9 V
   * - Temperature
     - -40 to 85 C
     - simulated at -40, 27 and 85 C
   * - VREFP, VCM
     - 1.2 V, 0.6 V
     - from outside; the benches drive each through 10 ohm
   * - Inputs VINP, VINN
     - 0 to 1.2 V each, common mode VCM ± 50 mV
     - the benches drive each through 50 ohm
   * - Full scale
     - ±1.2 V differential before attenuation, LSB 2.34 mV
     - the coded range is about 2% narrower (Operation)
   * - CLK
     - 8 MHz, 16 cycles a conversion
     - 500 kS/s; the benches use 1 ns edges
   * - Process corners simulated
     - tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C), ff_hot (ff, 1.9 V, 85 C)
     - resistors and capacitors high at ss_cold and low at ff_hot

Operation
---------

A conversion takes 16 CLK cycles. SAMPLE falls at the rising edge of cycle 0,
which is the sampling instant, and the first comparison takes place in the low
half of that cycle. In cycles 1 to 9 each rising edge registers a decision and
moves the next capacitor, C8 first. At cycle 10 the tenth decision is
registered, DOUT and DONE are updated, every bottom plate returns to VCM and
SAMPLE rises. The inputs are then tracked for 750 ns.

.. code-block:: text

    cycle      15 | 0  | 1  | 2  | 3  | 4  | 5  | 6  | 7  | 8  | 9  | 10 | 11 ..15 | 0
    CLK       _|‾‾|__|‾‾|__|‾‾|__|‾‾|__|‾‾|__|‾‾|__|‾‾|__|‾‾|__|‾‾|__|‾‾|__|‾‾|__|‾‾|_ ... _|‾‾|
    SAMPLE    ‾‾‾‾|_______________________________________________________|‾‾‾‾‾‾‾‾‾‾‾|____
    COMP_CLK  ________|‾|__|‾|__|‾|__|‾|__|‾|__|‾|__|‾|__|‾|__|‾|__|‾|__________________|‾
    UP/DN          C8 set at 1, C7 at 2 ... C0 at 9, all cleared at 10
    DONE      ___________________________________________________|‾‾‾‾|_______________
    DOUT      ==== previous code ================================X== new code ========

    decision k is made while COMP_CLK is high (the low half of CLK) and
    registered at the next rising edge; the DAC settles in the high half

After RST_N is released with EN high, or when EN rises, the converter tracks for
six cycles before its first sampling instant, so the first DONE already carries
a code. In reset and while EN is low the switch is off and its boost capacitor
is kept charged.

The top-plate parasitic (the drawn array's own 66.5 fF a side, the switch, the
comparator input and the wiring) attenuates every DAC step, so the coded range
is narrower than ±VREFP: ±1.1756 V at tt, ±1.1780 V at ss_cold and ±1.1733 V at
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
With the untrimmed sigma of 4.07 mV at tt (``comparator_trim``, 20 samples),
that is about 2.6% of dies. The per-corner figure of the results table
below (``trimmed_offset``) searches the word at each corner. A trim whose step
does not follow I/gm is later work.

Results
-------

Figures from ``make check`` on a clean clone of commit 140a570 (4,963 s pinned to two cores, run 16 of ``doc/ci_runs.rst``),
at tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C) and ff_hot (ff, 1.9 V, 85 C).
Converter figures come from the whole converter with the logic in the loop, the
array extracted and the other blocks as schematics. Block figures are from the
schematics, and the array's own from its extraction. The transients carry no
device noise. The run names each bench: ``adc_sine``, ``adc_dc`` and
``dac_settling`` for the converter, ``comparator_trim``,
``comparator_trim_dac`` and ``comparator_delay`` for the comparator,
``switch_sfdr`` and ``switch_startup`` for the switch, and ``cdac_weights`` of
``signoff/sar10_cdac.toml`` for the array.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - conversion_sndr, 64 conversions, -0.5 dBFS near-Nyquist sine (1)
     - ≥ 56 dB
     - 62.22 dB
     -
     -
   * - ideal 10-bit quantizer on the same inputs, at the converter's gain
     - reported
     - 62.89 dB
     -
     -
   * - analog_power, VDD + VREFP + VCM (2)
     - ≤ 200 uW
     - 9.06 uW
     -
     -
   * - dc_linearity, eight DC inputs, endpoint fit
     - ≤ 2 LSB
     - 0.43
     - 0.43
     - 0.43
   * - DC codes against an ideal quantizer at the converter's gain, largest difference
     - reported
     - 0 LSB
     - 0 LSB
     - 0 LSB
   * - full_scale, coded range (project row)
     - ≥ 2.342 V
     - 2.3512 V
     - 2.3559 V
     - 2.3465 V
   * - gain_error
     - reported
     - 2.08%
     - 1.87%
     - 2.28%
   * - offset_error
     - reported
     - 0.0 LSB
     - 0.0 LSB
     - 0.0 LSB
   * - decision_residue, largest ideal residue of a wrong decision, the DC run's twelve conversions (project row)
     - ≤ 0.1 LSB
     - 0.00
     - 0.06
     - 0.00
   * - the same judged by the plates before each edge
     - reported
     - 0.00
     - 0.05
     - 0.00
   * - dac_settling, error at the compare instant after sampling, C8 and C7 steps (project row)
     - ≤ 0.25 LSB
     - 0.0000 LSB
     - 0.0001 LSB
     - 0.0001 LSB
   * - converter_trim_residual, tester's search through DOUT (project row)
     - ≤ 1.5 mV
     - 0.0024 mV
     -
     -
   * - trimmed_offset, worst of 20 samples, reads graded at the noise estimate and at a quarter of it (the worse, then each)
     - ≤ 1.5 mV
     - 0.50 mV (0.43 / 0.50)
     - 0.33 mV (0.30 / 0.33)
     - 0.67 mV (0.63 / 0.67)
   * - untrimmed_sigma, 20 samples (project row)
     - ≤ 8 mV
     - 4.07 mV
     - 4.18 mV
     - 4.28 mV
   * - trim_step, largest adjacent step near zero, at every carry and the ends (project row)
     - ≤ 1.2 mV
     - 0.68 mV
     - 0.41 mV
     - 0.88 mV
   * - every one of the 254 steps, ``make trim-scan`` on 7dc5bd7 (outside CI)
     - ≤ 1.2 mV
     - 0.64 mV
     - 0.40 mV
     - 0.88 mV
   * - trim_range, smaller one-sided range (project row)
     - ≥ 32 mV
     - 60.7 mV
     - 37.0 mV
     - 81.2 mV
   * - comparator noise, ``.noise`` estimate at the integration bias (stretch) (3)
     - ≤ 0.35 mV
     - 0.140 mV
     - 0.098 mV
     - 0.180 mV
   * - decision_time, 0.5 mV overdrive, worst of words 0, +127 and -127
     - ≤ 20 ns
     - 4.28 ns
     - 6.45 ns
     - 3.19 ns
   * - switch_sfdr, full-scale sine, switch loaded by the array
     - ≥ 68 dB
     - 107.0 dB
     - 107.2 dB
     - 107.2 dB
   * - switch_startup, track phases until the gate drive settles
     - ≤ 2
     - 1
     - 1
     - 1
   * - switch_stress, power-up, reset, EN, channel change, power-down in hold
     - ≤ 1.95 V
     - 1.819 V
     - 1.734 V
     - 1.910 V
   * - switch_channel_change_stress, 0 to 1.2 V during hold
     - ≤ 1.95 V
     - 1.817 V
     - 1.734 V
     - 1.910 V
   * - switch_powerdown_track_stress, VDD falls with SAMPLE high
     - ≤ 1.95 V
     - 1.800 V
     - 1.700 V
     - 1.900 V
   * - switch_stress_sine, full-scale sine
     - ≤ 1.95 V
     - 1.819 V
     - 1.735 V
     - 1.912 V
   * - weight_error_rss, nine systematic bit-weight errors (array configuration)
     - ≤ 0.085 LSB
     - 0.0172
     - 0.0143
     - 0.0207
   * - largest bit-weight error (stretch)
     - ≤ 0.06 LSB
     - 0.0107
     - 0.0089
     - 0.0129
   * - top plate's own parasitic, to VSS and substrate (reported)
     - reported
     - 66.5 fF
     - 66.5 fF
     - 66.5 fF
   * - model_agreement, model_sndr, yield_agreement
     -
     -
     -
     -
   * - logic_failures, logic_reset, logic slack and routing
     -
     -
     -
     -

(1) Added to the 0.68 mV rms of quantization, the comparator's noise estimate of
0.10 to 0.18 mV rms would take under 0.3 dB off the noise-free SNDR. (2) Analog
supply and references, logic excluded. (3) An estimate, see below.

The sine record at the other corners runs outside CI (``make sine-corners``,
the runs of ``signoff sim signoff/sar10.toml adc_sine`` at ss_cold and ff_hot on
9903a59): 61.87 dB against 61.91 dB for an ideal quantizer at the converter's
gain at ss_cold, and 62.62 dB against 61.69 dB at ff_hot.

Comparator noise
~~~~~~~~~~~~~~~~

ngspice has no periodic noise analysis, so the comparator's input-referred noise
is an estimate from ``.noise``, taken where the input pair carries the mean
current of its integration in a transient decision, with the reset switches off
and the integrating nodes held at their mean levels by inductors. White noise
integrated over the time T until DIP reaches a third of the supply passes a
bandwidth of 1/(2T). The table gives the figures of ``comparator_trim_dac`` in
the run above, on the nominal comparator. The excess noise factor is the density
squared times the gm of one device over 8kT, which for the thermal noise of the
pair alone lies near 2/3 in strong inversion. It stays within 0.68 to 0.90 while
the temperature, the current and gm change across the corners, so the estimate
follows kT/gm as thermal noise must.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pair current
     - gm a device
     - Density
     - Integration time
     - Sigma
     - Excess factor
   * - tt (27 C)
     - 49.5 uA
     - 271 uS
     - 9.93 nV/rtHz
     - 2.51 ns
     - 0.140 mV
     - 0.81
   * - ss_cold (-40 C)
     - 34.7 uA
     - 253 uS
     - 8.35 nV/rtHz
     - 3.61 ns
     - 0.098 mV
     - 0.68
   * - ff_hot (85 C)
     - 67.0 uA
     - 292 uS
     - 11.07 nV/rtHz
     - 1.88 ns
     - 0.180 mV
     - 0.90

The trim search grades its reads with this sigma and with a quarter of it, and
``trimmed_offset`` holds the worse residual: a quieter comparator reads all high
or all low on both neighbours of its threshold and may keep the worse word, which
the trim step bounds.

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
mV in the clean-clone run of 483dbca lie within that of the scan's 0.641, 0.397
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

   * - Figure (extracted, ``signoff run signoff/sar10_cdac.toml`` in the run above)
     - Value
   * - Area, one side with dummy ring and buses
     - 12,229 um2
   * - Wiring capacitance of every net
     - 2,679 fF
   * - Array capacitance, one side
     - 5.13 / 6.15 / 4.24 pF at tt / ss_cold / ff_hot
   * - Top plate's own parasitic, to VSS and to substrate
     - 66.5 fF (62.0 fF to VSS, 4.5 fF to substrate) at every corner
   * - Root-sum-square of the nine systematic bit-weight errors
     - 0.0172 / 0.0143 / 0.0207 LSB (limit 0.085)
   * - Largest bit-weight error
     - 0.0107 / 0.0089 / 0.0129 LSB (C0) (budget 0.06)
   * - DRC (KLayout deck and Magic full rules), LVS
     - clean, match

The top-plate wiring runs over the units' own top plates: each column's top
plates are joined by a metal 4 line over them, the units sit as vertical pairs
of one bit with their bottom plates joined across the row gap, and the column
lines meet in a bar in the gap above the top row. The top plate's own parasitic
is 66.5 fF a side, down from 139 fF in the first drawn array (design failure
notes, "Array: top-plate parasitic above its budget").

The picture is generated by ``doc/layout_picture.py`` from the layout that
``make layout`` writes.

.. image:: cdac_layout.png

Plots
-----

The spectrum and the DC transfer are generated by ``doc/plots.py`` from the
records of the clean-clone run of 483dbca, run 14 (``python3 doc/plots.py
build/signoff/sar10 "make check on a clean clone of 483dbca, extracted
array"``). Run 16 gave the same 64 sine codes and eight DC codes at tt.

.. image:: sine_spectrum.png

.. image:: dc_transfer.png
