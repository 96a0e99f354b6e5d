* sar10_bootsw: bootstrapped NMOS sampling switch, one side
.subckt sar10_bootsw VIN VOUT SAMPLE VDD VSS

* SAMPLE buffer
* snd rises fast at the end of track but falls over a few ns at its start, so the
* bottom plate stays at VSS while the gate charges to VDD. Left floating there,
* the plate is pulled below VSS by the gate's charge and forward-biases junctions.
* The buffer edges are kept near 0.3 ns on purpose. Faster ones couple 30 to 50 mV
* onto the rail-held nodes (g, x, snd, cbb) and break the 1.95 V rule at 1.9 V.
Xbuf1n sn SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ slow fall of sn, so the pull-down lets go of g gently
Xbuf1p sn SAMPLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ fast rise of sn sets the sampling instant
Xbuf2n s sn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, drives the top-device release
Xbuf2p s sn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x nmos
Xbuf3n snd s VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, slow release of the bottom plate
Xbuf3p snd s VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ strong, clamps the bottom plate as track ends

* A MIM delay capacitor keeps its value near 0 V, where a MOS gate capacitor
* collapses and lets snd be kicked below VSS.
Xdelay snd VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12  $ about 290 fF, sets the release time with Xbuf3n

* boost capacitor, top plate c0 on the boosted side
Xcboost cbt cbb sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ about 1 pF, ten times the gate-node load

* Every device with a terminal on g or cbt, or between x and cbb, is a 5 V device
* (thick oxide, l >= 0.5). With SAMPLE high when VDD fails, g stays near VIN + VDD
* while the rails fall to 0 V, and at each hold edge the plate falls ahead of the
* gate, so thin-oxide versions of these devices saw up to 2.86 V.
* The main switch stays thin, since its terminals never see more than the boost
* voltage and a 5 V device would put a larger drain on the top plate. Its gate
* exceeds 1.95 V over the bulk only while the channel is on.

* recharge in hold
* Xbotfast also clamps the plate as hold begins. At 0.42 um the plate fell to
* -0.22 V there, which put 2.02 V on Xbotfast at tt.
Xchg VDD g cbt cbt sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ refills the charge lost each sample within the hold; 2x width for the thick oxide
Xbot cbb snd VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ carries the gate's charging current at track start with under 20 mV of dip
Xbotfast cbb sn VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ starts the plate and gate down together as hold begins

* boost in track
Xin VIN g cbb VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak on purpose, slows the boost above VDD
Xtop g x cbt cbt sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ gate reaches VDD in a few ns, which turns the recharge device off
Xxp x g cbt cbt sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ turns the top device off in hold, minimum
Xxs x s cbb VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ starts the top device, small so s couples little onto x
Xxb x g cbb VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ keeps the top device's gate at VIN above VDD-Vt

* cascoded gate pull-down
* A wider cascode slows the pull-down, because pdm then carries more charge out
* through Xpd before g can follow, and it costs boost (24 um: 45 mV less drive at tt).
Xpdc g VDD pdm VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ holds the boosted gate off the thin Xpd, and off VDD when VDD fails
Xpd pdm sn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ fast turn-off keeps the sampling instant sharp

* sampling switch, bulk at VSS
* Every micron of width adds about 0.9 fF to the top plate, which shrinks the coded
* range. At 10 um Ron is 74 to 90 ohm at ss_cold over 0 to 1.2 V, and
* the switch SFDR is higher than at 30 um (107 against 99 dB at ss_cold).
Xsw VIN g VOUT VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ narrow for a small top-plate parasitic
.ends sar10_bootsw
