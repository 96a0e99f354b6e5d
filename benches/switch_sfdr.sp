SAR10 sampling switch SFDR, both sides on their arrays

Vdd vdd 0 {vdd}

* bottom plates at VCM, as in track
Vcm vcm_s 0 {vcm}
Rcm vcm_s vcm 10

* differential sine at full scale, 1.2 V peak, fin = 31/64 x 500 kHz
* The switch has no coded range, so it runs at full scale, not at the converter's -0.5 dBFS.
Vinp vinp_s 0 sin({vcm} 0.6 242.1875k 0 0 0)
Vinn vinn_s 0 sin({vcm} -0.6 242.1875k 0 0 0)
Rinp vinp_s vinp 50
Rinn vinn_s vinn 50

* SAMPLE from the logic: track 750 ns, hold 1250 ns, sampling instants at 2 us + k x 2 us
Vsample sample 0 pulse(0 {vdd} 1.25u 1n 1n 749n 2u)

Xswp vinp topp sample vdd 0 sar10_bootsw
Xswn vinn topn sample vdd 0 sar10_bootsw
Xdacp topp vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm 0 sar10_cdac
Xdacn topn vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm 0 sar10_cdac

.control
save v(vdd) v(sample) v(vinp) v(vinn) v(topp) v(topn)
+ v(xswp.g) v(xswp.cbt) v(xswp.cbb) v(xswp.x) v(xswp.s) v(xswp.sn) v(xswp.snd) v(xswp.pdm)
+ v(xswn.g) v(xswn.cbt) v(xswn.cbb) v(xswn.x) v(xswn.s) v(xswn.sn) v(xswn.snd) v(xswn.pdm)

* a 1 us output grid puts a point 1 us into every hold (odd microseconds)
* The default truncation tolerance lets trapezoidal steps ring at the 1 ns SAMPLE
* edges and reports up to 0.1 V of glitch that a 20 ps step does not show.
option trtol=1
tran 1u 131u 0 5n

* node voltages for sar10.stress, which takes every MOSFET from the cell
write switch_sfdr_nodes.raw v(vdd) v(sample) v(vinp) v(vinn) v(topp) v(topn)
+ v(xswp.g) v(xswp.cbt) v(xswp.cbb) v(xswp.x) v(xswp.s) v(xswp.sn) v(xswp.snd) v(xswp.pdm)
+ v(xswn.g) v(xswn.cbt) v(xswn.cbb) v(xswn.x) v(xswn.s) v(xswn.sn) v(xswn.snd) v(xswn.pdm)

* held differential top-plate voltage for sar10.switch_sfdr
let held = v(topp) - v(topn)
linearize held
wrdata switch_sfdr.dat held
.endc

.end
