comparator_overdrive: sar10_comp decision time against overdrive, trim word 0, both signs

* supplies
VDD VDD 0 {vdd}
VCMS VCMS 0 {vcm}
RCM VCMS VCM 10

* differential input, the threshold from the control section and
* -vod, +vod, -vod about it for the three decisions
.param vod=0.5m
VTHP VIPC 0 {vcm}
VTHN VINC 0 {vcm}
VIP VIPS VIPC PWL(0 {-vod/2} 84n {-vod/2} 85n {vod/2} 209n {vod/2} 210n {-vod/2})
VIN VINS VINC PWL(0 {vod/2} 84n {vod/2} 85n {-vod/2} 209n {-vod/2} 210n {vod/2})
RIP VIPS VIP 50
RIN VINS VIN 50

* sampling switches onto the top plates, as in comparator_delay
VSMP SMPS 0 PWL(0 {vdd} 10n {vdd} 11n 0 90n 0 91n {vdd} 135n {vdd} 136n 0 215n 0 216n {vdd} 260n {vdd} 261n 0)
RSMP SMPS SMP 50
XSWP VIP SMP INP 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSWN VIN SMP INN 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCP INP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=512
XCN INN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=512

* comparator clock, compare while high
VCLK CLKS 0 PULSE(0 {vdd} 20n 1n 1n 61.5n 125n)
RCLK CLKS CLK 50

* trim word 0
XDUT INP INN CLK OUTP OUTN 0 0 0 0 0 0 0 0 VDD 0 sar10_comp

* logic input loads
XLPP LOADP OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLPN LOADP OUTP 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLNP LOADN OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLNN LOADN OUTN 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.csparam supply={vdd}
.csparam common={vcm}
.csparam overdrive={vod}

.options bypass=1

.control
save v(clk) v(outp) v(outn)
let half = supply / 2

* overdrives, named by their value in mV
let od_0p1 = 0.1m
let od_0p2 = 0.2m
let od_0p5 = 0.5m
let od_1 = 1m
let od_2 = 2m
let od_5 = 5m
let od_10 = 10m
let od_20 = 20m
let od_50 = 50m

* The fine pass runs at the decision runs' step and tolerance, so that the
* threshold is the one those runs see. Its 10 uV keeps the smallest overdrive
* within 10%. comparator_delay's fine pass at 50 ps read up to 0.11 mV away.
let window_coarse = 160m
let window_fine = 0.3m
let resolution_coarse = 0.1m
let resolution_fine = 10u
let step_coarse = 1n
let step_fine = 100p
let reltol_coarse = 2e-5
let reltol_fine = 1e-4
let step_decision = 100p
let reltol_decision = 1e-4
let search_stop = 35n
let decision_stop = 300n

* loop state, made before any run so that it outlives each destroy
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
let value = 0
let threshold = 0
let threshold_mv = 0

* threshold search on the first decision, which sees the source's -vod/2 too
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
    echo "Error: the threshold lies outside the $pass window"
    quit 1
  end
end
let threshold = (low + high) / 2
let threshold_mv = threshold * 1e3
echo "threshold_mv = $&threshold_mv"

* decisions at -vod, +vod and -vod about the threshold
* reset drops every alter, so the threshold and the tolerance are set again
* after it. Each overdrive measures under its own names, because a failed
* meas keeps the value of the one before.
foreach label 0p1 0p2 0p5 1 2 5 10 20 50
  let value = od_{$label}
  alterparam vod = $&value
  reset
  let level = common + threshold / 2
  alter vthp dc = level
  let level = common - threshold / 2
  alter vthn dc = level
  let tolerance = reltol_decision
  option reltol=$&tolerance
  destroy all
  tran $&step_decision $&decision_stop 0 $&step_decision
  meas tran t_pos_{$label} trig v(clk) val=$&half rise=2 targ v(outp) val=$&half td=145n rise=1
  meas tran t_neg_{$label} trig v(clk) val=$&half rise=3 targ v(outn) val=$&half td=270n rise=1
  let value = t_pos_{$label} * 1e9
  echo "t_pos_{$label}mv_ns = $&value"
  let value = t_neg_{$label} * 1e9
  echo "t_neg_{$label}mv_ns = $&value"
end
.endc

.end
