* gouri_tmux: GOURI's 16:1 tree multiplexer, the string tap BL = D[3:0] onto VP,
* the output amplifier's non-inverting input.
* Ports: TAP0 ... TAP15 S0 ... S3 SB0 ... SB3 VP VSS
*   TAPt: string taps, 0.400 to 0.415 V (TAP0 is the string's BOT node).
*   S, SB: the registered code bits and their complements, rail to rail from
*   sky130_fd_sc_hd inverters in gouri_core. Level n of the tree is steered by
*   bit n-1: S0 picks odd taps, SB0 even ones, and so on up to S3 at VP.
*   VSS: the devices' body.
* Every tap is near 0.40 V, so a lone nfet_01v8 with its gate at VDD has
* Vgs >= 1.3 V even at 1.71 V: no PMOS half is needed (architecture).
* The mux carries no DC current (VP is a gate), so its on-resistance only sets
* how fast VP follows a tap change: four 1 um / 0.15 um devices in series are
* about 4 kohm at ss_cold, added to the 32 Ru of the tap filter that VP feeds
* in gouri_core (its capacitor C_VP is sized with them counted).
* Off devices leak from taps that differ by at most 15 mV, into a gate.
* w = 1 um, l = 0.15 um; junctions of a single finger (ad = as = 0.29 w).
.subckt gouri_tmux TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11
+ TAP12 TAP13 TAP14 TAP15 S0 S1 S2 S3 SB0 SB1 SB2 SB3 VP VSS
* level 1: bit S0
XM1_0 n1_0 SB0 TAP0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_1 n1_0 S0 TAP1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_2 n1_1 SB0 TAP2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_3 n1_1 S0 TAP3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_4 n1_2 SB0 TAP4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_5 n1_2 S0 TAP5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_6 n1_3 SB0 TAP6 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_7 n1_3 S0 TAP7 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_8 n1_4 SB0 TAP8 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_9 n1_4 S0 TAP9 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_10 n1_5 SB0 TAP10 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_11 n1_5 S0 TAP11 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_12 n1_6 SB0 TAP12 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_13 n1_6 S0 TAP13 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_14 n1_7 SB0 TAP14 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_15 n1_7 S0 TAP15 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* level 2: bit S1
XM2_0 n2_0 SB1 n1_0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2_1 n2_0 S1 n1_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2_2 n2_1 SB1 n1_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2_3 n2_1 S1 n1_3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2_4 n2_2 SB1 n1_4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2_5 n2_2 S1 n1_5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2_6 n2_3 SB1 n1_6 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2_7 n2_3 S1 n1_7 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* level 3: bit S2
XM3_0 n3_0 SB2 n2_0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3_1 n3_0 S2 n2_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3_2 n3_1 SB2 n2_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3_3 n3_1 S2 n2_3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* level 4: bit S3
XM4_0 VP SB3 n3_0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4_1 VP S3 n3_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
