comparator_delay: sar10_comp decision time at 0.5 mV overdrive

* supplies
VDD VDD 0 {vdd}
VCMS VCMS 0 {vcm}
RCM VCMS VCM 10

* differential input, -0.5 mV, +0.5 mV, -0.5 mV for the three decisions
.param vod=0.5m
VIP VIPS 0 PWL(0 {vcm-vod/2} 174n {vcm-vod/2} 175n {vcm+vod/2} 299n {vcm+vod/2} 300n {vcm-vod/2})
VIN VINS 0 PWL(0 {vcm+vod/2} 174n {vcm+vod/2} 175n {vcm-vod/2} 299n {vcm-vod/2} 300n {vcm+vod/2})
RIP VIPS VIP 50
RIN VINS VIN 50

* sampling switches onto the top plates
VSMP SMPS 0 PWL(0 {vdd} 100n {vdd} 101n 0 180n 0 181n {vdd} 225n {vdd} 226n 0 305n 0 306n {vdd} 350n {vdd} 351n 0)
RSMP SMPS SMP 50
XSWP VIP SMP INP 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSWN VIN SMP INN 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCP INP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=512
XCN INN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=512

* comparator clock, compare while high
VCLK CLKS 0 PULSE(0 {vdd} 110n 1n 1n 61.5n 125n)
RCLK CLKS CLK 50

XDUT INP INN CLK OUTP OUTN 0 0 0 0 0 0 0 0 VDD 0 sar10_comp

* logic input loads
XLPP LOADP OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLPN LOADP OUTP 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLNP LOADN OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLNN LOADN OUTN 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.save v(CLK) v(OUTP) v(OUTN)
* A 50 ps step gives the decision time within 0.01 ns of a 20 ps step, and device
* bypass moves it by under 0.001 ns, at a third of the run time
.options bypass=1
.tran 50p 470n 0 50p

* decision after the rising clock edge
.meas tran t_pos trig v(CLK) val={vdd/2} rise=2 targ v(OUTP) val={vdd/2} td=235n rise=1
.meas tran t_neg trig v(CLK) val={vdd/2} rise=3 targ v(OUTN) val={vdd/2} td=360n rise=1
.meas tran t_decision_ns param='max(t_pos, t_neg)*1e9'

* latch held in the middle of each reset half
.meas tran latch_outp_pos_v find v(OUTP) at=329n
.meas tran latch_outn_pos_v find v(OUTN) at=329n
.meas tran latch_outp_neg_v find v(OUTP) at=454n
.meas tran latch_outn_neg_v find v(OUTN) at=454n

.end
