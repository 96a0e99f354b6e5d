* SAR10 analog core: switches, arrays, drivers and comparator with the wiring outside the array
.subckt sar10_core VINP VINN VREFP VCM VDD VSS SAMPLE COMP_CLK
+ UP8 UP7 UP6 UP5 UP4 UP3 UP2 UP1 UP0 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN

* Sampling switches
xswitch_p VINP TOPP SAMPLE VDD VSS sar10_bootsw
xswitch_n VINN TOPN SAMPLE VDD VSS sar10_bootsw

* Arrays
xarray_p TOPP BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BDP VSS sar10_cdac
xarray_n TOPN BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 BDN VSS sar10_cdac

* Drivers
* The N side gets UP and DN swapped, so one decision moves the two top plates apart.
xdriver_p UP8 UP7 UP6 UP5 UP4 UP3 UP2 UP1 UP0 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BDP VREFP VCM VDD VSS sar10_dacdrv
xdriver_n DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 UP8 UP7 UP6 UP5 UP4 UP3 UP2 UP1 UP0
+ BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 BDN VREFP VCM VDD VSS sar10_dacdrv

* Comparator
xcomparator TOPP TOPN COMP_CLK OUTP OUTN TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS sar10_comp

* Wiring outside the array
* The drawn array carries its own straps, buses and plate parasitics in its
* extraction. What is left is estimated: the metal 4 runs from the array's TOP
* pin to the switch and the comparator (about 60 um, 10 fF a side) and the bus
* runs from the drivers to the array's pins (2 fF a bit).
ctop_p TOPP VSS 10f
ctop_n TOPN VSS 10f
cbus_p8 BP8 VSS 2f
cbus_p7 BP7 VSS 2f
cbus_p6 BP6 VSS 2f
cbus_p5 BP5 VSS 2f
cbus_p4 BP4 VSS 2f
cbus_p3 BP3 VSS 2f
cbus_p2 BP2 VSS 2f
cbus_p1 BP1 VSS 2f
cbus_p0 BP0 VSS 2f
cbus_pd BDP VSS 2f
cbus_n8 BN8 VSS 2f
cbus_n7 BN7 VSS 2f
cbus_n6 BN6 VSS 2f
cbus_n5 BN5 VSS 2f
cbus_n4 BN4 VSS 2f
cbus_n3 BN3 VSS 2f
cbus_n2 BN2 VSS 2f
cbus_n1 BN1 VSS 2f
cbus_n0 BN0 VSS 2f
cbus_nd BDN VSS 2f
.ends sar10_core
