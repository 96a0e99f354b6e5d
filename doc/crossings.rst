Crossing runs
=============

The sign-off corners pair the slow process with 1.7 V and -40 C, and the fast
process with 1.9 V and 85 C. The supply and temperature ranges allow other
combinations, and the passives can sit at the opposite corner to the
transistors. Before the corners count as closed we run the shortest bench of
each block once at those crossings, hold a production trim word over
temperature and supply, and leave the switch idle with EN low for 1 ms.

None of this runs in CI. ``make crossings`` runs ``signoff run`` on
``crossings/sar10_crossings.toml`` with two cores (``CROSSINGS_JOBS``), prints
the verdict, and writes ``build/crossings/summary.md`` and every printed figure
to ``build/crossings/figures.csv``. The target fails when a row fails or a run
gives no value. The block benches are the sign-off decks, judged against the
same limits as the sign-off rows.

Corners
-------

Every corner sets VREFP = 1.2 V and VCM = 0.6 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - VDD
     - Temperature
     - Resistors and capacitors
     - Benches
   * - slow_cold
     - ss
     - 1.7 V
     - -40 C
     - high
     - block benches
   * - fast_hot_low
     - ff
     - 1.7 V
     - 85 C
     - low
     - block benches, EN-low run
   * - ss_low_passives
     - ss
     - 1.7 V
     - -40 C
     - low
     - block benches, array
   * - ff_high_passives
     - ff
     - 1.9 V
     - 85 C
     - high
     - block benches, array
   * - slow_cold_high
     - ss
     - 1.9 V
     - -40 C
     - high
     - switch stress
   * - fast_cold_high
     - ff
     - 1.9 V
     - -40 C
     - low
     - switch stress
   * - ff_hot
     - ff
     - 1.9 V
     - 85 C
     - low
     - EN-low run
   * - trim_tt, trim_ss, trim_ff
     - tt, ss, ff
     - 1.8 V
     - 27 C
     - nominal, high, low
     - trim drift

Block benches
-------------

Each row below is the sign-off row of the same name, with the same limit. The
switch and the comparator are schematics, and every bench that holds the array
simulates its extraction. Every figure in this page comes from one ``make
crossings`` (``signoff run -j 2 crossings/sar10_crossings.toml``) on commit
be48a1e unless a note says otherwise.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - slow_cold
     - fast_hot_low
     - ss_low_passives
     - ff_high_passives
   * - decision_time
     - ≤ 20 ns
     - 5.91 ns (3)
     - 3.58 ns (3)
     - 5.46 ns (3)
     - 3.31 ns (3)
   * - trim_step
     - ≤ 1.2 mV
     - 0.375 mV
     - 0.763 mV
     - 0.375 mV
     - 0.813 mV (1)
   * - trim_range
     - ≥ 32 mV
     - 37.0 mV
     - 72.6 mV
     - 37.4 mV
     - 77.7 mV (1)
   * - switch_sfdr
     - ≥ 68 dB
     - 98.82 dB
     - 105.92 dB
     - 98.15 dB
     - 108.70 dB
   * - switch_startup
     - ≤ 2 cycles
     - 0.44 (2)
     - 0.43 (2)
     - 0.43 (2)
     - 0.43 (2)
   * - switch_stress
     - ≤ 1.95 V
     - 1.734 V
     - 1.711 V
     - 1.734 V
     - 1.910 V
   * - switch_channel_change_stress
     - ≤ 1.95 V
     - 1.734 V
     - 1.711 V
     - 1.734 V
     - 1.910 V
   * - switch_powerdown_track_stress
     - ≤ 1.95 V
     - 1.700 V
     - 1.700 V
     - 1.700 V
     - 1.900 V
   * - switch_stress_sine
     - ≤ 1.95 V
     - 1.735 V
     - 1.713 V
     - 1.735 V
     - 1.912 V
   * - weight_error_rss
     - ≤ 0.085 LSB
     -
     -
     - 0.0111 LSB
     - 0.0077 LSB

(1) In the run of ``make crossings`` this corner's ``comparator_trim_dac``
passed the bench's 20-minute limit, with a CI run loading the machine beside
it, and gave no value. The figures are from a rerun of that corner alone on the
same commit, ``signoff sim -j 1 crossings/sar10_crossings.toml
comparator_trim_dac --corner ff_high_passives`` (824 s).

(2) At be48a1e the bench counted cycles until the boost capacitor, rather than
the gate drive, came within 5% of its settled value. It now counts track
phases after power-up until the gate drive at the end of every later track
phase is within 5% of the drive at the end of the last one before the
power-down. These four crossings have not been run on that count yet.

(3) At be48a1e the comparator decided with trim word 0 only. The bench now
also decides with words +127 and -127, each at 0.5 mV about its own threshold,
and gives the worst of the three. These four crossings have not been run on
that bench yet.

The switch meets every row at every crossing. Its thin-oxide stress follows
the supply, and the worst case of these four is ff_high_passives at 1.91 V, the
same 1.9 V supply as ff_hot. The 5 V devices in the switch see up to 2.98 V there. With the
supply at 1.7 V the sampling switch still has 1.52 to 1.58 V of gate drive at
the end of the first track, and the SFDR stays above 98 dB.

The comparator decides within 5.91 ns at slow_cold and meets its trim rows at
every crossing. The trim step is largest at ff_high_passives (0.813 mV), where
the fast process and the heat raise the pair's I/gm, and the range is smallest
at slow_cold (37.0 mV). The bench also prints the comparator's noise estimate,
which came out at 0.78 mV (slow_cold), 0.52 mV (fast_hot_low), 0.84 mV
(ss_low_passives) and 0.42 mV (ff_high_passives), over the 0.35 mV budget
everywhere. That was the earlier estimate, taken with the reset switches half on;
at its present bias (the pair at its integration current, reset switches off) it
reads 0.10 to 0.18 mV at the sign-off corners (datasheet, Comparator noise), and
these crossings have not been rerun with it.

The array has no supply, so only the capacitor corner reaches it. Its weights
at ss_low_passives and ff_high_passives are the ones the array configuration
finds at ff_hot and ss_cold. The unit measures 8.18 fF with the capacitors low
and 11.90 fF with them high.

Switch stress at 1.9 V and -40 C
--------------------------------

The sign-off corners and the crossings above put 1.9 V only with 85 C, while
the switch's stress at ss_cold already rises 34 mV above its 1.7 V supply. We
therefore ran the two switch benches at 1.9 V and -40 C on both process corners
as well. The switch is the schematic and the array is its extraction, as in
every other crossing run. The figures come from ``signoff sim
crossings/sar10_crossings.toml switch_startup switch_sfdr --corner NAME`` on
commit 0233a8c, with the 10 um sampling switch.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - slow_cold_high
     - fast_cold_high
   * - switch_stress
     - ≤ 1.95 V
     - 1.928 V
     - 1.915 V
   * - switch_channel_change_stress
     - ≤ 1.95 V
     - 1.927 V
     - 1.914 V
   * - switch_powerdown_track_stress
     - ≤ 1.95 V
     - 1.900 V
     - 1.900 V
   * - switch_stress_sine
     - ≤ 1.95 V
     - 1.928 V
     - 1.918 V

Every 1.8 V device stays within the limit at both corners. The largest stress
is the drain-source voltage of a SAMPLE buffer device (``xbuf2n`` or
``xbuf3p``) just after SAMPLE changes, 28 mV above the supply at slow_cold_high,
which leaves 22 mV of margin. In the power-down with SAMPLE high the stress is
the supply itself. The 5 V devices see up to 3.04 V (slow_cold_high) and
3.01 V (fast_cold_high), in the same power-down, on the boost capacitor's
recharge device (``xchg``).

The same runs give an SFDR of 108.5 dB (slow_cold_high) and 102.6 dB
(fast_cold_high), and a start-up of one track phase at both corners, with a
gate drive of 1.800 and 1.772 V at the end of the last track before the
power-down. Neither row is held at these two corners. With the 30 um switch
(commit 1fb01bc) the stress figures were within 3 mV of these, and the SFDR was
99.9 and 96.8 dB.

One-pass trim
-------------

Production trims once, at 27 C and 1.8 V. The ``trim_drift`` bench runs the
comparator-alone search of ``comparator_trim`` at 27 C and 1.8 V on each
process corner, with three mismatch samples a corner, and then holds that word
and finds the threshold again by bisection on the input at -40 C and 85 C (at
1.8 V) and at 1.7 V and 1.9 V (at 27 C). Each condition runs in its own ngspice
process from the corner's header with the temperature and supply replaced. The
word is measured once more at 27 C and 1.8 V in the same way, and the bench
fails if the two thresholds differ by more than 80 uV, because the new process
would then have drawn another mismatch sample. They agreed within 66 uV.

The datasheet (Production trim) gives the one-pass residuals of the present
bench, with the noise estimate taken at the integration bias, over ten samples
at trim_tt and three at trim_ss and trim_ff. The table below is the earlier run:
the threshold left at 27 C and 1.8 V and the threshold with the same word held
at each end of the ranges, in mV, from the rerun of ``make crossings`` on commit
be48a1e (schematic comparator, noise estimate 0.48 to 0.50 mV at the earlier
bias).

.. list-table::
   :header-rows: 1

   * - Run
     - Word
     - Untrimmed
     - 27 C, 1.8 V
     - -40 C
     - 85 C
     - 1.7 V
     - 1.9 V
   * - trim_tt sample 1
     - +7
     - -4.19
     - -0.12
     - -0.16
     - -0.63
     - -0.39
     - +0.05
   * - trim_tt sample 2
     - -1
     - +0.63
     - -0.01
     - +0.27
     - -0.24
     - +0.07
     - -0.08
   * - trim_tt sample 3
     - +14
     - -8.06
     - +0.05
     - -1.25
     - +0.38
     - -0.66
     - +0.59
   * - trim_ss sample 1
     - +8
     - -3.81
     - +0.01
     - -0.13
     - -0.29
     - -0.26
     - +0.18
   * - trim_ss sample 2
     - -2
     - +0.63
     - -0.26
     - +0.14
     - -0.53
     - -0.13
     - -0.37
   * - trim_ss sample 3
     - +18
     - -8.31
     - +0.31
     - -1.36
     - +0.99
     - -0.53
     - +0.97
   * - trim_ff sample 1
     - +6
     - -4.56
     - -0.39
     - -0.26
     - -1.25
     - -0.63
     - -0.31
   * - trim_ff sample 2
     - -1
     - +0.38
     - -0.26
     - +0.01
     - -0.47
     - -0.19
     - -0.33
   * - trim_ff sample 3
     - +11
     - -7.81
     - -0.32
     - -1.28
     - -0.41
     - -0.88
     - -0.00

Every held word stays within the 1.5 mV limit at each end taken alone, and the
worst is 1.36 mV at -40 C for the ss die whose untrimmed offset was -8.31 mV
(word +18). The drift grows with the size of the word: dies with words of -2 to
+8 move by at most 0.86 mV, and the three dies with words of +11 to +18 by 0.96
to 1.67 mV, the largest always at -40 C and against the sign of the word. We
think the trim step follows the pair's I/gm, which falls in the cold, while the
mismatch offset that the word cancels changes far less. Going by these runs, a
die with an untrimmed offset beyond about 9 mV (a little over two sigma) would
leave more than 1.5 mV at -40 C and 1.8 V after a one-pass trim at 27 C. The
specification's row searches the word at each corner, so it does not depend on
this, but a product that trims once should know it.

EN low for 1 ms
---------------

With EN low the logic holds SAMPLE low, so the switch is off and its boost
capacitor is recharged with no clock. ``benches/crossing_switch_idle.sp`` runs
one side's switch on the extracted array. It samples 0 V, holds SAMPLE low for
1 ms while the input moves to 1.2 V, and then gives the six-cycle track of
750 ns that the logic runs after EN rises, followed by three conversions. At
the end of the first track it compares the gate drive with that of the third
track and the top plate with the input. Nothing switches during the idle
millisecond, so the print step is 0.5 us and ngspice takes long steps there.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ff_hot
     - fast_hot_low
   * - Gate drive at the end of the first track, share of settled
     - ≥ 0.95
     - 1.006
     - 1.007
   * - Top plate against the input at the end of the first track
     - ≤ 0.117 mV
     - 0.14 uV
     - 0.13 uV
   * - Boost capacitor voltage lost over the idle millisecond
     -
     - 0
     - 0
   * - Top plate drift over the idle millisecond
     -
     - +9.8 mV
     - +9.4 mV

The limit on the top plate is 0.1 LSB on one side. The first track carries the
plate across the full 1.2 V and still settles to well under a microvolt. The
boost capacitor loses nothing that the run resolves, because it stays on its
recharge path for the whole idle time. The top plate leaks by under 10 mV in
the millisecond, which the first track removes.

Run time
--------

The run took 5,053 s on two cores, with a CI run on the same machine for most of
it. Times are per run, from the run folders.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Longest run
     - All runs
   * - trim_drift
     - 9
     - 786 s
     - 5,133 s
   * - comparator_trim_dac
     - 4
     - 878 s (one more passed 20 minutes)
     - 2,174 s
   * - comparator_delay
     - 4
     - 301 s
     - 1,051 s
   * - switch_startup
     - 4
     - 95 s
     - 350 s
   * - switch_sfdr
     - 4
     - 44 s
     - 161 s
   * - switch_idle
     - 2
     - 3 s
     - 5 s
   * - cdac_weights
     - 2
     - 2 s
     - 3 s
