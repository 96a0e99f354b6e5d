SAR10 sampling switch and array through 1 ms with EN low, then the first track

Vdd vdd 0 {vdd}

* bottom plates parked at VCM, as in track, reset and EN low
Vcm vcm_s 0 {vcm}
Rcm vcm_s vcm 10

* One conversion samples 0 V before EN falls. The channel then changes to 1.2 V
* while EN is low, so the first track after EN must carry the top plate across
* the whole input range.
Vin vin_s 0 pwl(0 0 100u 0 100.001u 1.2)
Rin vin_s vin 50

* SAMPLE from the logic
* track 1 to 1.75 us, EN low from the sampling instant for 1 ms, then the full
* six-cycle track, a conversion, and two more conversions as the settled reference
Vsample sample 0 pwl(0 0 1u 0 1.001u {vdd} 1.75u {vdd} 1.751u 0
+ 1001.75u 0 1001.751u {vdd} 1002.5u {vdd} 1002.501u 0
+ 1003.75u 0 1003.751u {vdd} 1004.5u {vdd} 1004.501u 0
+ 1005.75u 0 1005.751u {vdd} 1006.5u {vdd} 1006.501u 0)

Xsw vin top sample vdd 0 sar10_bootsw
Xdac top vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm 0 sar10_cdac

.control
save v(vin) v(top) v(xsw.g) v(xsw.cbt) v(xsw.cbb)

* The top plate must be read to 10 uV at the end of track, well under the
* default tolerance of 1 mV at 1.2 V. ngspice caps the step at the print
* step, so a 0.5 us print step lets it stride through the idle millisecond,
* while the SAMPLE edges still force short steps around each track.
option reltol=1e-5 trtol=1
tran 0.5u 1007u

* end of the first track after EN, and of the third as the settled reference
let drive = v(xsw.g) - v(vin)
let error = v(top) - v(vin)
let boost = v(xsw.cbt) - v(xsw.cbb)
meas tran first_drive_v find drive at=1002.49u
meas tran settled_drive_v find drive at=1006.49u
meas tran first_error_v find error at=1002.49u
meas tran settled_error_v find error at=1006.49u
let drive_ratio = first_drive_v / settled_drive_v
let top_error_abs_mv = abs(first_error_v) * 1e3
let settled_error_abs_mv = abs(settled_error_v) * 1e3
echo "drive_ratio = $&drive_ratio"
echo "top_error_abs_mv = $&top_error_abs_mv"
echo "settled_error_abs_mv = $&settled_error_abs_mv"

* boost capacitor and top plate over the idle millisecond
meas tran boost_before_v find boost at=10u
meas tran boost_after_v find boost at=1001.7u
meas tran top_before_v find v(top) at=10u
meas tran top_after_v find v(top) at=1001.7u
let boost_loss_mv = (boost_before_v - boost_after_v) * 1e3
let top_drift_mv = (top_after_v - top_before_v) * 1e3
echo "boost_loss_mv = $&boost_loss_mv"
echo "top_drift_mv = $&top_drift_mv"
.endc

.end
