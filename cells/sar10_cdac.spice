* SAR10 binary MIM array, one side
.subckt sar10_cdac TOP B8 B7 B6 B5 B4 B3 B2 B1 B0 BD VSS

* Binary bits. Each bit is one instance of the 2 x 2 um unit with m copies; mult
* tells the kit model the area it averages over, so one draw per bit carries the
* mismatch of its m units (sigma 0.23%/sqrt(m)).
xc8 TOP B8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=256 mult=256   $ 256 units, MSB of the moved bits
xc7 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=128 mult=128   $ 128 units
xc6 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=64 mult=64      $ 64 units
xc5 TOP B5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=32 mult=32      $ 32 units
xc4 TOP B4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16 mult=16      $ 16 units
xc3 TOP B3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 mult=8        $ 8 units
xc2 TOP B2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4 mult=4        $ 4 units
xc1 TOP B1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 mult=2        $ 2 units
xc0 TOP B0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1        $ 1 unit, LSB step
xcd TOP BD sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1        $ 1 unit at VCM, makes Ctot 512 units

* Dummy ring
* Both plates tie to VSS. The drawn array has a 32 x 16 core with one ring of
* units around it.
xdummy VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=100 mult=100  $ edge units for etch matching
.ends sar10_cdac
