SAR10 sampling switch start-up, reset, EN, channel-change and power-down stress

* supply ramps up from zero, down in hold, up again, and down in track
Vdd vdd 0 pwl(0 0 1u {vdd} 16.5u {vdd} 17.5u 0 18.5u 0 19.5u {vdd} 21.5u {vdd} 22.5u 0)

* bottom plates parked at VCM, as in track and reset
Vcm vcm_s 0 {vcm}
Rcm vcm_s vcm 10

* input channel changes, each while SAMPLE is low
* 0 V from 5 us leaves the top plate at 0 V for the full-range step to 1.2 V at 7.2 us
Vin vin_s 0 pwl(0 0.9 5u 0.9 5.001u 0 7.2u 0 7.201u 1.2 10u 1.2 10.001u 1.25)
Rin vin_s vin 50

* SAMPLE from the logic
* reset to 2 us, six-cycle track, three conversions, EN low from 8.75 us to 13 us,
* six-cycle track, one conversion, then reset and power-down. After the second
* power-up, SAMPLE is high at 21 us and follows VDD down from 21.5 us, as when the
* supply fails in the middle of a track phase.
Vsample sample 0 pwl(0 0 2u 0 2.001u {vdd} 2.75u {vdd} 2.751u 0
+ 4u 0 4.001u {vdd} 4.75u {vdd} 4.751u 0
+ 6u 0 6.001u {vdd} 6.75u {vdd} 6.751u 0
+ 8u 0 8.001u {vdd} 8.75u {vdd} 8.751u 0
+ 13u 0 13.001u {vdd} 13.75u {vdd} 13.751u 0
+ 15u 0 15.001u {vdd} 15.75u {vdd} 15.751u 0
+ 21u 0 21.001u {vdd} 21.5u {vdd} 22.5u 0)

Xsw vin top sample vdd 0 sar10_bootsw
Xdac top vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm 0 sar10_cdac

.control
save v(vdd) v(sample) v(vin) v(top) v(xsw.g) v(xsw.cbt) v(xsw.cbb) v(xsw.x) v(xsw.s) v(xsw.sn) v(xsw.snd) v(xsw.pdm)

* The default truncation tolerance lets trapezoidal steps ring at the 1 ns SAMPLE
* edges and reports up to 0.1 V of glitch that a 20 ps step does not show.
option trtol=1
tran 0.1n 23.5u

* boost capacitor from VDD at 90%, in 125 ns cycles
meas tran vdd_final_v find v(vdd) at=10u
let vdd_limit = 0.9 * vdd_final_v
meas tran vdd_ready_s when v(vdd)=$&vdd_limit rise=1
let boost = v(xsw.cbt) - v(xsw.cbb)
meas tran boost_settled_v find boost at=12u
let boost_limit = 0.95 * boost_settled_v
meas tran boost_ready_s when boost=$&boost_limit rise=1
let boost_cycles = (boost_ready_s - vdd_ready_s) / 125n
echo "boost_cycles = $&boost_cycles"

* gate drive 10 ns before the end of each track phase after power-up
let drive = v(xsw.g) - v(vin)
meas tran track_drive_1_v find drive at=2.74u
meas tran track_drive_2_v find drive at=4.74u
meas tran track_drive_3_v find drive at=6.74u
meas tran track_drive_4_v find drive at=8.74u
meas tran track_drive_5_v find drive at=13.74u
meas tran track_drive_6_v find drive at=15.74u
meas tran first_drive_v find drive at=2.74u
meas tran late_drive_v find drive at=15.74u

* track phases until the drive stays within 5% of the last one before power-down
* Each test asks for a drive inside the band, so a NaN counts as unsettled.
let drive_limit = 0.05 * abs(track_drive_6_v)
let settle_cycles = 1
if abs(track_drive_1_v - track_drive_6_v) le drive_limit
else
  let settle_cycles = 2
end
if abs(track_drive_2_v - track_drive_6_v) le drive_limit
else
  let settle_cycles = 3
end
if abs(track_drive_3_v - track_drive_6_v) le drive_limit
else
  let settle_cycles = 4
end
if abs(track_drive_4_v - track_drive_6_v) le drive_limit
else
  let settle_cycles = 5
end
if abs(track_drive_5_v - track_drive_6_v) le drive_limit
else
  let settle_cycles = 6
end
echo "settle_cycles = $&settle_cycles"

* top plate after the full-range step, end of track
let step_error = v(top) - v(vin)
meas tran step_error_v find step_error at=8.74u

* node voltages for sar10.stress, which takes every MOSFET from the cell
* Each window_ mask below gives one figure, stress_<name>_v. The sequence covers
* power-up, reset, EN, the channel change and the power-down in hold. The channel
* change runs from the step in hold to the end of the next track phase.
let window_sequence = time lt 21.5u
let window_channel_change = (time ge 7.2u) and (time le 8.76u)
let window_powerdown_track = time ge 21.5u
write switch_startup_nodes.raw v(vdd) v(sample) v(vin) v(top) v(xsw.g) v(xsw.cbt) v(xsw.cbb)
+ v(xsw.x) v(xsw.s) v(xsw.sn) v(xsw.snd) v(xsw.pdm)
+ window_sequence window_channel_change window_powerdown_track
.endc

.end
