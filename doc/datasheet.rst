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

    cycle    14  15  0   1   2   3   4   5   6   7   8   9   10  11  12  
    CLK      ‾‾__‾‾__‾‾__‾‾__‾‾__‾‾__‾‾__‾‾__‾‾__‾‾__‾‾__‾‾__‾‾__‾‾__‾‾__
    SAMPLE   ‾‾‾‾‾‾‾‾________________________________________‾‾‾‾‾‾‾‾‾‾‾‾
    COMP_CLK __________‾‾__‾‾__‾‾__‾‾__‾‾__‾‾__‾‾__‾‾__‾‾__‾‾____________
    UP/DN    ------------====================================------------
    DONE     ________________________________________________‾‾‾‾________
    DOUT     ================================================X===========

UP and DN move one capacitor in each of cycles 1 to 9 and are all cleared at
cycle 10. COMP_CLK is the low half of CLK in cycles 0 to 9, and the decision
made there is registered at the next rising edge, so the DAC settles in the
high half. DOUT changes at the rising edge of cycle 10 (X) and holds until the
next conversion's cycle 10.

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
the threshold with that word held at -40 C and 85 C at 1.8 V, and at 1.7 V and
1.9 V at 27 C, one at a time.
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

Production's figure is therefore the one-pass residual: at most 1.72 mV at -40 C
and 1.06 mV at 85 C at 1.8 V over these 16 dies, against 0.33 mV at 27 C, and
two of the 16 (untrimmed -8.38 and +8.62 mV) leave more than 1.5 mV in the cold.
At -40 C with 1.7 V and at 85 C with 1.9 V the residual is larger, as runs
outside the project's benches showed: at tt, with the schematic comparator, dies
that stay within 1.5 mV at 1.8 V exceeded 1.5 mV there. The trim step follows
the pair's I/gm, so the step changes with temperature while the mismatch it
cancels barely does, and the drift grows with the word. A line through the cold
drift of the 16 dies gives 0.159 mV of drift for each mV of untrimmed offset,
plus 0.20 mV. Going by that line, a die leaves more than 1.5 mV at -40 C when
its untrimmed offset lies above +8.2 mV or below -10.7 mV. With the untrimmed
sigma of 4.07 mV at tt (``comparator_trim``, 20 samples), that is about 2.6% of
dies at -40 C and 1.8 V, and the share is larger at 1.7 V. The per-corner figure
of the results table below (``trimmed_offset``) searches the word at each
corner. A trim whose step does not follow I/gm is later work.

Results
-------

Figures from ``make check`` on a clean clone of commit bbac6e4 (5,169 s pinned
to two cores, run 17 of ``doc/ci_runs.rst``), at tt (1.8 V, 27 C), ss_cold (ss,
1.7 V, -40 C) and ff_hot (ff, 1.9 V, 85 C). Every figure that run 16 also gave
came out the same, value for value.
Converter figures come from the whole converter with the logic in the loop, the
array extracted and the other blocks as schematics. Block figures are from the
schematics, and the array's own from its extraction. The transients carry no
device noise. The run names each bench: ``adc_sine``, ``adc_dc`` and
``dac_settling`` for the converter, ``comparator_trim``,
``comparator_trim_dac`` and ``comparator_delay`` for the comparator,
``switch_sfdr`` and ``switch_startup`` for the switch, ``cdac_weights`` of
``signoff/sar10_cdac.toml`` for the array, ``model`` and ``model_yield`` for the
model, and ``logic`` and ``logic_flow`` for the SAR logic.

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
   * - model_agreement, model's codes against the transistors' for the eight DC inputs (model, extracted array)
     - ≤ 1 LSB
     - 0
     - 0
     - 1
   * - model_sndr, worst of 10 mismatch samples (model)
     - ≥ 56 dB
     - 61.38 dB
     - 61.40 dB
     - 61.19 dB
   * - model_sndr_stretch, the same (stretch)
     - ≥ 59 dB
     - 61.38 dB
     - 61.40 dB
     - 61.19 dB
   * - model_weight_error, the core's largest bit-weight error from the model's steps, nominal (project row)
     - ≤ 0.06 LSB
     - 0.0103 LSB
     -
     -
   * - yield_agreement, closed form against the model's Monte Carlo (model)
     - ≤ 2 pp
     - 0.50 pp
     -
     -
   * - dnl_yield, 1,000 model dies at the drawn unit (stretch)
     - ≥ 99%
     - 100%
     -
     -
   * - logic_failures, failed checks of the self-checking testbench (3,206 conversions)
     - 0
     - 0
     -
     -
   * - logic_reset, output bits unknown after reset in Icarus
     - 0
     - 0
     -
     -
   * - logic_setup_slack, slow Liberty (ss, 1.60 V, 100 C), 5% derate (4)
     - ≥ 0 ns
     - 2.59 ns
     -
     -
   * - logic_hold_slack, fast Liberty (ff, 1.95 V, -40 C), 5% derate (4)
     - ≥ 0 ns
     - 0.29 ns
     -
     -
   * - logic_route_violations
     - 0
     - 0
     -
     -

(1) The transients carry no device noise. The model carries the comparator's
noise estimate and kT/C, which take 0.2 to 0.5 dB off an ideal quantizer at the
converter's gain (Model below). (2) Analog supply and references, logic
excluded. (3) An estimate, see below. (4) The flow times its own two Liberty
corners, shown under tt. The comparator gate's latch borrows time, and OpenSTA
reads zero slack at a borrowing latch, so ``flow/run.py`` judges it by the time
left before it closes (37.5 ns). The worst setup path is an UP output against
its 5 ns budget.

Power
~~~~~

.. list-table::
   :header-rows: 1
   :widths: 55 20 25

   * - Part
     - Power at 500 kS/s
     - Source
   * - Analog supply VDD (switches, comparator, drivers)
     - 7.02 uW
     - ``adc_sine``, tt, transistors
   * - Reference VREFP
     - 2.04 uW
     - ``adc_sine``, tt, transistors
   * - Reference VCM (absorbs on average, counted as zero)
     - 0
     - ``adc_sine``, tt, transistors
   * - Analog and references (analog_power, limit 200 uW)
     - 9.06 uW
     - ``adc_sine``, tt, transistors
   * - Array's reference switching energy, 2.24 pJ a conversion
     - 1.12 uW
     - ``model``, tt
   * - Logic at 8 MHz, vectorless, fast Liberty (slow Liberty)
     - 42.6 uW (30.2 uW)
     - ``logic_flow``, an estimate
   * - Whole macro, with the logic at the fast Liberty
     - 51.7 uW
     -

The logic dominates the macro's power: its clock tree and registers run at
8 MHz for every conversion, against an analog core that switches a few
picojoules. The flow's figure is vectorless and so an estimate. With the
model's worst SNDR of 61.19 dB (ff_hot, ENOB 9.87) the Walden figure of merit
P/(2^ENOB · fs) is 110 fJ a conversion step for the whole macro, 84 fJ with the
slow Liberty's logic power, and 19 fJ for the analog part alone.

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

Model
-----

``sar10.model`` is the converter's behavioural model. It holds both arrays'
top-plate steps for each capacitor and each direction (UP to VREFP, DN to
ground on the P side, the reverse on the N side), the comparator's offset and
input-referred noise, the kT/C of the two sampled plates and the top plate's
capacitance. A conversion is the successive approximation itself: the
differential residue starts at the input plus a kT/C draw, and each of the ten
decisions compares it with the offset plus a fresh noise draw and adds the
step of the capacitor that the decision moves. Code transitions, DNL and the
merged-switching energy of every code follow from the same steps.

Every parameter is simulated in the run that uses it, at its corner and with
its sample's seed:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameter
     - How it is taken
   * - Steps
     - ``sar10.model_parameters`` runs ``sar10_core`` with the extracted array,
       the switch in hold and the comparator in reset, so that the switch, the
       comparator input and the wiring load the plates. The plates start at VCM
       and float. A first pass moves C8 with UP and each smaller capacitor with
       DN, a second pass the other way round, so the plates close in on VCM as
       in a conversion. Each step is read against the window before it.
   * - Top-plate capacitance
     - A 20 fC charge pulse onto each floating plate at the end of the same run.
   * - Offset
     - The tester's search on the comparator alone (``sar10.trim``), and the
       threshold left at the word found.
   * - Comparator noise
     - The ``.noise`` estimate of the comparator at its integration bias, on
       nominal devices (Comparator noise below). An estimate.
   * - kT/C
     - sqrt(2kT/C) from the measured plate capacitance and the corner's
       temperature.

The figures below come from run 17 (the clean-clone ``make check`` of commit
bbac6e4, ``doc/ci_runs.rst``): ten mismatch samples at each corner, each its own
``model`` run. Steps, capacitance and noise are simulated (extracted array,
schematic core). SNDR, DNL, INL and energy are the model's.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (model, 10 samples)
     - tt
     - ss_cold
     - ff_hot
   * - Gain Ctot/(Ctot + Cp), from the steps
     - 0.9798
     - 0.9826
     - 0.9764
   * - Top-plate capacitance a side
     - 5.23 pF
     - 6.26 pF
     - 4.34 pF
   * - kT/C, differential
     - 39.8 uV
     - 32.1 uV
     - 47.7 uV
   * - Comparator noise (``.noise`` estimate)
     - 0.141 mV
     - 0.100 mV
     - 0.182 mV
   * - Offset left at the tester's word, largest
     - 0.31 mV
     - 0.16 mV
     - 0.30 mV
   * - Largest bit-weight error, mismatch included
     - 0.029 LSB
     - 0.028 LSB
     - 0.032 LSB
   * - SNDR, 8192 samples of a -0.5 dBFS sine at 242 kHz (model_sndr)
     - 61.38 to 61.46 dB
     - 61.40 to 61.46 dB
     - 61.19 to 61.27 dB
   * - DNL, ramp histogram of 32 hits a code with noise, largest
     - 0.21 LSB
     - 0.17 LSB
     - 0.23 LSB
   * - INL, the same histogram, largest
     - 0.19 LSB
     - 0.21 LSB
     - 0.21 LSB
   * - Reference switching energy a conversion (VREFP)
     - 2.24 pJ
     - 2.69 pJ
     - 1.85 pJ

The histogram's DNL and INL hold the statistics of 32 hits a code and the
comparator's noise. The noiseless transfer on the nominal steps has a DNL of
0.017 LSB and an INL of 0.031 LSB (``model_linearity.png``). The SNDR sits 0.2 to
0.5 dB below an ideal quantizer at the same gain (61.64 dB at tt, 61.67 dB at
ff_hot), which is the comparator's noise and kT/C. The steps' own errors cost
less than 0.05 dB: the noiseless model on the nominal steps at tt gives
61.65 dB.

The model's reference energy, 2.24 pJ a conversion at tt, is 1.12 uW at
500 kS/s. ``adc_sine`` measured 2.04 uW from VREFP in the same run. The model
counts only the charge that the array's coupling capacitance draws, so the
difference, about 0.9 uW, is the bottom plates' and buses' capacitance to
substrate and the drivers' switching, which the model leaves out.

Model against transistors
~~~~~~~~~~~~~~~~~~~~~~~~~

``adc_dc`` builds the model from a steps run of its own, with the comparator's
offset at the word it searched, and converts its eight DC inputs with both. In
run 17 the codes agree exactly at tt and ss_cold. At ff_hot the model reads one
code further out at -1.14 V and at +1.14 V (13 and 1010 against 14 and 1009),
which is within ``model_agreement``'s 1 LSB. The transistors' coded range at
ff_hot is 2.3465 V against the model's 2.3434 V, a difference of 0.13% that the
model does not carry. The model holds nothing of the switch's sampling or of
the hold phase, and the steps run keeps the input and the plates at VCM, so an
effect that follows the input, such as a leak of the held plates at 85 C, does
not show in it. That has not been measured.

Yield
~~~~~

``model_yield`` compares the closed-form DNL yield (Sizing below) with the
model's own Monte Carlo: each die draws every unit of both arrays, and its DNL
comes from the code transitions of the model's successive approximation, not
from the closed form's widths. 10,000 dies at each unit sigma:

.. list-table::
   :header-rows: 1

   * - Unit sigma
     - Closed form
     - Monte Carlo
   * - 3.318%
     - 50.0%
     - 49.76%
   * - 2.569%
     - 70.0%
     - 70.50%
   * - 1.821%
     - 90.0%
     - 89.89%
   * - 1.210%
     - 99.0%
     - 99.13%
   * - 0.950%
     - 99.9%
     - 99.90%

The largest gap is 0.50 percentage points (``yield_agreement``, limit 2). At
the drawn unit, whose sigma the kit's own expression gives as 0.219% for the
2 x 2 um units that the extracted netlist holds, all of 1,000 model dies have
every DNL within 0.5 LSB (``dnl_yield``, stretch, at least 99%).

.. include:: sizing.rst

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

The spectrum and the DC transfer are generated by ``doc/plots.py``, and the
model's curves by ``doc/model_plots.py``, from the records of run 17
(``python3 doc/plots.py build/signoff/sar10 "make check on a clean clone of
bbac6e4 (run 17), extracted array"`` and ``python3 doc/model_plots.py
build/signoff/sar10 "make check on a clean clone of bbac6e4 (run 17), nominal
tt"``). The model's curves use the nominal run of ``model`` at tt. The
comparator's curves are generated by ``python3 doc/plots.py --records`` from
``doc/records/`` and the trim scans in ``tests/cases/``, each naming its run in
its caption.

.. image:: sine_spectrum.png

.. image:: dc_transfer.png

.. image:: model_linearity.png

The model holds no sampler dynamics, so the input frequency moves its SNDR
nothing; the transistors' figure at 242 kHz is ``conversion_sndr``.

.. image:: model_sndr_level.png

.. image:: trim_offset.png

.. image:: decision_time.png

The drift plot shows the 16 dies of the one-pass trim table above.

.. image:: trim_drift.png
