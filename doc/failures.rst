Design failures
===============

Each failure met while designing, with its cause and the fix now in the design.
Every figure here comes from a schematic simulation made while designing. The
drivers' figures come from a step bench of one array with its drivers at ss_cold
that was not kept. The switch's and the comparator's come from ``signoff sim``
runs of their own benches at the corners named. The trim bench's come from the
clean-clone run of commit ab7e0ae and from reruns of its run folders with the
changed bench, and the converter bench's from a 9 us run of ``adc_sine``.

Drivers: slow C8 step at ss_cold
--------------------------------
The C8 step was 173 LSB short of its final value 50 ns after the edge at ss_cold.
The VREFP switch has only 1.2 V of source-gate drive, and with its well at VDD the
body effect took most of that away. Its well now sits at VREFP and the two largest
bits got wider switches.

Drivers: VCM gates limit the DAC settling
-----------------------------------------
With the rail switches fixed, the top plate still overshot and decayed with a
22 ns time constant. While one bit steps, every other bottom plate is held at VCM
and the step's return charge flows through those minimum VCM gates. The VCM gates
are now low-Vt NMOS sized with the bit (4 um for C8 down to 0.42 um), and the C8
step settles within 0.1 mV in 30 ns at ss_cold.

Switch: boost charge lost through the recharge device
-----------------------------------------------------
With a weak top device the gate rose slowly while the bottom plate rose, and the
recharge PMOS returned boost charge to VDD, so the gate reached only VIN + 1.49 V
at tt. A strong top device with a weak bottom-plate device fixed it.

Switch: bottom plate floating at the start of track
---------------------------------------------------
The gate's charge pulled the floating bottom plate to -0.6 V, a 2.6 V stress. The
plate is now held at VSS through a device whose release is slowed by a MIM
capacitor (a MOS capacitor collapses near 0 V and let the node be kicked below
VSS).

Switch: bottom plate below VSS at the start of hold
---------------------------------------------------
The plate fell to -0.57 V at the start of hold. A fast clamp gated by the first
buffer stage fixed that. The same clamp acts while the top device is still on
and pulls the gate below VSS, which left 2.07 V on the recharge device at ff_hot.

Comparator: regular-Vt input pair too slow at ss_cold
-----------------------------------------------------
A decision took 45.8 ns at ss_cold because the regular PMOS threshold is near
1 V at -40 C and a 0.6 V common mode barely turns the pair on. The low-Vt PMOS
pair brought it to 2.2 ns.

Comparator: decisions set by numerical error
--------------------------------------------
At ±1 mV the decisions came out non-monotonic, with trapezoidal ringing at the
metastable point, because the differential signal during integration is below
the default relative tolerance. The trim bench runs with reltol = 2e-5.

Comparator: trim step too coarse
--------------------------------
The step was 3.2 mV at tt and 4.4 mV at ff_hot, since the integrating nodes were
too small for a minimum MOS unit. A fixed MOS load on each node halved it.

Converter bench: reset released on a clock edge
-----------------------------------------------
The first converter bench released RST_N at the same instant as a CLK rising
edge, so whether that edge started the track was a race, and the schedule came
out one cycle early. Reset is now released in the low half of CLK.

Logic build: library named after nothing
----------------------------------------
``ngspice vlnggen`` names its library after the first source that ends in ``.v``,
so with ``.sv`` sources it wrote a hidden ``.so`` and no ``sar10_cosim.so``. The
Makefile links the sources in under ``.v`` names in a work folder.

Logic build: a failed compile exits 0
-------------------------------------
``vlnggen`` returns 0 even when Verilator fails. The rule checks that the library
exists, and ``-Wall`` makes lint warnings fatal. A missing library is silent in
ngspice as well, which runs on with every logic output at 0, so the converter
benches fail when DONE never toggles.

Logic load: replacing a library under a running simulation
----------------------------------------------------------
Copying a new library over one that ngspice had loaded killed that run with a bus
error. The rule deletes the old library and renames the new one into place.

Comparator trim bench: memory at a short reset
----------------------------------------------
With a 30 ns cycle (15 ns reset) and minimum reset switches, one ss_cold sample
gave decisions that did not rise with the input at word -31, where the trim bank
loads the integrating nodes most. The reset switches are now twice minimum and the
bench resets for 40 ns of a 60 ns cycle.

Comparator trim bench: solver tolerance
---------------------------------------
With reltol = 1e-4 the first comparator's decisions at ±1 mV came out in the wrong
order at tt, so the bench kept reltol = 2e-5. The present comparator decides in
the right order at 1e-4 down to 10 uV steps, and its thresholds near word 0 agree
with those at 2e-5 within 2 uV, but at words +127 and -64 they move by up to
0.15 mV, which turned the step -127|-126 negative in a trim DAC run. So the search
of ``comparator_trim`` runs at 1e-4, in about half the time, and
``comparator_trim_dac`` stays at 2e-5. Rerun with 1e-4 (``signoff sim``, three
samples a corner, against the same samples of the clean-clone run of 5133177),
the search kept every one of the nine words, the untrimmed thresholds moved by at
most 0.38 mV (the new resolution is 0.5 mV) and the residuals by at most 0.12 mV
(ff_hot sample 3, 0.30 to 0.18 mV). The wrong last decisions of the first
converter at tt were not solver error but the comparator's kick: at
reltol = 2e-5 all 90 decisions of a nine-conversion run came out the same. At
ss_cold the default tolerance did decide the comparator (see "Converter: the
solver decided the comparator at ss_cold"), and the converter benches now run at
reltol = 3e-4.

Comparator trim bench: disagreeing decisions near the threshold
---------------------------------------------------------------
In the first run of all 60 samples, 8 runs stopped because two decisions a few
tens of uV apart disagreed near the threshold. The bench now takes the middle of
the region where 0s and 1s interleave and prints its width as
``decision_spread_mv``. It still fails where that width exceeds 0.25 mV. The
widths in the 8 runs were 0.02 to 0.10 mV.

Comparator trim bench: offset span at ff_hot
--------------------------------------------
At ff_hot the trim step is about 2.7 mV, so word -31 sits about 84 mV below a
sample's own offset. One sample's threshold at word -31 fell at -103 mV, outside
the ±100 mV search span. The span is now ±160 mV.

Switch: cascode stress at ss_cold
---------------------------------
The reworked switch keeps every device within 1.95 V at tt and ff_hot, but the
cascode of the gate pull-down reaches 1.964 V at ss_cold for 1.25 V input at the
start of hold, where the lower device pulls its source down faster than the slow
cascode discharges the boosted gate. A weaker lower device (2 um, then 1 um in
place of 4 um) brought ss_cold to 1.934 V but raised tt to 2.006 V and ff_hot to
2.047 V (2.15 and 2.19 V with 1 um), so the 4 um device was kept and the row
stays open.

Switch: power-down during track
-------------------------------
When VDD falls while SAMPLE is high, the boosted gate stays near VIN + VDD while
the pull-down and recharge devices see 0 V, which puts 2.74 to 2.86 V across thin
oxide. Two reworks of the cell did not remove it. The macro's reset holds SAMPLE
low, so the datasheet requires RST_N or EN low before VDD falls, and the case
stays an open row.

Switch bench: input below full scale
------------------------------------
The switch bench first drove the converter's -0.5 dBFS level, but the switch has no
coded range and the specification asks for a full-scale sine there. It now
drives 1.2 V differential peak. The figures at full scale are 106.3 / 106.7 /
89.2 dB and at most 1.927 V of stress (``signoff sim`` at the three corners).

Switch: thin oxide at a brown-out in track
------------------------------------------
With VDD falling while SAMPLE is high, the boosted gate stayed near VIN + VDD and
2.74 to 2.86 V stood across the thin recharge and pull-down devices. Moving only
the recharge device (Xchg) and the pull-down cascode (Xpdc) to 5 V devices mended
that case, but the thick cascode then let the gate fall late at the start of
hold, and the thin Xin, Xxb, Xtop and Xxp saw 1.874 V at tt (a wider cascode made
it worse: 1.900 V at 48 um, 1.913 V at 96 um, and it cost gate drive). A single
5 V pull-down without a cascode reached 2.008 V on Xin. A smaller Xbotfast let the
bottom plate fall to -0.22 V. With Xin, Xtop, Xxp and Xxb thick, Xxs set the
ff_hot maximum at 1.916 V (1.924 V on the sine). Every device with a terminal on
the boosted gate or the boost capacitor's top plate, and the top device's gate
pair, is now a 5 V device, and the largest thin-oxide stress is 1.912 V at
ff_hot (``signoff sim signoff/sar10.toml switch_startup`` and ``switch_sfdr`` at
the three corners, schematic switch on the extracted array).

Array: bit buses coupled to the top plate
-----------------------------------------
The first drawn array ran every bit's track through every column, beside narrow
shields, and gave a root-sum-square weight error of 0.305 LSB (C8 at
-0.274 LSB). Each bit's track picked up about 0.4 fF from TOP, the same for every
bit, which pulls C8 low against the sum. Tracks drawn only where a bit has units
gave 0.135 LSB, and grounded metal 2 over the row gaps and under the top-plate
bridges brought it to 0.012 LSB (``signoff extract`` on trial copies of the
script, capacitors to TOP summed).

Array: units next to the dummy ring
-----------------------------------
Before the columns were mirrored, units in the east column coupled 0.12 fF less
to TOP than inner units, and units in the south row 0.06 fF less. Mirroring the
even columns, so that bottom-plate pads face each other, cut the difference to
about 0.01 fF.

Array: via1 enclosure
---------------------
A 0.26 um via1 on a 0.14 um metal 1 track fails the KLayout deck's via.5a, which
needs 0.085 um of enclosure on two adjacent edges (658 errors). Each via1 now sits
on a 0.32 um metal 1 pad and the track pitch is 0.37 um.

Array: top-plate parasitic above its budget
-------------------------------------------
The plan gave the top plate 2% of Ctot (about 95 fF a side) for the switch, the
comparator and all wiring. The drawn array alone adds 139 fF a side (120 fF to
VSS and 19.5 fF to substrate): metal 5 straps over the bridges gave 187 fF,
metal 4 lines 139 fF, and leaving out the grounded metal 2 shields would give
95 fF but a weight error of 0.11 to 0.13 LSB, over the 0.085 LSB limit. The
shields were kept. The coded range shrank to ±1.150 V at ff_hot, which still held
the -0.5 dBFS sine (1.133 V) and the ±1.14 V DC inputs, but missed the ±1.171 V
that a Cp of 2% gives.

The array is now drawn so that the top-plate wiring runs over the units' own top
plates. Each column's top plates are joined by a metal 4 line over them, the
units are placed as vertical pairs of one bit whose bottom plates are joined in
metal 3 across the row gap (so half the line's crossings lie over the bit's own
plate), the lines meet in a bar in the gap above the top row with the shield
opened under it, and one line leaves through the north dummy row. Three recorded
attempts on the extracted array (``signoff run signoff/sar10_cdac.toml`` on trial
copies): the column lines alone gave 105.1 fF, the vertical pairs 78.5 fF, and
the bar moved inside 66.5 fF (62.0 fF to VSS, 4.5 fF to substrate), with the
weight error's root-sum-square at 0.014 to 0.021 LSB. What is left is mostly the
crossings of the gaps between pairs over the grounded shield, about 0.15 fF each.

The rest of Cp came from the sampling switch (about 27 fF at 30 um), the
comparator's pair and its kick-return units (about 21 fF) and the wire estimate
(10 fF), measured as the top plate's attenuation in an AC run of ``sar10_core``
with SAMPLE low (a trial deck, extracted array). The switch was ten times wider
than its on-resistance budget asks, and at 10 um it loads the plate a third as
much, with Ron of 74 to 90 ohm and an SFDR of 107 dB at ss_cold (99 dB at 30 um,
because the wide switch loaded the boost more). Taking out the kick-return units
gained 4 mV of full scale at ff_hot but doubled the untrimmed offset of one
ff_hot sample (-6.1 to -13.1 mV, ``comparator_trim`` samples 1 and 2), so they
stay. A smaller input pair (12 instead of 16 um) would gain 1.4 mV at the cost of
offset, and was not taken. The AC run gives ±1.1717 V at ff_hot with the 10 um
switch, and it read 3 to 5 mV of full scale below ``adc_dc`` on the old array.

Drivers: a parameter named ln
-----------------------------
The drivers' new length parameter for the VSS switch was first called ``ln``,
which ngspice reads as its natural-logarithm function, and every converter run
stopped with a formula error. It is now ``ldn``.

Converter bench: the logic's library path in a command bench
------------------------------------------------------------
The four-part ``adc_sine`` first included the logic's subcircuit by path, and
ngspice does not expand ``$ROOT`` inside a model card, so d_cosim found no
library, ngspice still exited 0, and every logic output stayed low. The bench
now inlines the logic with the path filled in, fails on d_cosim's load message,
and fails when DONE never toggles.

Converter bench: codes after reset
----------------------------------
Run in four parts with one conversion dropped from each, the near-Nyquist record
differed from the single long run in the second and third conversions of each
part, by up to 2 LSB (55.0 dB against 58.6 dB at tt on the first converter, from
``signoff sim signoff/sar10.toml adc_sine --corner tt`` on trial copies of both
forms of the bench, schematic array), so
codes near a threshold still move for about three conversions after reset. The
single long run had the same conversions at its own start. Each part now drops
four conversions, and on the first converter the record then matched the long
run in 60 of 64 codes. The other four were the long run's second and third
conversions, which still carried the recovery, and two late codes that moved by
2 and 1 LSB. The SNDR was 61.2 dB against 58.6 dB.

The cause was the bench's clock, not a recovery. Eight conversions of the first
part with no, one and two conversions dropped (schematic blocks, extracted
array, at tt) differed from the record only in the conversions sampled at 5.375
and 7.375 us, whichever conversion after reset they were, and there SAMPLE fell
3.4 ns late. ngspice's PULSE source finds its next breakpoint from the time
modulo the period, and the rounding of that remainder loses the breakpoint at
the end of some rising edges: 36 of the 336 in 42 us, first at 3.875 us, as a
PULSE source into a resistor shows on its own. A repeated PWL source loses 39.
The converter's CLK node drives only the logic's input bridge, so nothing else
holds a time point there; the solver stepped from the start of the edge to 4.1
ns after it, and the bridge saw the edge there. Near Nyquist the input moves by
about 3 mV differentially in 3.4 ns. Two of the 36 late edges fall on sampling
instants in the first 42 us, the other 34 delay one bit cycle each.

The converter benches now take their clock from ``benches/sar10_clock.spice``,
a PWL source with every edge written out (made by ``python3 -m sar10.clock``),
which loses none in 100 us. With it (``signoff sim signoff/sar10.toml adc_sine
--corner tt`` on two trial copies of the benches, extracted array), the record
with four conversions dropped from each part moved by one LSB at two of its 64
codes against the clean-clone record of ca360f0 (62.32 dB against 62.21 dB);
the 34 bit cycles that had started late now start on time, which was not traced
code by code. With no conversion dropped, three more codes moved by one LSB
against that record, two of them first conversions after reset (62.17 dB, the
same codes as the clean-clone runs of 684c0d8 and later). On a straight line fitted to the
record those two lie 0.04 and 0.02 LSB from a code transition, and the third
0.27 LSB; each part now runs its conversions 8 us earlier than before, and the
solver's time points shift with them, as codes near a transition also moved
under ``xtrtol`` (see "CI: the per-unit trim bank and the run time"). Each part
now keeps all of its 16 conversions, and the sine takes 64 conversions in place
of 80.

Drivers: kick turned differential at ss_cold
--------------------------------------------
With the VREFP pfet and the VSS nfet of each large bit matched at tt, the five
conversions of ``adc_decisions`` came out right at tt and ff_hot, but at ss_cold
the top plates moved by up to 1.38 mV differentially within 2 ns of each
comparator edge, with the sign following the code, and one decision at a
residue of -1.34 mV (0.57 LSB) went the wrong way. A regular pfet with 1.2 V of
gate drive has 1.3 to 1.9 times the nfet's on-resistance at -40 C, so the two
arrays held the common-mode kick differently. The VREFP switches are now low-Vt
pfets (l = 0.35 um), whose on-resistance stays within 0.93 to 1.28 times the
nfet's over the three corners. The largest kick at a residue under 4 LSB then
fell to 0.43 mV at ss_cold, and no decision went wrong at any corner
(``signoff sim signoff/sar10.toml adc_decisions`` at each corner, extracted
array).

Comparator: trim bank gate lines pulled by the node
---------------------------------------------------
The first eight-bit cut drove each bank's 64, 32 and 16 units from a minimum NOR
output. At ff_hot word 63 sat at 65.6 mV and word 64 below 63.7 mV, so the step
went negative, because the large banks pulled their own gate lines along while
the node integrated. Word 0 also sat 0.2 to 0.5 mV off the middle of words -1 and
+1, since the DIN side's gate lines were held by one nfet and the DIP side's by
two. The decode is now a NAND with a sized inverter for each bit and side, and
the 63|64 step is 0.515 mV at ff_hot with word 0 within 0.03 mV of the middle
(``python3 -m sar10.comparator_trim_dac`` on trial copies of the cell at ss_cold
and ff_hot).

Comparator: kick during integration
-----------------------------------
With the pair at 16/0.5 um and the arrays held through 100 and 300 ohm, the mean
differential kick over the integration was -1.43 mV at tt. A gentler tail turn-on
alone cut the peak from -11.5 to -4.2 mV but left the mean at -1.3 mV. A MIM unit
from each input to the tail's gate with a fast gate drive gave a +23 mV spike and
no change in the mean. The gentle turn-on (a 0.42/2 um pull-down on the tail's
gate) together with the MIM unit, which returns the pair's common-mode charge,
brought the mean to -0.17 mV and the peak to -2.1 mV (trial kick deck at tt,
schematic).

Comparator: where the untrimmed offset comes from
-------------------------------------------------
The kit's low-Vt pfet mismatch makes the first cut's 8/0.5 um pair alone about
7.7 mV of offset sigma, which matches the measured 7.7 to 8.9 mV, so the pair and
not the latch set it. The pair is now 16/0.5 um, and the sigma over 20 samples
is 4.2 to 4.4 mV (threshold-only runs on signoff's sample headers, seeds 1 to 20).
The larger pair adds its gate capacitance to the top-plate parasitic.

Comparator: the .noise bias point
---------------------------------
Taken at the latch's DC balance with CLK high, the pair sat in triode, the gain
to the output was about 0.02, and the estimate read 42 mV at tt. A bias with the
tail's gate at mid-supply read 3.45 mV at ss_cold because the tail was nearly
off. The estimate now holds DIP at a tenth of VDD during integration and runs
with mismatch switched off for the operating point, and reads 0.43 to 0.77 mV
over the corners. That is still over the plan's 0.35 mV and is labelled an
estimate. With mismatch on, the earlier bias gave densities about 1000 times too
high, and the cause was not found.

The estimate also follows the input difference at which the bias is found: on
the nominal comparator at tt it read 0.478 mV with equal inputs, 0.603 mV with
15.6 uV between them and 0.875 mV with 31.2 uV (``reltol`` and device bypass moved
it by under 1 uV). The bias sits where the latch is about to take over, and there
the gain to the output changes steeply with the balance of the pair. The trim DAC
bench took the bias at the nominal threshold (16 and 31 uV in two runs), so its
printed noise and the trim bench's differed; both now take it with equal inputs.
The figure stays an estimate and a stretch row.

That bias was not the comparator's own. The half-on reset switches set the gain
and added their noise, and the estimate rose with the input difference and in the
cold, where white noise of the pair falls with kT. The estimate is now taken where
the pair carries the mean current of its integration in a transient decision,
with CLK high so that the reset switches are off. Inductors of 1 MH hold DIP,
DIN, LP and LN at their mean levels of the integration, and the tail at the level
that gives the pair that current, so the nodes are free at the noise frequencies.
Holding the tail's gate part-way, the first try, left the reset switches
conducting 24 uS at ff_hot (6% of the pair's gm), because the same node drives
both, and holding the tail at its mean level gave a fifth of the current, because
the current is far from linear in that level. The estimate now reads 0.1 to 0.2 mV
over the corners and follows kT/gm of the pair, and the datasheet's noise table
gives its figures from the CI run.

Crossing bench: a print step that caps the time step
----------------------------------------------------
The 1 ms EN-low deck first asked for a 1 ns print step, which capped ngspice's
time step at 1 ns over the whole idle millisecond (1,008,390 points, 200 s). A
0.5 us print step gives 3,681 points in 5.6 s with the same figures.

CI: the per-unit trim bank and the run time
-------------------------------------------
With every trim unit its own device (254 in all, so that each draws its own
mismatch), a comparator decision takes about 2.3 times and a converter run about
1.4 times as long as with the first comparator. The clean-clone CI run of
5133177 took 2,883 s and 300 CPU-minutes, against 30 minutes and 170
CPU-minutes. Measured on one core, without changing any circuit:

- A comparator decision cost about 1.3 s at reltol 2e-5, nearly all of it in the
  regeneration, so a shorter reset phase gains little. Stopping the transient at the end of the
  compare phase of the last cycle (the latch output is read there, before the
  clock falls) takes a quarter off, reltol = 1e-4 with device bypass about half
  (see "Comparator trim bench: solver tolerance").
- The trim sample asked for 38 decisions on average. It now starts on nominal
  devices for its noise estimate and restores the mismatch with one reset in
  place of two, takes the untrimmed threshold from ±32 mV to 0.5 mV, and asks the
  comparator at the drawn input that halves the expected position of the
  threshold, centred on a line through the nearest bracketed words: 22 to 37
  decisions, with the same reads. A sample takes about 31 s in place of 120 s.
- ``comparator_delay`` forced a 20 ps step over 470 ns. A 50 ps step gives the
  decision time within 0.01 ns of it, and with device bypass the bench runs in a
  third of the time.
- The search through DOUT started one ngspice run a decision, each paying the
  load and 1.4 us of reset and first track before its conversion. It now replays
  the search on the decisions so far, follows it while the comparator alone's
  thresholds at the same corner make each outcome sure, and both ways past the
  first test in doubt, and runs all those tests in one converter run. Every read
  still comes from a simulated conversion; a batched conversion follows other
  conversions rather than a reset, and two decisions at one word that disagree
  by more than 0.25 mV fail the search. On the unit-test converter (0.6 mV a
  word, five offsets, hints exact) the runs fell from 18 to 33 to 4 to 7, and the
  conversions from 21 to 36 to 19 to 28.
- The logic's XSPICE devices make ngspice cut its truncation-error tolerance
  ``trtol`` from 7 to 1 ("Reducing trtol to 1 for xspice 'A' devices"), which
  ``set xtrtol`` overrides. At 7 a converter runs in half the time, but codes
  move: in ``adc_sine`` 6 of the 64 codes moved by one LSB (7 at ``xtrtol=3``;
  61.74 and 61.68 dB against 62.21 dB), both against the record of the
  clean-clone run of 5133177 on the same netlist, and in ``make first-look`` the
  codes at -0.9 and +0.9 V moved by one LSB. ``adc_decisions`` gave the same
  figures at 7 (no wrong decision in 50, kick 3.34 against 3.31 mV at tt), but
  the batched search through DOUT failed at 7: at word 3, five conversions in one
  run at -0.48 to +0.18 mV came out out of order (510, 512, 511, 512, 510), so two
  decisions disagreed over 1.33 mV. At trtol 1 the same eight inputs, in one run
  at word 0 and in one at word 3, came out in order. Every converter bench keeps
  trtol at 1. At the tighter reltol of today's benches it still moves decisions:
  four conversions at ss_cold (0.3, -0.163, +0.163 and 1.14 V, trial runs on
  cdc8c14's netlist) ran 1.4 times as fast at ``xtrtol=7`` with reltol 1e-4 or
  ``xtrtol=3`` with 3e-4, and 2 times at ``xtrtol=7`` with 3e-4, but decided
  wrongly at ideal residues of 0.14 LSB, and of up to 0.30 LSB in the last,
  where trtol 1 decides all 40 right. Gear integration saved 5% at reltol 1e-3
  and cost more at 3e-4.

The clean-clone run of 7dc5bd7 took 1,596 s and 183 CPU-minutes with the 64
sine codes unchanged. With eight sign-off jobs the sine's four processes and
the search's second one oversubscribe the cores, and every process ran slower:
the clean-clone run of 2b58cab with five jobs took 1,395 s and 146 CPU-minutes
(four jobs: 1,739 s and 152). The sine record (52 CPU-minutes) and ``adc_dc``
with the search (36) are the largest parts. A second clean-clone run with five
jobs (ca360f0, the same benches) took 1,791 s and 185 CPU-minutes, with the same
figures: the machine runs the same work a quarter slower in some runs, so the
budget is met in one run of two, and even then only 24 of the 40 CPU-minutes
that the plan keeps for the model and the logic's bench and flow are left. The
item stands in ``signoff/pending``.

Two more changes cut the work itself. The sine record keeps every conversion
of its four parts (64 simulated in place of 80; see "Converter bench: codes
after reset"), and the trim DAC bench asks each decision where it halves the
expected position of the threshold: 132, 127 and 137 decisions in place of 172,
175 and 199, with each threshold still within 50 uV (on the scan tables of
``make trim-scan`` the old search takes exactly the decisions it took in CI).
Taking the trim bench's untrimmed threshold after the search, guided by the
words that the search bracketed, was tried and left out: over four samples at
tt it took 124 decisions in place of 113, because the search then lacks the
threshold at word 0 that guides its own decisions. The clean-clone runs of
684c0d8 and d3c4686 took 1,717 and 1,754 s and 162 and 177 CPU-minutes. The
benches that changed took less than before, and those that did not ran slower
in the second run than in the first (``comparator_trim`` 2,383 s against 2,209
s), so the budget of 170 CPU-minutes is met in one run of the two. Three more
runs with the benches of d3c4686 (e851459, ee672a7 and 5a53b60) took 1,379,
1,302 and 1,579 s and 141, 128 and 156 CPU-minutes. Only the run of ee672a7
leaves the 40 CPU-minutes that the plan keeps for the model, the logic's bench
and its flow. A converter transient holds 883 MOSFETs and spends about 70% of
its time evaluating them: about 38 s of one core a conversion at tt, where the
plan's budget line for the sine (15 minutes for 64 conversions) allows 14 s.

The trim sample no longer starts on nominal devices. Its noise estimate has a
process of its own, so the decision on nominal devices and the reset that
restored the mismatch were dropped, and the search's process loads with the
header's mismatch. Every comparator process is reset once after its load,
because each decision then takes about a fifth less CPU time (0.52 against
0.65 s at tt, for a reset of 0.34 s). The printed figures of samples 1 and 2
at tt and ss_cold and those of the trim DAC bench at tt stayed the same, and in
paired runs a sample took 20.9 s of CPU time against 21.7 s.

CI: more converter processes than cores
---------------------------------------
On two cores the sine bench started its four parts at once and ``adc_dc``
started the search through DOUT beside its DC run, so six converter processes
shared the two cores (run 15 of ``doc/ci_runs.rst``, stopped after 40 minutes).
Time slicing cost CPU time as well as wall time: the DC run at tt took at least
57 s of CPU time a conversion, against about 38 s with two processes on the two
cores. A converter bench now runs at most half the cores' worth of ngspice
processes (``sar10/cores.py``), the sine's parts in waves and the search after
the DC run on two cores. The next run passed in 83 minutes on two cores with
the same figures. Two more cuts came with it: ``dac_settling`` steps at most
5 ns in its fast run and moves its reference edges with ``alter`` in place of a
reset, about 40 s a corner in place of 95 s with the same figures within
0.001 LSB, and the decisions are judged in the DC run of ``adc_dc`` in place of
a bench of their own, which converted seven inputs a corner.

Converter: the solver decided the comparator at ss_cold
-------------------------------------------------------
``dc_linearity`` read 1.29 LSB at ss_cold, with the two inputs either side of
zero (-0.163 and +0.163 V) 145 codes apart where the line gives 143.3. The eight
codes were 10, 153, 297, 439, 584, 726, 870 and 1014. A run of ``adc_dc`` at
ss_cold on 312ae76 with the top plates saved (a trial copy of the bench) showed
that the plates were right and the comparator was not: judged against the ideal
residue, the seventh decision of -0.163 V went low at +0.31 LSB and that of
+0.163 V high at -0.31 LSB, and other conversions had wrong decisions at 0.07 to
0.17 LSB. The plates' difference just before each edge agreed with the ideal
residue within 0.4 LSB, and the DAC settled within 0.0001 LSB by the compare
instant (``dac_settling`` at ss_cold), so neither settling nor the first
decision against the later ones was the cause.

The cause was the solver's error tolerance. Four conversions (0.3, -0.163,
+0.163 and 1.14 V, same converter, ss_cold) gave 643, 439, 584 and 1014 at the
default reltol of 1e-3, with four wrong decisions at up to 0.34 LSB, and 644, 440,
583 and 1013 with every decision right at reltol = 1e-4, 3e-4 and with Gear
integration at 1e-3. At -40 C the pair integrates for 3.6 ns and builds a few
millivolts between the drains before the latch takes over, which is near what
the default tolerance lets the trapezoidal steps get wrong. The converter
benches (``adc_dc`` with its search, ``adc_decisions``, ``adc_sine`` and the
first look) now run at reltol = 3e-4, which took 1.2 times as long as the
default. Ten conversions of ``adc_dc``'s inputs at ss_cold gave the same codes at
3e-4 and with Gear: 10, 153, 296, 440, 583, 727, 870 and 1013, an endpoint error of
0.57 LSB, below the 6/7 LSB that a linear quantizer can read on eight inputs.
``adc_decisions`` read 0 at ss_cold because none of its five inputs then led to a
small residue where the error struck. It now converts seven inputs, with
+-0.163 V among them, and judges each decision against the ideal residue.

The same error cost the sine record at ss_cold 4.5 dB: 58.15 dB against 62.61 dB
for an ideal quantizer at the converter's gain, in the review's run on 312ae76.
With the converter at reltol = 3e-4 (and the array and switch of this commit
range) the record gives 61.87 dB against 61.91 dB at ss_cold and 62.62 dB
against 61.69 dB at ff_hot (``signoff sim signoff/sar10.toml adc_sine`` at each
corner, the runs of ``make sine-corners``, on 9903a59).


Start-up bench: a figure that the supply ramp set
-------------------------------------------------
``switch_startup`` counted clock cycles until the boost capacitor's voltage came
within 5% of its late value. SAMPLE is low while VDD ramps, so the capacitor
follows the supply and the figure was the ramp's own (0.43 cycles). With the
planted bootstrap slip it still read 0.43 cycles at tt while the gate drive at
the end of track fell from 1.65 V to 0.80 V. The bench now counts track phases
until the gate drive less the input, at the end of each track phase, stays
within 5% of its value at the last track before the power-down. The track
phases see inputs of 0.9, 0 and 1.2 V, and a working bootstrap keeps the drive
the same at each, so the slip reads 5 track phases at every corner and fails
the row, while the switch reads 1 (``signoff sim`` of the bench at each corner,
on a copy with the slip applied and on the design).

DAC settling bench: compose misreads a value
--------------------------------------------
The first cut of ``dac_settling`` gathered its three errors with ngspice's
``compose ... values`` and took the largest with ``vecmax``. Given 0.00017067,
``compose`` stored 0.00016171, so the largest error printed was not any of the
three. The bench now finds the largest by comparison, and takes the fast run's
values from its own plot (``tran1``), since ``$&`` carries only six digits.

Model steps run: the transient ran twice
----------------------------------------
The first cut of the model's steps run took 58 s where its log gave 39 s of
analysis and load. The deck had a ``.tran`` line and ``.meas`` lines as well as
a ``.control`` block with ``run`` and ``rusage``, and ngspice in batch mode ran
the transient twice (two "Initial Transient Solution" lines in the log). The
deck now holds its analysis and its reads in the ``.control`` block only, and
the log shows one transient.

Drift record: the repeat check at trim_ss sample 1
--------------------------------------------------
``make drift-record`` stops at trim_ss sample 1. ``trim_drift`` finds word 8's
threshold at +0.126 mV in the search's own ngspice process and at -0.081 mV in
a fresh one, beyond the bench's 80 uV repeat limit, and it did the same when
that die was run alone. The decisions at word 8 rise cleanly with the input in
both processes. The cause is not found and the limit is kept, so the item
stands in ``signoff/pending`` and the datasheet's drift plot shows the 16 dies
of the recorded runs of 9903a59 and f6bf75b.
