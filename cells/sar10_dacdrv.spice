* SAR10 three-level bottom-plate drivers, one side
.subckt sar10_dacdrv UP8 UP7 UP6 UP5 UP4 UP3 UP2 UP1 UP0 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ B8 B7 B6 B5 B4 B3 B2 B1 B0 BD VREFP VCM VDD VSS

* Bits
* Widths scale with the bit. While one bit steps, every other plate is held at
* VCM through its own VCM gate, and those gates carry the step's return charge,
* so wv matters as much as the rail switches (0.25 LSB in 50 ns at ss_cold).
* The comparator's kick reaches both top plates alike, and a decided bit holds
* its P-side plate through one rail switch and its N-side plate through the
* other. The VREFP pfet and the VSS nfet of each large bit therefore have the
* same on-resistance (1.1 kohm for C8), so the two arrays settle alike and the
* kick stays common mode. The VREFP switch is a low-Vt pfet: with only 1.2 V of
* gate drive a regular pfet drifts from the nfet by 1.3 to 1.9 times at ss_cold
* and 0.7 times at ff_hot, the low-Vt one by at most 1.3 and 0.93 times. Below C5
* a plate carries too little of the kick to matter.
x8 UP8 DN8 B8 VREFP VCM VDD VSS sar10_dacdrv_bit wn=0.78 ldn=0.15 wp=6.0 wv=4.0
x7 UP7 DN7 B7 VREFP VCM VDD VSS sar10_dacdrv_bit wn=0.54 ldn=0.15 wp=4.0 wv=2.0
x6 UP6 DN6 B6 VREFP VCM VDD VSS sar10_dacdrv_bit wn=0.42 ldn=0.3 wp=2.0 wv=1.0
x5 UP5 DN5 B5 VREFP VCM VDD VSS sar10_dacdrv_bit wn=0.42 ldn=0.68 wp=1.0 wv=0.5
x4 UP4 DN4 B4 VREFP VCM VDD VSS sar10_dacdrv_bit wn=0.42 ldn=0.15 wp=0.84 wv=0.42
x3 UP3 DN3 B3 VREFP VCM VDD VSS sar10_dacdrv_bit wn=0.42 ldn=0.15 wp=0.84 wv=0.42
x2 UP2 DN2 B2 VREFP VCM VDD VSS sar10_dacdrv_bit wn=0.42 ldn=0.15 wp=0.84 wv=0.42
x1 UP1 DN1 B1 VREFP VCM VDD VSS sar10_dacdrv_bit wn=0.42 ldn=0.15 wp=0.84 wv=0.42
x0 UP0 DN0 B0 VREFP VCM VDD VSS sar10_dacdrv_bit wn=0.42 ldn=0.15 wp=0.84 wv=0.42

* BD stays at VCM through the same switch as the bits, so its series resistance matches
xbdn BD VDD VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ always on, as the LSB's VCM gate
xbdp BD VSS VCM VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ always on, twice the NMOS for mobility
.ends sar10_dacdrv

* One bit: VCM when UP = DN = 0, VREFP on UP, VSS on DN.
* Break before make: the rail gates wait for the VCM gate's own inverse (vcm_off),
* so VCM opens first, and closes again only after both rail gates are off.
* UP and DN together leave the plate at VCM and never join VREFP to VSS.
.subckt sar10_dacdrv_bit UP DN B VREFP VCM VDD VSS wn=0.42 ldn=0.15 wp=0.84 wv=0.42

* VCM enable: NOR(UP, DN)
xnor_p1 nor_mid UP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ series pair, twice minimum
xnor_p2 vcm_on DN nor_mid VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ series pair, twice minimum
xnor_n1 vcm_on UP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42      $ minimum
xnor_n2 vcm_on DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42      $ minimum
xinv_vp vcm_off vcm_on VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
xinv_vn vcm_off vcm_on VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter

* Input inverses
xinv_up_p up_b UP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26     $ minimum inverter
xinv_up_n up_b UP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum inverter
xinv_dn_p dn_b DN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26     $ minimum inverter
xinv_dn_n dn_b DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum inverter

* VREFP gate (active low): NAND(UP, dn_b, vcm_off)
xpg_p1 p_gate UP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26      $ parallel pull-up, minimum
xpg_p2 p_gate dn_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    $ parallel pull-up, minimum
xpg_p3 p_gate vcm_off VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ parallel pull-up, minimum
xpg_n1 p_gate UP pg_1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1       $ stack of three, three times minimum
xpg_n2 pg_1 dn_b pg_2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1       $ stack of three
xpg_n3 pg_2 vcm_off VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1     $ stack of three

* VSS gate (active high): NOR(dn_b, UP, vcm_on)
xng_p1 ng_1 dn_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1        $ stack of three, wider for the rise
xng_p2 ng_2 UP ng_1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1         $ stack of three
xng_p3 n_gate vcm_on ng_2 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1   $ stack of three
xng_n1 n_gate dn_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ parallel pull-down, minimum
xng_n2 n_gate UP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42      $ parallel pull-down, minimum
xng_n3 n_gate vcm_on VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ parallel pull-down, minimum

* Plate switches
xsw_p B p_gate VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}   $ to VREFP, low Vt and own well at VREFP: Vsg is only 1.2 V
xsw_n B n_gate VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={ldn} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}     $ to VSS, full Vgs, matched to the VREFP switch
xsw_vn B vcm_on VCM VSS sky130_fd_pr__nfet_01v8_lvt w={wv} l=0.15 ad={wv*0.29} as={wv*0.29} pd={2*wv+0.58} ps={2*wv+0.58}   $ VCM gate, low Vt: Vgs is 1.1 V at 1.7 V supply
xsw_vp B vcm_off VCM VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26     $ VCM gate, PMOS half, helps at the fast corner only
.ends sar10_dacdrv_bit
