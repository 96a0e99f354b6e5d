* sar10_comp: PMOS-input StrongARM comparator with NOR latch and capacitive offset trim

* minimum inverter
.subckt sar10_comp_inv A Y VDD VSS
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet width to balance edges
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum device
.ends sar10_comp_inv

* two-input NOR
.subckt sar10_comp_nor2 A B Y VDD VSS
XMPA MID A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, speed not needed
XMPB Y B MID VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, speed not needed
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum device
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum device
.ends sar10_comp_nor2

* one side's binary trim bank on an integrating node
* A unit is a minimum nfet with source and drain on the node. With its gate high the
* channel is inverted while the node integrates from 0 V and adds its gate capacitance.
.subckt sar10_comp_bank NODE G4 G3 G2 G1 G0 VSS
XU4 NODE G4 NODE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 $ 16 units
XU3 NODE G3 NODE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ 8 units
XU2 NODE G2 NODE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ 4 units
XU1 NODE G1 NODE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ 2 units
XU0 NODE G0 NODE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, the smallest device
.ends sar10_comp_bank

.subckt sar10_comp INP INN CLK OUTP OUTN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS

* clock buffer
XCK1 CLK CLKI VDD VSS sar10_comp_inv
XCK2 CLKI CLKD VDD VSS sar10_comp_inv
XCKP RST CLKD VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.7 ps=3.7 $ drives the tail gate and four reset switches
XCKN RST CLKD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the pfet width

* StrongARM
XTAIL TAIL RST VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets the integration current
XINP DIP INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low threshold for 0.6 V inputs at ss_cold, largest area within 25 fF of gate capacitance
XINN DIN INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XINP
XLPP LP LN DIP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ latch pfet, area for offset
XLPN LN LP DIN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XLPP
XLNP LP LN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ latch nfet, area for offset
XLNN LN LP VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches XLNP
XRDP DIP RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reset switch, twice minimum to clear the trim load at ss_cold
XRDN DIN RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reset switch, twice minimum to clear the trim load at ss_cold
XRLP LP RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reset switch, twice minimum to clear the trim load at ss_cold
XRLN LN RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reset switch, twice minimum to clear the trim load at ss_cold

* SR latch and output buffers
* The lower input wins and its output rises, so LN sets the decision INP above INN.
* LP and LN see the latch through two inverters, whose first stage starts every
* decision from the same state. A latch input straight on LP and LN would load them
* by the stored decision and give the comparator a memory.
XBP1 LP LPB VDD VSS sar10_comp_inv
XBN1 LN LNB VDD VSS sar10_comp_inv
XBP2 LPB SETN VDD VSS sar10_comp_inv
XBN2 LNB SETP VDD VSS sar10_comp_inv
XSRQ SETN QB Q VDD VSS sar10_comp_nor2
XSRB SETP Q QB VDD VSS sar10_comp_nor2
XOBP QB OUTP VDD VSS sar10_comp_inv
XOBN Q OUTN VDD VSS sar10_comp_inv

* trim select
* A positive word loads DIN, which slows the INN side and raises the threshold.
XTI5 TRIM5 NEG VDD VSS sar10_comp_inv
XTI4 TRIM4 T4B VDD VSS sar10_comp_inv
XTI3 TRIM3 T3B VDD VSS sar10_comp_inv
XTI2 TRIM2 T2B VDD VSS sar10_comp_inv
XTI1 TRIM1 T1B VDD VSS sar10_comp_inv
XTI0 TRIM0 T0B VDD VSS sar10_comp_inv
XSN4 T4B TRIM5 GN4 VDD VSS sar10_comp_nor2
XSN3 T3B TRIM5 GN3 VDD VSS sar10_comp_nor2
XSN2 T2B TRIM5 GN2 VDD VSS sar10_comp_nor2
XSN1 T1B TRIM5 GN1 VDD VSS sar10_comp_nor2
XSN0 T0B TRIM5 GN0 VDD VSS sar10_comp_nor2
XSP4 T4B NEG GP4 VDD VSS sar10_comp_nor2
XSP3 T3B NEG GP3 VDD VSS sar10_comp_nor2
XSP2 T2B NEG GP2 VDD VSS sar10_comp_nor2
XSP1 T1B NEG GP1 VDD VSS sar10_comp_nor2
XSP0 T0B NEG GP0 VDD VSS sar10_comp_nor2
XBKN DIN GN4 GN3 GN2 GN1 GN0 VSS sar10_comp_bank
XBKP DIP GP4 GP3 GP2 GP1 GP0 VSS sar10_comp_bank

* fixed load of the same kind as the trim units, so the step tracks their capacitance
XFIXP DIP VDD DIP VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1.8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 7 fF, sets the trim step near 0.85 mV at ss_cold
XFIXN DIN VDD DIN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1.8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches XFIXP

.ends sar10_comp
