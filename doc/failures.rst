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
plate is now held at VSS through a device whose release is slowed by a MOS
capacitor.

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
With reltol = 1e-4 the decisions at ±1 mV came out in the wrong order at tt, so the
bench keeps reltol = 2e-5. The converter benches run at the default tolerance,
so their last decisions may carry solver error at the level of a fraction of an
LSB (a 9 us run with other solver settings moved two of four codes by 1 LSB).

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
