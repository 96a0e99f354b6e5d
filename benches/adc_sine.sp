* SAR10 whole converter, 16 conversions of a near-Nyquist sine at -0.5 dBFS
.include $ROOT/cells/sar10_core.spice
.include $ROOT/benches/sar10_logic.spice

* Supplies and references
vdd vdd 0 {vdd}
vrefp_source vrefp_supply 0 {vrefp}
rrefp vrefp_supply vrefp 10
vcm_source vcm_supply 0 {vcm}
rvcm vcm_supply vcm 10

* Clock, reset, enable
* Reset is released in a low half of CLK, away from the rising edge, then the
* logic tracks for six cycles and samples first at the edge at 1.375 us.
* 8 MHz, every edge a PWL point: a PULSE source loses some edges' breakpoints
.include $ROOT/benches/sar10_clock.spice
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 580n 0 581n {vdd})
rrst rst_source rst_n 50
ven en_source 0 {vdd}
ren en_source en 50

* Input
* 31 periods in 64 conversions of 2 us, 1.133 V differential peak. The bench
* script runs the record in four parts side by side, and sets the phase so that
* each part samples the sine where its share of the record does.
.param amplitude = 0.5665
.param frequency = {31 / 64 * 500k}
.param phase = 0
vinp vinp_source 0 sin({vcm} {amplitude} {frequency} 0 0 {phase})
rinp vinp_source vinp 50
vinn vinn_source 0 sin({vcm} {-amplitude} {frequency} 0 0 {phase})
rinn vinn_source vinn 50

* Converter
xcore vinp vinn vrefp vcm vdd 0 sample comp_clk
+ up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ 0 0 0 0 0 0 0 0 outp outn sar10_core
xlogic clk rst_n en outp outn sample comp_clk
+ up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done vdd sar10_logic

* 16 conversions, all kept. The first conversion after reset converts as the
* later ones do: the errors once seen in the third and fourth were a PULSE
* clock's lost breakpoints, which sampled those two 3.4 ns late.
* KLU, device bypass and a 50 ns step ceiling take a third off the run time and
* leave the codes as they were with the defaults.
* The default reltol of 1e-3 lets the solver decide the comparator at ss_cold:
* decisions at ideal residues up to 0.34 LSB went the wrong way. At 3e-4 every
* decision agrees with a run at 1e-4 (design failure notes).
.options klu bypass=1 reltol=3e-4
.tran 5n 34u 0 50n
.save v(done) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(vdd) v(vrefp_supply) v(vcm_supply) i(vdd) i(vrefp_source) i(vcm_source)

.control
set num_threads=1
* The logic's XSPICE devices make ngspice cut the truncation-error tolerance trtol
* from 7 to 1. It stays at 1 here: with trtol at 3 or 7 the record runs in half
* the time, but 6 or 7 of its 64 codes move by one LSB.
run

* Power over 16 whole periods of 2 us, each source counted only if it delivers
let power_vdd = -v(vdd) * i(vdd)
let power_vrefp = -v(vrefp_supply) * i(vrefp_source)
let power_vcm = -v(vcm_supply) * i(vcm_source)
meas tran vdd_average avg power_vdd from=2u to=34u
meas tran vrefp_average avg power_vrefp from=2u to=34u
meas tran vcm_average avg power_vcm from=2u to=34u
let power_vdd_uw = vdd_average * 1e6
let power_vrefp_uw = vrefp_average * 1e6
let power_vcm_uw = vcm_average * 1e6
print power_vdd_uw power_vrefp_uw power_vcm_uw

* Codes on a 5 ns grid for the bench script
linearize v(done) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
wrdata adc_sine_codes.txt v(done) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.endc
.end
