* SAR10 DAC settling at the compare instant: the sampled input, the C8 step and the C7 step
.include $ROOT/cells/sar10_core.spice

* Supplies and references
vdd vdd 0 {vdd}
vrefp_source vrefp_supply 0 {vrefp}
rrefp vrefp_supply vrefp 10
vcm_source vcm_supply 0 {vcm}
rvcm vcm_supply vcm 10

* Differential input of +0.3 V: the first decision moves C8 with DN8 (P side to
* ground, N side to VREFP), the second C7 with UP7, so both rail switches of
* each side step.
vinp vinp_source 0 {vcm + 0.15}
rinp vinp_source vinp 50
vinn vinn_source 0 {vcm - 0.15}
rinn vinn_source vinn 50

* Sequence from the logic's bridges
* Clock edges at 1.25 us (sampling), +gap (C8) and +2 gap (C7). Each output moves
* 1.1 ns after its edge with 1 ns edges, as the bridges do, and the comparator
* clock would rise 63.6 ns after each edge. The comparator stays in reset, as it
* is while the DAC settles, and loads the top plates with its input pair.
* The boost capacitor charges in the 500 ns hold before the 750 ns track.
.param edge0 = 1.25u
.param gap = 125n
.csparam supply={vdd}
.csparam sampling_edge={edge0}
vsample sample 0 pwl(0 0 500n 0 501n {vdd} {edge0 + 1.1n} {vdd} {edge0 + 2.1n} 0)
vdn8 dn8 0 pwl(0 0 {edge0 + gap + 1.1n} 0 {edge0 + gap + 2.1n} {vdd})
vup7 up7 0 pwl(0 0 {edge0 + 2 * gap + 1.1n} 0 {edge0 + 2 * gap + 2.1n} {vdd})

xcore vinp vinn vrefp vcm vdd 0 sample 0
+ 0 up7 0 0 0 0 0 0 0 dn8 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 outp outn sar10_core

* The error sought is a tenth of a millivolt on a 0.6 V step
.options klu reltol=1e-4
.save v(xcore.topp) v(xcore.topn)

.control
set num_threads=1

* In conversion timing, each edge 125 ns apart
* Both runs step at most 5 ns and leave the edges to the truncation-error
* control and the PWL breakpoints. A 0.5 ns limit here read the same errors
* within 0.002 LSB at every corner, and 5.31 against 5.28 LSB with the C8
* pull-down ten times too long, at four times the cost.
tran 0.2n 1.70u 0 5n
let difference = v(xcore.topp) - v(xcore.topn)
meas tran fast_sample find difference at=1.3136u
meas tran fast_c8 find difference at=1.4386u
meas tran fast_c7 find difference at=1.5636u

* Reference run with 1 us between edges, each value read just before the next edge
* The steps are moved with alter, because alterparam needs a reset, and the
* reset reloads the models for about 17 s.
let rise = sampling_edge + 1u + 1.1n
let high = sampling_edge + 1u + 2.1n
alter @vdn8[pwl] = [ 0 0 $&rise 0 $&high $&supply ]
let rise = sampling_edge + 2u + 1.1n
let high = sampling_edge + 2u + 2.1n
alter @vup7[pwl] = [ 0 0 $&rise 0 $&high $&supply ]
tran 0.2n 4.25u 0 5n
let difference = v(xcore.topp) - v(xcore.topn)
meas tran settled_sample find difference at=2.249u
meas tran settled_c8 find difference at=3.249u
meas tran settled_c7 find difference at=4.249u

* Errors in LSB of the nominal 2.4 V full scale
let lsb = 2.4 / 1024
let dac_settle_sample_lsb = (tran1.fast_sample - settled_sample) / lsb
let dac_settle_c8_lsb = (tran1.fast_c8 - settled_c8) / lsb
let dac_settle_c7_lsb = (tran1.fast_c7 - settled_c7) / lsb
* compose misreads some of these values, so the largest is found by comparison
let dac_settle_max_lsb = abs(dac_settle_sample_lsb)
if abs(dac_settle_c8_lsb) > dac_settle_max_lsb
  let dac_settle_max_lsb = abs(dac_settle_c8_lsb)
end
if abs(dac_settle_c7_lsb) > dac_settle_max_lsb
  let dac_settle_max_lsb = abs(dac_settle_c7_lsb)
end
let c8_step_mv = (settled_sample - settled_c8) * 1e3
let c7_step_mv = (settled_c7 - settled_c8) * 1e3
echo "dac_settle_sample_lsb = $&dac_settle_sample_lsb"
echo "dac_settle_c8_lsb = $&dac_settle_c8_lsb"
echo "dac_settle_c7_lsb = $&dac_settle_c7_lsb"
echo "dac_settle_max_lsb = $&dac_settle_max_lsb"
echo "c8_step_mv = $&c8_step_mv"
echo "c7_step_mv = $&c7_step_mv"
.endc

.end
