* sar10_bootsw: bootstrapped NMOS sampling switch, one side
.subckt sar10_bootsw VIN VOUT SAMPLE VDD VSS

* SAMPLE buffer
* sn drives the gate pull-down, s frees the top device, snd clears the boost
* capacitor's bottom plate one stage later so that it never pulls on VIN
* before the switch and the input device have turned off.
Xbuf1n sn SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ small input load for the logic bridge
Xbuf1p sn SAMPLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x nmos for balanced edges
Xbuf2n s sn VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives the top-device release
Xbuf2p s sn VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 2x nmos
Xbuf3n snd s VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ delay stage, minimum
Xbuf3p snd s VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ delay stage, 2x nmos

* boost capacitor, top plate c0 on the boosted side
Xcboost cbt cbb sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mf=1  $ about 1 pF, ten times the gate-node load

* recharge in hold
Xchg VDD g cbt cbt sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ refills the charge lost each sample within the hold
Xbot cbb snd VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ holds the bottom plate at VSS

* boost in track
Xin VIN g cbb VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lifts the bottom plate to VIN
Xtop g x cbt cbt sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak on purpose, slows the gate rise
Xxp x g cbt cbt sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ turns the top device off in hold
Xxs x s cbb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ starts the top device at track start
Xxb x g cbb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ keeps the top device's gate at VIN above VDD-Vt

* cascoded gate pull-down
Xpdc g VDD pdm VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ cascode, splits the boosted gate voltage
Xpd pdm sn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ fast turn-off keeps the sampling instant sharp

* sampling switch, bulk at VSS
Xsw VIN g VOUT VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ Ron under 300 ohm at ss_cold
.ends sar10_bootsw
