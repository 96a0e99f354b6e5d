Sizing
------

Four choices size the analog core. kT/C at 85 C sets the array's capacitance.
Random mismatch would allow a far smaller unit capacitor than the kit's
generator draws, so the generator and kT/C set the unit. The area of the
comparator's input pair sets the untrimmed offset that the trim range must
cover, and the sampling switch must let the top plate settle within the track
phase. Every number below names its source, which is a run, the kit's model
files under ``$PDK_ROOT/sky130A/libs.tech/combined/continuous``, or a cell
netlist. Run 16 is the clean-clone ``make check`` of commit 140a570 in
``doc/ci_runs.rst``.

Array capacitance from kT/C
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each side samples its input onto its top plate, which holds the array (Ctot) and
the parasitic Cp of the switch, the comparator input and the wiring. Every
sample carries a noise of kT/(Ctot + Cp) in V² on each side, and the two sides
are independent, so the differential noise is sqrt(2kT/(Ctot + Cp)). It is
largest at 85 C with the capacitors at their low corner, which is ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Quantity
     - Value
     - Source
   * - Unit ``cap_mim_m3_1``, 2 x 2 um, nominal: 2.0 fF/um² over (2 + 0.15) um squared
     - 9.25 fF
     - kit's model (``sw_cap_mim_ca``, ``sw_cap_mim_dw``)
   * - Array a side, 512 units, nominal
     - 4.73 pF
     - kit's model
   * - Array a side at ff_hot, extracted, capacitors low (``c_array_ff``)
     - 4.24 pF
     - run 16, ``cdac_weights``
   * - Cp against Ctot at ff_hot, from the coded range of 2.3465 V (1.2 V / 1.17325 V − 1)
     - 2.28%
     - run 16, ``adc_dc``
   * - Ctot + Cp a side at ff_hot
     - 4.34 pF
     -
   * - kT at 85 C
     - 4.94e-21 J
     -
   * - Noise a side, sqrt(kT/(Ctot + Cp))
     - 33.8 uV rms
     -
   * - Differential noise, sqrt(2kT/(Ctot + Cp))
     - 47.8 uV rms
     -
   * - The same in LSB of the coded range (2.29 mV at ff_hot)
     - 0.021 LSB
     -
   * - The same for the nominal array plus 2.28%
     - 45.2 uV rms
     -

The noise budget (SAR10 architecture, Budgets) allows 0.05 mV rms for kT/C, so
the array must hold at least 2kT/(0.05 mV)² = 3.96 pF a side at 85 C, about
7.7 fF a unit. The drawn array gives 47.8 uV at ff_hot against those 50 uV.
Added to the 0.677 mV rms of quantization, 47.8 uV takes 0.02 dB off the SNR.

Unit capacitor from the DNL yield
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit gives a ``cap_mim_m3_1`` a relative sigma of ``sw_mm_cmim``/sqrt(wc·lc·mult),
with ``sw_mm_cmim`` = 4.7e-3 (the relative sigma of 1 um², in
``models_global.spice``) and wc = w + 0.15 um. A 2 x 2 um unit has
σ_u = 0.219%. One unit on each side moves the differential code by 1 LSB (half an
LSB from each side), so in LSB σ_u = 0.00219 LSB.

In merged-capacitor switching the code width at the carry into bit k is
D_k = w_k − Σ_{i<k} w_i for k = 0 to 8, nominally 1 LSB. On each side it holds
2^k units of bit k and the 2^k − 1 units below it, each contributing half its
error, so for the differential pair

    σ(D_k) = σ_u · sqrt((2^(k+1) − 1)/2)

and the DNL yield, the chance that every one of the nine widths stays within
±0.5 LSB of nominal, is

    Y = Π_k (2Φ(0.5 LSB/σ(D_k)) − 1)

where Φ is the standard normal distribution. This treats the nine widths as
independent, which they are not quite (they share units). It is the closed form
of J. A. Fredenburg and M. P. Flynn, "Statistical Analysis of ENOB and Yield in
Binary Weighted ADCs and DACs with Random Element Mismatch", IEEE Transactions on
Circuits and Systems I, July 2012, as the lecture slides "SAR ADCs: trends,
fundamentals and emerging approaches" use it in their section Fundamentals,
"Capacitor Mismatch, SNDR and Yield". We have read the slides, not the paper,
and the widths above are our own count for merged switching.

.. list-table::
   :header-rows: 1

   * - k
     - Units a side in D_k
     - σ(D_k)
     - 0.5 LSB / σ(D_k)
   * - 0
     - 1
     - 0.0015 LSB
     - 323
   * - 1
     - 3
     - 0.0027 LSB
     - 187
   * - 2
     - 7
     - 0.0041 LSB
     - 122
   * - 3
     - 15
     - 0.0060 LSB
     - 84
   * - 4
     - 31
     - 0.0086 LSB
     - 58
   * - 5
     - 63
     - 0.0123 LSB
     - 41
   * - 6
     - 127
     - 0.0174 LSB
     - 29
   * - 7
     - 255
     - 0.0247 LSB
     - 20
   * - 8
     - 511
     - 0.0349 LSB
     - 14.3

D_8 dominates, at 14 sigma, and 1 − Y is about 2e-46. Solving the same product
for a yield of 99.9% gives σ_u = 0.95% (σ(D_8) = 0.152 LSB), which the kit's
area law would reach at wc = 0.49 um, a drawn unit of 0.34 um and 0.49 fF. That
is far below the generator's 2 x 2 um minimum and outside the sizes the kit's
mismatch data cover, so random mismatch does not size the unit. kT/C asks for
about 7.7 fF a unit and the generator's minimum gives 9.25 fF nominal, so those
two set the unit, and the parasitic ratio Cp/Ctot, which a smaller unit would
raise, keeps it no smaller.

Comparator offset from the devices' area
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit adds a threshold shift of ``sw_mm_vth0_<device>``/sqrt(l·w·mult) times a
unit normal draw to every device (``delvto`` in ``models_fet.spice``, l and w in
um, the coefficients in ``models_global.spice``). For
``nfet_01v8`` the draw sits inside the term that the model scales by its
geometry factors (0.008·8/l + 0.992)(0.035·7/w + 0.965)(0.001·56/(w·l) + 0.999),
which is 1.285 at 2/0.5 um. For ``pfet_01v8_lvt`` it is added after that
scaling. The oxide-thickness mismatch is commented out in the model files, so
the threshold is the only mismatch. For a pair of devices the difference has
sigma sqrt(2)·A/sqrt(W·L) (Pelgrom). The sizes are those of
``cells/sar10_comp.spice``.

.. list-table::
   :header-rows: 1

   * - Devices
     - Model
     - W/L
     - Area
     - A (kit)
     - σ(ΔVT) of the pair
   * - XINP, XINN, input pair
     - ``pfet_01v8_lvt``
     - 16/0.5 um
     - 8 um²
     - 10.89 mV·um
     - 5.44 mV
   * - XLPP, XLPN, latch PMOS
     - ``pfet_01v8_lvt``
     - 3/0.5 um
     - 1.5 um²
     - 10.89 mV·um
     - 12.57 mV
   * - XLNP, XLNN, latch NMOS
     - ``nfet_01v8``
     - 2/0.5 um
     - 1 um²
     - 3.356 mV·um × 1.285
     - 6.10 mV

The pair's ΔVT appears at the input as it is, so the pair alone gives an offset
sigma of 5.44 mV. The latch pairs add their share divided by the gain of the
integration at the moment the latch takes over, which no bench measures yet.
The trim bank's units are off at word 0 and their threshold mismatch moves their
capacitance very little.

``comparator_trim`` in run 16 measured an untrimmed sigma of 4.07, 4.18 and
4.28 mV at tt, ss_cold and ff_hot over 20 samples. That is below the pair's own
5.44 mV, which the latch can only raise. From 20 samples the 90% interval of the
true sigma is 0.79 to 1.37 times the measured one, 3.2 to 5.6 mV at tt, and 20
samples of a 5.44 mV spread read 4.07 mV or less about once in 15. The three
corners draw the same 20 seeds, so they do not confirm each other. The
difference is not resolved, and a larger sample of ``comparator_trim`` would
resolve it. Either figure sits well inside the 8 mV limit, and the smallest
one-sided trim range, 37.0 mV at ss_cold, covers 6.8 times the pair's 5.44 mV.

Switch on-resistance from settling
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In track the top plate follows the input through the switch. The worst step on
one side is the whole input range, 1.2 V, after a channel change or a
full-scale jump between conversions. To end within 0.1 LSB the plate must come
within 0.117 mV on each side (the two sides' errors add to 0.234 mV, 0.1 of the
2.34 mV LSB), which takes ln(1.2 V / 0.117 mV) = 9.24 time constants.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Quantity
     - Value
     - Source
   * - Track phase
     - 750 ns
     - six CLK cycles at 8 MHz
   * - Time constants for 0.117 mV after a 1.2 V step
     - 9.24
     -
   * - Largest time constant, 750 ns / 9.24
     - 81 ns
     -
   * - Array a side at ss_cold, extracted, capacitors high
     - 6.15 pF
     - run 16, ``cdac_weights``
   * - Cp against Ctot at ss_cold, from the coded range of 2.3559 V
     - 1.87%
     - run 16, ``adc_dc``
   * - Ctot + Cp a side
     - 6.27 pF
     -
   * - Largest resistance in the path, 81 ns / 6.27 pF, less the benches' 50 Ω source
     - 12.9 kΩ
     -
   * - Ron of the sampling switch at ss_cold, 0 to 1.2 V
     - 74 to 90 Ω
     - cell netlist, ``Xsw`` in ``cells/sar10_bootsw.spice``
   * - Its time constant with 50 Ω and 6.27 pF, and 9.24 of them
     - 0.88 ns, 8.1 ns
     -

Settling alone would allow a switch about 140 times weaker than the one drawn.
The switch is sized for distortion instead. The block budget of 300 Ω over the
input range at ss_cold holds the signal-dependent part of Ron small against the
top plate's time constant at the near-Nyquist input, and the width is kept at
10 um because every micron adds about 0.9 fF to Cp. Run 16 gives a switch SFDR
of 107.0 to 107.2 dB at the three corners (``switch_sfdr``).
