switch start-up scratch
.subckt tmp_cdac TOP VSS
Xc TOP VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=512 m=512
.ends
Vdd vdd 0 {vdd}
Vs samp 0 pulse(0 {vdd} 100n 1n 1n 750n 2000n)
Vin vin_s 0 1.2
Rin vin_s vin 50
Xp vin top samp vdd 0 sar10_bootsw
Xc top 0 tmp_cdac
.tran 0.1n 3u
.meas tran vtop find v(top) at=2.9u
.meas tran vg max v(xp.g)
.end
