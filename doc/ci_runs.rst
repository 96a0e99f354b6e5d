CI runs
=======

Clean-clone runs of ``.ci/run`` with an empty HOME, in the order they were made.
Runs 1 to 11 ran on the 8-core machine with the sign-off jobs given, and were held
to the earlier budget of 30 minutes and 170 CPU-minutes. From run 12 the budget is
the run itself pinned to two cores (``taskset -c 0,1 bash .ci/run``), which must
finish within 90 minutes. Jobs is the number of sign-off jobs.

.. list-table::
   :header-rows: 1

   * - Run
     - Commit
     - Beside the clone
     - Jobs
     - Whole run
     - Sign-off
     - CPU of the sign-off
   * - 1
     - be48a1e
     - ``shared/``
     - 8
     - 3,025 s
     - 3,000 s
     - not printed (1)
   * - 2
     - 5133177
     - nothing
     - 8
     - 2,883 s
     - 2,861 s
     - 300 min (298 user, 2 system)
   * - 3
     - 7dc5bd7
     - nothing
     - 8
     - 1,596 s
     - 1,563 s
     - 183 min (182 user, 2 system)
   * - 4
     - 2b58cab
     - ``shared/``
     - 5
     - 1,395 s
     - 1,373 s
     - 146 min (145 user, 1 system)
   * - 5
     - f2173c5
     - nothing
     - 4
     - 1,739 s
     - 1,717 s
     - 152 min (150 user, 1 system)
   * - 6
     - ca360f0
     - nothing
     - 5
     - 1,791 s
     - 1,767 s
     - 185 min (183 user, 1 system)
   * - 7
     - 684c0d8
     - nothing
     - 5
     - 1,717 s
     - 1,692 s
     - 162 min (161 user, 2 system)
   * - 8
     - d3c4686
     - nothing
     - 5
     - 1,754 s
     - 1,717 s
     - 177 min (176 user, 2 system)
   * - 9
     - e851459
     - ``shared/``
     - 5
     - 1,379 s
     - 1,354 s
     - 141 min (140 user, 1 system)
   * - 10
     - ee672a7
     - nothing
     - 5
     - 1,302 s
     - 1,277 s
     - 128 min (127 user, 1 system)
   * - 11
     - 5a53b60
     - nothing
     - 5
     - 1,579 s
     - 1,551 s
     - 156 min (155 user, 1 system)

(1) The first run printed the CPU time from inside a pipeline, where it reads zero. Commit 5133177 changed only that line. A ``make crossings`` run on two cores shared the machine for the whole of run 1 and the first half of run 2, and the last minutes of ``make trim-scan`` on two cores the first five minutes of run 3. Runs 3 to 6 gave the same figures, value for value. Nothing else ran on the machine during runs 4 to 11. Runs 8 to 11 gave the same figures, value for value.

Runs 4 and 6 are the same configuration, five jobs on commits whose benches are identical, yet run 6 took 28% longer and 27% more CPU time: the same work runs at different speeds on this machine from one run to the next. Run 7 clocks the converter benches with every edge listed and keeps all 64 sine conversions (80 were simulated before; design failure notes, "Converter bench: codes after reset"), and its search takes two conversions less. Run 8 adds the guided trim DAC bench (132, 127 and 137 decisions in place of 172, 175 and 199). Each took less than the run before it for the benches it changed (the sine 760 s in run 7 against 819 and 1,013 s in runs 4 and 6, the trim DAC 1,326 s in run 8 against 1,566 s in run 7), but every bench that did not change ran slower in run 8 than in run 7 (``comparator_trim`` 2,383 s against 2,209 s): runs 7 and 8 took 162 and 177 CPU-minutes, against 30 minutes and 170 CPU-minutes. Run 9 ran the benches of run 8 with ``shared/`` beside the clone (only docs changed) in 1,379 s and 141 CPU-minutes, every bench faster than in run 8 (``comparator_delay`` 99 s against 193 s, ``adc_sine`` 756 s against 862 s). Runs 10 and 11 ran them again, with only docs, comments and a test's path changed, in 1,302 and 1,579 s and 128 and 156 CPU-minutes. The budget is met in runs 4, 7, 9, 10 and 11 and missed in runs 6 and 8, and only run 10 leaves the 40 CPU-minutes that the plan keeps for the model, the logic's bench and its flow (42). The item stands in ``signoff/pending``. On 2 cores, where fewer processes share the machine, 128 to 185 CPU-minutes would take about 65 to 95 minutes, within CI's 120. With eight jobs the sine bench's four processes and the search's second process oversubscribe the cores and every process runs slower (run 3); four jobs gave no gain (run 5).

What a run costs: a converter transient holds 883 MOSFETs (the comparator 377 of them, 254 in its trim bank; each driver bank 236; each switch 17) and spends about 70% of its time evaluating them. One conversion takes about 38 s of one core at tt (772 s for the old 20-conversion sine part with three to five other ngspice processes on the machine). A converter process uses about 720 MB, and processes slow each other: the first 4 us of a sine part took 53.7 s alone, 57 to 59 s each with four at once and 65 to 68 s each with eight. A comparator decision at the trim bench's tolerance takes about 1 s.

Bench times of run 8, from the run folders (``make signoff`` prints them), and each bench's share of its CPU time (the budget line a bench takes; run 7 in brackets):

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Longest run
     - All runs
     - Processes
     - CPU budget
   * - adc_sine
     - 1
     - 862 s (760 s)
     - 862 s
     - four side by side
     - 55 min (48)
   * - adc_dc (at tt with the search through DOUT beside the DC run)
     - 3
     - 1,170 s (1,073 s)
     - 2,286 s
     - two at tt (the DC run 565 s)
     - 45 min (37)
   * - comparator_trim
     - 60
     - 54 s (63 s)
     - 2,383 s
     - one
     - 38 min (35)
   * - comparator_trim_dac
     - 3
     - 453 s (543 s)
     - 1,326 s
     - one
     - 21 min (25)
   * - adc_decisions
     - 3
     - 261 s (227 s)
     - 709 s
     - one
     - 11 min (10)
   * - comparator_delay
     - 3
     - 68 s
     - 193 s
     - one
     - 3.1 min
   * - switch_startup
     - 3
     - 66 s
     - 190 s
     - one
     - 3.0 min
   * - switch_sfdr
     - 3
     - 26 s
     - 73 s
     - one
     - 1.2 min
   * - sar10_cdac configuration, DRC, LVS, extraction and its fault
     - 
     - 
     - about 30 s
     - 
     - 0.5 min

Each share is the run's CPU time in proportion to the time of the bench's processes.


Runs on two cores
-----------------

In run 12 the design review ran ``taskset -c 0,1 bash .ci/run`` on a clean
clone of 312ae76, so that ``nproc`` reported 2: 45 minutes and 88 CPU-minutes,
and it passed. That is the budget's reference, with about 45 minutes of two-core time
left for the settling bench, the decision time at the trim ends, the second
grading sigma, the model, the logic's bench and its flow.

Run 13 ran 0233a8c the same way, with an empty HOME and nothing beside the
clone. For its first 70 minutes other runs shared the other six cores (the sine
at ss_cold and ff_hot, the one-pass trim and the switch crossings), which slows
every process through the shared memory. It was stopped after 6,233 s, because
``adc_sine`` had passed its 40-minute limit by then, so the run would have
failed: the four parts of the sine and the DC run of ``adc_dc`` shared the two
cores, and at reltol = 3e-4 a conversion took about one CPU-minute at tt
against 38 s before. By then ``adc_dc`` had finished at every corner (47
minutes at tt with the search beside it), ``comparator_trim`` in 35 minutes for
its 60 runs, and ``comparator_delay``, ``switch_sfdr``, ``switch_startup`` and
two corners of ``comparator_trim_dac``; ``adc_decisions``, ``dac_settling`` and
the three faults had not started. Its figures are those of the run below, as far
as it went, except the comparator's, whose noise estimate then ran in the same
process.

The work of this commit range costs, on two cores: the converter benches 1.2
times as long at reltol = 3e-4, two more conversions a corner in
``adc_decisions``, the settling bench and its fault, the second start-up fault,
the decision time at three words, and a comparator trim search that ran about
1.6 times as long with the quiet search and the noise holds in its process. The
noise estimate now runs in a process of its own, which takes back part of the
last. The converter benches now may run 100 minutes each. The two-core budget is
open in ``signoff/pending``.

Run 14 ran 483dbca on all eight cores with five sign-off jobs, an empty HOME and
nothing beside the clone, with no other run on the machine. It passed in 2,748 s
(the sign-off 2,699 s), with 229 CPU-minutes in the sign-off runs. Bench times,
from the run folders:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Longest run
     - All runs
   * - adc_dc
     - 3
     - 1,835 s
     - 3,487 s
   * - comparator_trim
     - 60
     - 67 s
     - 2,745 s
   * - adc_sine (four processes)
     - 1
     - 1,277 s
     - 1,277 s
   * - comparator_trim_dac
     - 3
     - 411 s
     - 1,192 s
   * - adc_decisions
     - 3
     - 400 s
     - 1,170 s
   * - comparator_delay
     - 3
     - 199 s
     - 565 s
   * - dac_settling
     - 3
     - 108 s
     - 304 s
   * - switch_startup
     - 3
     - 68 s
     - 193 s
   * - switch_sfdr
     - 3
     - 25 s
     - 66 s
   * - the converter's three planted faults
     -
     -
     - 304 s

At 229 CPU-minutes the run would take about two hours on two cores, past both
the budget and CI's limit, so the two-core budget needs the converter benches
made cheaper, not the limits raised.


Run 15 ran cdc8c14 pinned to two cores, with an empty HOME and nothing else on
the machine. Since run 14 the decisions had moved into the DC run of
``adc_dc`` (twelve conversions a corner in place of the separate bench's seven
and the DC run's ten), ``dac_settling`` had dropped from about 95 s to 40 s a
corner, and the comparator trim no longer started on nominal devices. It was
stopped after 40 minutes. With two sign-off jobs the sine's four parts, the DC
run and the search through DOUT shared the two cores as six ngspice processes,
and each ran slower: the DC run at tt had taken 722 s of CPU time and was
still short of its twelve conversions, at least 57 s a conversion, where two
processes on the two cores take about 38 s (run 16). Six processes on two cores cost CPU time,
not only wall time.

Run 16 ran 140a570 the same way. A converter bench now runs at most half the
cores' worth of ngspice processes (``sar10/cores.py``), so on two cores the
sine's parts run one after another and the search follows the DC run. It
passed in 4,963 s (the sign-off 4,931 s) with 161 CPU-minutes in the sign-off
runs, within the budget of 90 minutes. Its figures equal those of run 14 value
for value, the 64 sine codes included, except ``dac_settling`` (at most 0.0001
LSB, the shorter bench) and ``decision_residue`` at ss_cold (0.059 LSB, the
last decision of the conversions at -1.14 and +1.14 V, which the old bench did
not convert). Bench times, from the run folders:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Longest run
     - All runs
   * - adc_sine (four parts, one after another)
     - 1
     - 3,081 s
     - 3,081 s
   * - adc_dc (at tt the search after the DC run)
     - 3
     - 1,839 s
     - 2,977 s
   * - comparator_trim
     - 60
     - 46 s
     - 1,580 s
   * - comparator_trim_dac
     - 3
     - 278 s
     - 768 s
   * - comparator_delay
     - 3
     - 175 s
     - 493 s
   * - switch_startup
     - 3
     - 57 s
     - 163 s
   * - dac_settling
     - 3
     - 43 s
     - 120 s
   * - switch_sfdr
     - 3
     - 23 s
     - 62 s
   * - the converter's three planted faults
     -
     -
     - 208 s

The sine and the search at tt are the two long chains, 51 and 31 minutes, and
the other benches fill the second core beside them. The 7 minutes left are
less than the model, the logic's bench and its flow will take, so those must
come with cuts of their own.

Run 17 ran bbac6e4 the same way, with the model, the logic's bench and its flow
in the sign-off, and ``FLOW_HOME`` passed through for the flow. It passed in
5,169 s (86 minutes; the sign-offs 5,111 s) with 165 CPU-minutes in the
sign-off runs, so within the budget of 90 minutes by 4 minutes. Every figure of
run 16 came out the same, value for value, and the five planted faults of
``signoff/sar10.toml`` and the array's fault were caught. Bench times, from the
run's own table:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Longest run
     - All runs
   * - adc_dc (at tt the search after the DC run, and a steps run at each corner)
     - 3
     - 1,331 s
     - 2,390 s
   * - adc_sine (four parts, one after another)
     - 1
     - 2,362 s
     - 2,362 s
   * - comparator_trim
     - 60
     - 38 s
     - 1,528 s
   * - model (ten samples at each corner and the nominal run at tt)
     - 31
     - 62 s
     - 1,420 s
   * - comparator_trim_dac
     - 3
     - 296 s
     - 831 s
   * - comparator_delay
     - 3
     - 178 s
     - 510 s
   * - logic_flow
     - 1
     - 203 s
     - 203 s
   * - switch_startup
     - 3
     - 66 s
     - 173 s
   * - dac_settling
     - 3
     - 46 s
     - 130 s
   * - switch_sfdr
     - 3
     - 23 s
     - 66 s
   * - logic
     - 1
     - 7 s
     - 7 s
   * - model_yield
     - 1
     - 4 s
     - 4 s
   * - the five planted faults of the converter and the logic
     -
     -
     - 216 s

The same sine record took 2,362 s here and 3,081 s in run 16, and the search at
tt 1,331 s against 1,839 s, with the same decks and the same results. The
machine was faster on this day, not the benches, so the 4 minutes left are no
margin: had every bench slowed as the sine did (1.30 times), the run would have
taken about 112 minutes, within CI's 120-minute stop but beyond the budget. The
model's 31 runs are the new cost (about 45 s each on one idle core, of which
about 18 s is ngspice instantiating the core's devices in the steps run and the
rest the comparator's search and noise estimate).

Runs 18 and 19 ran 85681e7 and a32d6d2 the same way, with the sixth planted
fault (``tests/faults/logic_dout_not_reset.patch``) in the sign-off. Their
benches and decks are those of run 17; between bbac6e4 and a32d6d2 only
comments, documents and plots, the text of ``signoff/pending``, the sixth fault
(its patch and its entry) and the about text of three rows of the limits file
changed. Run 18 passed in 2,854 s (the sign-offs 2,833 s)
with 93 CPU-minutes in the sign-off runs, and run 19 in 2,963 s (the sign-offs
2,938 s) with 97 CPU-minutes. Both caught the six planted faults of
``signoff/sar10.toml`` and the array's fault, and met every row. Nothing was
beside either clone, so the sign-off's lock check read not applicable; for
a32d6d2, ``signoff lock`` in the project's own folder, with the locked limits
beside it, passed. A clone with nothing beside it cannot show a lock
mismatch: 85681e7 passed run 18 and then failed the project's CI, which has the
locked limits beside the clone, because the locked file's about text for
``trimmed_offset``, ``decision_time`` and ``switch_sfdr`` had changed; a32d6d2
copies the locked file. Their figures were not compared with run 17's value for
value. Bench times of run 19, from the run's own table:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Longest run
     - All runs
   * - adc_dc (at tt the search after the DC run, and a steps run at each corner)
     - 3
     - 866 s
     - 1,437 s
   * - adc_sine (four parts, one after another)
     - 1
     - 1,428 s
     - 1,428 s
   * - comparator_trim
     - 60
     - 20 s
     - 804 s
   * - model (ten samples at each corner and the nominal run at tt)
     - 31
     - 35 s
     - 795 s
   * - comparator_trim_dac
     - 3
     - 164 s
     - 465 s
   * - comparator_delay
     - 3
     - 82 s
     - 234 s
   * - logic_flow
     - 1
     - 137 s
     - 137 s
   * - switch_startup
     - 3
     - 38 s
     - 112 s
   * - dac_settling
     - 3
     - 25 s
     - 67 s
   * - switch_sfdr
     - 3
     - 13 s
     - 37 s
   * - logic
     - 1
     - 6 s
     - 6 s
   * - model_yield
     - 1
     - 2 s
     - 2 s
   * - the six planted faults of the converter and the logic
     -
     -
     - 140 s

Every bench took less time than in run 17 (the sine record 1,428 s against
2,362 s, adc_dc's longest run 866 s against 1,331 s) with the same decks, so
the machine was faster on the day of these runs. The budget is still judged by
run 17, the slowest of the three.
