.subckt gouri_sw VDD VSS C ON ONB SUM DUMP
* VDD is unused here and only matches the port list of gouri_drv

* steering pair
* w/l 5.6 for under 10 mV drop at 2.4 uA at ss_cold, with about 3 fF on SUM
XON SUM ON C VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* same as XON, for equal charge both ways and a small junction on SUM when off
XDUMP DUMP ONB C VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends gouri_sw
