.subckt gouri_rfb OUT SUM VSS

* sixteen string units
* the string's own unit, so R_FB / Ru is a ratio of like units and the MSB step
* tracks the LSB. w 2.85 for about 1 % unit mismatch, l 3.13 for about 500 ohm
XR0  OUT n1  VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XR1  n1  n2  VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XR2  n2  n3  VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XR3  n3  n4  VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XR4  n4  n5  VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XR5  n5  n6  VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XR6  n6  n7  VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XR7  n7  n8  VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XR8  n8  n9  VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XR9  n9  n10 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XR10 n10 n11 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XR11 n11 n12 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XR12 n12 n13 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XR13 n13 n14 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XR14 n14 n15 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XR15 n15 SUM VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
.ends
