* gouri_rstring: GOURI's LSB resistor string, 16 Ru in series from VREF down to
* the string cell (cell 63 of gouri_iarray), which sinks Iu at the bottom.
* Ports: TOP BOT TAP1 ... TAP15 VSS
*   TOP   = VREF; the string takes Iu from the bench reference.
*   BOT   = tap 0 = VREF - 16 LSB = 0.400 V, the string cell's drain. The
*           architecture's TAP0 is this node, so it is the port BOT (a subcircuit
*           can't give one net two port names).
*   TAPt  = VREF - (16 - t) LSB, t = 1..15, one Ru above the previous tap.
*   VSS   = the resistors' body (added to the architecture's ports: a body pin
*           left inside the subcircuit would float).
* Unit Ru: res_high_po w = 2.85 um, l = 3.13 um (499.7 ohm at tt, the same unit as
* gouri_rfb and the bias generator's R_bias, so every gain of the DAC is a ratio
* of like units). w = 2.85 um: delta about 1 % a unit (architecture, resistor
* matching: rule 2^-(k+4) = 6.25 %, target <= 1 %).
* A dummy unit at each end, shorted on itself to the end node, keeps the
* edge units' surroundings like the inner ones' when drawn; it carries no current.
.subckt gouri_rstring TOP BOT TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10
+ TAP11 TAP12 TAP13 TAP14 TAP15 VSS
* dummy, top end: shorted on itself, carries nothing
XRDT TOP   TOP   VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XR15 TOP   TAP15 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XR14 TAP15 TAP14 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XR13 TAP14 TAP13 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XR12 TAP13 TAP12 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XR11 TAP12 TAP11 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XR10 TAP11 TAP10 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XR9  TAP10 TAP9  VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XR8  TAP9  TAP8  VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XR7  TAP8  TAP7  VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XR6  TAP7  TAP6  VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XR5  TAP6  TAP5  VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XR4  TAP5  TAP4  VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XR3  TAP4  TAP3  VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XR2  TAP3  TAP2  VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XR1  TAP2  TAP1  VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XR0  TAP1  BOT   VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
* dummy, bottom end: shorted on itself, carries nothing
XRDB BOT   BOT   VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
.ends
