comparator_delay: sar10_comp decision time at 0.5 mV overdrive about the threshold of trim words 0, +127 and -127

* supplies
VDD VDD 0 {vdd}
VCMS VCMS 0 {vcm}
RCM VCMS VCM 10

* differential input, the word's threshold from the control section and
* -0.5 mV, +0.5 mV, -0.5 mV about it for the three decisions
.param vod=0.5m
VTHP VIPC 0 {vcm}
VTHN VINC 0 {vcm}
VIP VIPS VIPC PWL(0 {-vod/2} 84n {-vod/2} 85n {vod/2} 209n {vod/2} 210n {-vod/2})
VIN VINS VINC PWL(0 {vod/2} 84n {vod/2} 85n {-vod/2} 209n {-vod/2} 210n {vod/2})
RIP VIPS VIP 50
RIN VINS VIN 50

* sampling switches onto the top plates
* The run starts from the operating point with the plates already on the input,
* so the first track lasts only 10 ns.
VSMP SMPS 0 PWL(0 {vdd} 10n {vdd} 11n 0 90n 0 91n {vdd} 135n {vdd} 136n 0 215n 0 216n {vdd} 260n {vdd} 261n 0)
RSMP SMPS SMP 50
XSWP VIP SMP INP 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSWN VIN SMP INN 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCP INP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=512
XCN INN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=512

* comparator clock, compare while high
VCLK CLKS 0 PULSE(0 {vdd} 20n 1n 1n 61.5n 125n)
RCLK CLKS CLK 50

* trim pins, the side (TRIM7) apart and the magnitude bits tied, so the
* control section sets words 0 and +/-127 only
VSIDE SIDE 0 0
VSIZE SIZE 0 0
XDUT INP INN CLK OUTP OUTN SIDE SIZE SIZE SIZE SIZE SIZE SIZE SIZE VDD 0 sar10_comp

* logic input loads
XLPP LOADP OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLPN LOADP OUTP 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLNP LOADN OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLNN LOADN OUTN 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.csparam supply={vdd}
.csparam common={vcm}
.csparam overdrive={vod}

* Device bypass moved the decision time by under 0.001 ns at reltol 1e-3, at a
* third of the run time
.options bypass=1

.control
save v(clk) v(outp) v(outn)
let half = supply / 2

* side and magnitude pin levels of each word, in units of VDD
let side_w0 = 0
let size_w0 = 0
let side_p127 = 0
let size_p127 = 1
let side_m127 = 1
let size_m127 = 1

* Threshold search in two passes, each a bisection on the first decision of a
* 35 ns run. The coarse pass covers +/-160 mV on 1 ns steps at reltol 2e-5. The
* fine pass takes +/-0.3 mV around it to under 40 uV on 50 ps steps at the
* decision run's tolerance, because the threshold moves with step and tolerance:
* at word +127 and tt it read 61.44 mV at reltol 1e-3 and 61.06 mV at 1e-4 on
* 50 ps steps, 61.58 mV at 1e-4 and 61.15 mV at 2e-5 on 1 ns steps. The decision
* runs step 100 ps, where the fine pass would read 61.15 mV at +127 and tt, so
* the overdrive about the threshold is within 0.11 mV of 0.5 mV.
let window_coarse = 160m
let window_fine = 0.3m
let resolution_coarse = 0.1m
let resolution_fine = 40u
let step_coarse = 1n
let step_fine = 50p
let step_decision = 100p
let reltol_coarse = 2e-5
let reltol_fine = 1e-4
let search_stop = 35n

* Word 0 runs all three decisions for the latch figures, the others two
let stop_w0 = 380n
let stop_p127 = 295n
let stop_m127 = 295n

* Loop state is made here, before any run, so it lives in the constant plot and
* outlasts the destroy before each run. The destroy keeps a failed run from
* leaving an old waveform behind.
let low = 0
let high = 0
let middle = 0
let window = 0
let resolution = 0
let start_low = 0
let start_high = 0
let tolerance = 0
let search_step = 0
let level = 0

set worst = 0
foreach word w0 p127 m127
  let level = side_{$word} * supply
  alter vside dc = level
  let level = size_{$word} * supply
  alter vsize dc = level

  * The first decision sees the input source's -0.5 mV as well, so the search
  * adds it.
  let low = 0
  let high = 0
  foreach pass coarse fine
    let tolerance = reltol_{$pass}
    option reltol=$&tolerance
    let search_step = step_{$pass}
    let window = window_{$pass}
    let resolution = resolution_{$pass}
    let middle = (low + high) / 2
    let low = middle - window
    let high = middle + window
    let start_low = low
    let start_high = high
    while high - low gt resolution
      let middle = (low + high) / 2
      let level = common + (middle + overdrive) / 2
      alter vthp dc = level
      let level = common - (middle + overdrive) / 2
      alter vthn dc = level
      destroy all
      tran $&search_step $&search_stop 0 $&search_step
      let last = length(v(outp)) - 1
      let decided = v(outp)[last] - v(outn)[last]
      if decided gt 0
        let high = middle
      else
        let low = middle
      end
    end
    let outside = (low eq start_low) or (high eq start_high)
    if outside
      echo "Error: the threshold of word $word lies outside the $pass window"
      quit 1
    end
  end
  let threshold = (low + high) / 2
  let threshold_mv = threshold * 1e3
  echo "threshold_{$word}_mv = $&threshold_mv"

  * decisions at -0.5, +0.5 and -0.5 mV about the threshold
  * At reltol 1e-3 a 50 ps step came within 0.01 ns of a 20 ps step. At 1e-4 and
  * tt, 100 ps steps read 0.02 to 0.03 ns less than 50 ps, against a limit of
  * 20 ns, in half the time.
  let level = common + threshold / 2
  alter vthp dc = level
  let level = common - threshold / 2
  alter vthn dc = level
  let tolerance = reltol_fine
  option reltol=$&tolerance
  destroy all
  let decision_stop = stop_{$word}
  tran $&step_decision $&decision_stop 0 $&step_decision
  meas tran t_pos_{$word} trig v(clk) val=$&half rise=2 targ v(outp) val=$&half td=145n rise=1
  meas tran t_neg_{$word} trig v(clk) val=$&half rise=3 targ v(outn) val=$&half td=270n rise=1
  let positive = t_pos_{$word}
  let negative = t_neg_{$word}
  let decision_ns = positive * 1e9
  if negative gt positive
    let decision_ns = negative * 1e9
  end
  echo "t_decision_{$word}_ns = $&decision_ns"
  * A word without a time leaves the worst empty, never smaller.
  let previous = $worst
  if decision_ns le previous
  else
    set worst = "$&decision_ns"
  end

  * latch held in the middle of each reset half, word 0
  let trimmed = side_{$word} + size_{$word}
  if trimmed eq 0
    meas tran latch_outp_pos_v find v(outp) at=239n
    meas tran latch_outn_pos_v find v(outn) at=239n
    meas tran latch_outp_neg_v find v(outp) at=364n
    meas tran latch_outn_neg_v find v(outn) at=364n
  end
end
echo "t_decision_ns = $worst"
.endc

.end
