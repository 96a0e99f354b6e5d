* SAR10 logic: Verilator model through d_cosim, with bridges to analog nodes

.subckt sar10_logic CLK RST_N EN CMP_P CMP_N SAMPLE COMP_CLK
+ UP8 UP7 UP6 UP5 UP4 UP3 UP2 UP1 UP0
+ DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0
+ DONE VDDD

* Inputs
ain [CLK RST_N EN CMP_P CMP_N]
+ [d_clk d_rst_n d_en d_cmp_p d_cmp_n] sar10_logic_in

* Logic
* The pin order is that of the wrapper's vectors, most significant bit first.
* Use one instance a deck. A second one loads the same library, shares its
* static state and crashes ngspice.
alogic [d_clk d_rst_n d_en d_cmp_p d_cmp_n]
+ [d_sample d_comp_clk
+  d_up8 d_up7 d_up6 d_up5 d_up4 d_up3 d_up2 d_up1 d_up0
+  d_dn8 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0
+  d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+  d_done] sar10_logic_core

* Outputs
aout [d_sample d_comp_clk
+  d_up8 d_up7 d_up6 d_up5 d_up4 d_up3 d_up2 d_up1 d_up0
+  d_dn8 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0
+  d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+  d_done]
+ [SAMPLE COMP_CLK
+  UP8 UP7 UP6 UP5 UP4 UP3 UP2 UP1 UP0
+  DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+  DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0
+  DONE] sar10_logic_out

* The bridges are ideal and draw nothing from VDDD, which sets no level here.
* Thresholds and the high level follow the global parameter vdd instead.
.model sar10_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=100p fall_delay=100p
.model sar10_logic_core d_cosim simulation="$ROOT/build/rtl/sar10_cosim.so"
+ delay=1n
.model sar10_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=1n t_fall=1n

.ends sar10_logic
