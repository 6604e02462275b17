.subckt gouri_drv VDD VSS T ON ONB
* ON and ONB come from cross-coupled nand2 gates, so an output falls only after the
* other has risen. Both switches then overlap on every edge and the cell's drain
* never floats, which a plain inverter pair would allow.

* complement of T
* smallest inverter, its loads are a few fF
X1 T VSS VSS VDD VDD TB sky130_fd_sc_hd__inv_1

* make-before-break latch
X2 TB ONB VSS VSS VDD VDD ON sky130_fd_sc_hd__nand2_1
X3 T ON VSS VSS VDD VDD ONB sky130_fd_sc_hd__nand2_1
.ends gouri_drv
