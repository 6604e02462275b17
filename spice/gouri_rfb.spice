* gouri_rfb: GOURI's feedback resistor, R_FB = 16 Ru, from the output to SUM.
* Ports: OUT SUM VSS. VSS, the resistors' body (the substrate under the
* poly), is added to the architecture's ports: a body pin left inside the
* subcircuit would float.
* It is the string's unit repeated 16 times, so R_FB / Ru is a ratio of like units
* and the MSB step (16 Iu R_FB / 16) tracks the string's LSB over process and
* temperature; drawn beside the string when drawn.
* Unit: res_high_po w = 2.85 um, l = 3.13 um: 499.7 ohm at tt (a one-resistor operating
* point at tt, not kept);
* w = 2.85 keeps the head term of the unit's mismatch near 1 % (architecture,
* resistor matching); the 325 ohm/sq body is 3.4 of the unit's 5 squares.
.subckt gouri_rfb OUT SUM VSS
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
