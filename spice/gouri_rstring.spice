.subckt gouri_rstring TOP BOT TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10
+ TAP11 TAP12 TAP13 TAP14 TAP15 VSS
* BOT is tap 0 at 0.400 V, the string cell's drain

* top dummy
* shorted on itself, it carries nothing and gives the edge unit the inner ones' surroundings
XRDT TOP   TOP   VSS sky130_fd_pr__res_high_po w=2.85 l=3.13

* string
* unit as in gouri_rfb and R_bias: w 2.85 for about 1 % unit mismatch, l 3.13 for about 500 ohm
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

* bottom dummy
XRDB BOT   BOT   VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
.ends
