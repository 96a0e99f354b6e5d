cdac_weights: bit weights of one sar10_cdac array from its extracted netlist

* TOP driven through 50 ohm. Each bottom plate and VSS returns to ground through
* its own 0 V source, whose current gives that port's whole capacitance to TOP.
* The extraction's substrate node is tied to ground inside the cell, so its share
* is what the source delivers beyond the ports. The parasitics are capacitors
* only, so one frequency is enough.
VSRC SRC 0 DC 0 AC 1
RSRC SRC TOP 50
VB8 B8 0 0
VB7 B7 0 0
VB6 B6 0 0
VB5 B5 0 0
VB4 B4 0 0
VB3 B3 0 0
VB2 B2 0 0
VB1 B1 0 0
VB0 B0 0 0
VBD BD 0 0
VVSS VSS 0 0

XDUT TOP B8 B7 B6 B5 B4 B3 B2 B1 B0 BD VSS sar10_cdac

.control
ac lin 1 1meg 1meg
let scale = 1e15 / (2 * pi * 1e6)
let c_b8_ff = imag(i(vb8) / v(top)) * scale
let c_b7_ff = imag(i(vb7) / v(top)) * scale
let c_b6_ff = imag(i(vb6) / v(top)) * scale
let c_b5_ff = imag(i(vb5) / v(top)) * scale
let c_b4_ff = imag(i(vb4) / v(top)) * scale
let c_b3_ff = imag(i(vb3) / v(top)) * scale
let c_b2_ff = imag(i(vb2) / v(top)) * scale
let c_b1_ff = imag(i(vb1) / v(top)) * scale
let c_b0_ff = imag(i(vb0) / v(top)) * scale
let c_bd_ff = imag(i(vbd) / v(top)) * scale
let c_vss_ff = imag(i(vvss) / v(top)) * scale
let c_top_ff = imag(-i(vsrc) / v(top)) * scale

echo "c_b8_ff = $&c_b8_ff"
echo "c_b7_ff = $&c_b7_ff"
echo "c_b6_ff = $&c_b6_ff"
echo "c_b5_ff = $&c_b5_ff"
echo "c_b4_ff = $&c_b4_ff"
echo "c_b3_ff = $&c_b3_ff"
echo "c_b2_ff = $&c_b2_ff"
echo "c_b1_ff = $&c_b1_ff"
echo "c_b0_ff = $&c_b0_ff"
echo "c_bd_ff = $&c_bd_ff"
echo "c_top_ff = $&c_top_ff"

* capacitances for sar10.cdac_weights
echo "B8 $&c_b8_ff" > cdac_weights.txt
echo "B7 $&c_b7_ff" >> cdac_weights.txt
echo "B6 $&c_b6_ff" >> cdac_weights.txt
echo "B5 $&c_b5_ff" >> cdac_weights.txt
echo "B4 $&c_b4_ff" >> cdac_weights.txt
echo "B3 $&c_b3_ff" >> cdac_weights.txt
echo "B2 $&c_b2_ff" >> cdac_weights.txt
echo "B1 $&c_b1_ff" >> cdac_weights.txt
echo "B0 $&c_b0_ff" >> cdac_weights.txt
echo "BD $&c_bd_ff" >> cdac_weights.txt
echo "VSS $&c_vss_ff" >> cdac_weights.txt
echo "TOP $&c_top_ff" >> cdac_weights.txt
.endc

.end
