* gouri_drv: rail-to-rail complementary drive of one gouri_sw from the thermometer bit T,
* built from sky130_fd_sc_hd cells (kit transistor netlist, sky130_fd_sc_hd.spice).
* ON follows T, ONB is its complement.
* Ports: VDD, VSS, T (logic input), ON, ONB (switch gates).
* Make-before-break: ON and ONB come from two cross-coupled NAND2 gates (the set/reset
* latch with both outputs high when both inputs are low). An output can only fall after
* the other one has risen past the gate threshold, so on every edge both switches are
* on for a moment and the cell's drain node C is never left floating; a plain
* inverter pair (T, inv, inv) crosses at 0.21 V on T rising: both switches off for a moment.
* Main figures (a design-time deck not kept in the project, tt, T a 0.2 ns edge through two
* inv_1, driving gouri_sw and cell 0 of gouri_iarray): ON/ONB cross at 1.50 V on T rising
* and 1.53 V on T falling, 0.10 and 0.08 ns after T passes 0.9 V; both gates above 0.9 V
* for 35 to 45 ps an edge. One cell turning on puts 6.2 fC into SUM beyond the ideal
* step, nearly all of it the drain node C falling from its dump level 0.98 V to 0.40 V
* (the overlap adds under 0.1 fC); +5.2 mV peak on SUM with 1 pF there. Turning off: 0.03 fC.
* Inputs: T drives X1 and X3, one inverter and one NAND input; each output drives one
* switch gate and one NAND input.
.subckt gouri_drv VDD VSS T ON ONB
* complement of T for the ON gate; smallest cell, loads are a few fF
X1 T VSS VSS VDD VDD TB sky130_fd_sc_hd__inv_1
* ON = not(TB and ONB): rises at once, falls only after ONB has risen
X2 TB ONB VSS VSS VDD VDD ON sky130_fd_sc_hd__nand2_1
* ONB = not(T and ON): rises at once, falls only after ON has risen
X3 T ON VSS VSS VDD VDD ONB sky130_fd_sc_hd__nand2_1
.ends gouri_drv
