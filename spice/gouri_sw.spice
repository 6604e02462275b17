* gouri_sw: current-steering switch of one unit cell, an nfet_01v8 differential pair.
* ON high steers the cell current from C to SUM (the amplifier's summing node); ONB high
* steers it to DUMP (tied to VDD at the top level). Both gates swing rail to rail from
* gouri_drv; the source node C is the cell's cascode drain.
* Ports: VDD (supply, unused inside: kept for the common driver/switch interface), VSS
*        (body), C (cell), ON, ONB (gates), SUM (summing node), DUMP (= VDD).
* Main figures (design-time decks not kept in the project):
*   on drop at 2.4 uA: ss_cold 4.1 mV (budget 10 mV), ss_hot 5.7 mV, tt 3.6 mV
*   capacitance on SUM, ss_cold: switch alone 3.1 fF on, 0.73 fF off; with a gouri_iarray
*   cell behind it at 10 MHz, on: tt 13.6, ss_cold 13.2, ss_hot 18.6, ff_cold 11.6 fF
*   (0.73 to 1.17 pF at code 1023), off: 0.60 to 0.75 fF
*   off, the cell's drain C rises to VDD - Vgs of XDUMP: 0.98 V at tt, 0.81 V at ss_cold
* Both devices are equal so that the steering is symmetric and the off device's
* junction on SUM stays small.
.subckt gouri_sw VDD VSS C ON ONB SUM DUMP
* W/L 5.6: 4 mV at 2.4 uA ss_cold, 3 fF on SUM
XON SUM ON C VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* same as XON: equal charge both ways
XDUMP DUMP ONB C VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends gouri_sw
