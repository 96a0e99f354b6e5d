* SAR10 analog core: switches, arrays, drivers and comparator with estimated wire loads
.subckt sar10_core VINP VINN VREFP VCM VDD VSS SAMPLE COMP_CLK
+ UP8 UP7 UP6 UP5 UP4 UP3 UP2 UP1 UP0 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN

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
xcomparator TOPP TOPN COMP_CLK OUTP OUTN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS sar10_comp

* Top-plate wiring
* Metal 4 straps over a 121 x 94 um array plus the runs to the switch and the
* comparator, about 40 fF a side. Together with the switch drain and the
* comparator gate this must stay under 2% of Ctot (95 fF).
ctop_p TOPP VSS 40f
ctop_n TOPN VSS 40f

* Bottom-plate buses to substrate
* 2 fF of bus routing a bit plus 0.45 fF a unit (metal 3 plate and its local
* strap over field oxide). They load the drivers, not the top plates.
cbus_p8 BP8 VSS 117f
cbus_p7 BP7 VSS 59.6f
cbus_p6 BP6 VSS 30.8f
cbus_p5 BP5 VSS 16.4f
cbus_p4 BP4 VSS 9.2f
cbus_p3 BP3 VSS 5.6f
cbus_p2 BP2 VSS 3.8f
cbus_p1 BP1 VSS 2.9f
cbus_p0 BP0 VSS 2.45f
cbus_pd BDP VSS 2.45f
cbus_n8 BN8 VSS 117f
cbus_n7 BN7 VSS 59.6f
cbus_n6 BN6 VSS 30.8f
cbus_n5 BN5 VSS 16.4f
cbus_n4 BN4 VSS 9.2f
cbus_n3 BN3 VSS 5.6f
cbus_n2 BN2 VSS 3.8f
cbus_n1 BN1 VSS 2.9f
cbus_n0 BN0 VSS 2.45f
cbus_nd BDN VSS 2.45f
.ends sar10_core
