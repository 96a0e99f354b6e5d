* SAR10 converter decisions against the ideal residue, seven DC inputs
.include $ROOT/cells/sar10_core.spice
.include $ROOT/benches/sar10_logic.spice

* Supplies and references
vdd vdd 0 {vdd}
vrefp_source vrefp_supply 0 {vrefp}
rrefp vrefp_supply vrefp 10
vcm_source vcm_supply 0 {vcm}
rvcm vcm_supply vcm 10

* Clock, reset, enable
* 8 MHz, every edge a PWL point: a PULSE source loses some edges' breakpoints
.include $ROOT/benches/sar10_clock.spice
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 580n 0 581n {vdd})
rrst rst_source rst_n 50
ven en_source 0 {vdd}
ren en_source en 50

* Differential input, stepped 100 ns into each hold
* -1.13 V, -0.1629 V, -1.3 mV, +0.6 mV, +0.1629 V, +0.57 V, +1.13 V, sampled at
* 1.375 us + k x 2 us. The inputs next to zero try the MSB transition, and those at
* +-0.1629 V gave the wrong decisions of the default solver tolerance at ss_cold.
vinp vinp_source 0 pwl(0 {vcm-0.565} 1.475u {vcm-0.565} 1.476u {vcm-0.08145} 3.475u {vcm-0.08145}
+ 3.476u {vcm-0.00065} 5.475u {vcm-0.00065} 5.476u {vcm+0.0003} 7.475u {vcm+0.0003}
+ 7.476u {vcm+0.08145} 9.475u {vcm+0.08145} 9.476u {vcm+0.285} 11.475u {vcm+0.285}
+ 11.476u {vcm+0.565})
rinp vinp_source vinp 50
vinn vinn_source 0 pwl(0 {vcm+0.565} 1.475u {vcm+0.565} 1.476u {vcm+0.08145} 3.475u {vcm+0.08145}
+ 3.476u {vcm+0.00065} 5.475u {vcm+0.00065} 5.476u {vcm-0.0003} 7.475u {vcm-0.0003}
+ 7.476u {vcm-0.08145} 9.475u {vcm-0.08145} 9.476u {vcm-0.285} 11.475u {vcm-0.285}
+ 11.476u {vcm-0.565})
rinn vinn_source vinn 50

* Converter, trim word 0
xcore vinp vinn vrefp vcm vdd 0 sample comp_clk
+ up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ 0 0 0 0 0 0 0 0 outp outn sar10_core
xlogic clk rst_n en outp outn sample comp_clk
+ up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done vdd sar10_logic

* The default reltol of 1e-3 lets the solver decide the comparator at ss_cold:
* decisions at ideal residues up to 0.34 LSB went the wrong way. At 3e-4 every
* decision agrees with a run at 1e-4 (design failure notes).
.options klu bypass=1 reltol=3e-4
.tran 5n 14.7u 0 50n
.save v(comp_clk) v(outp) v(xcore.topp) v(xcore.topn)

.control
run
wrdata adc_decisions.txt v(comp_clk) v(outp) v(xcore.topp) v(xcore.topn)
.endc
.end
