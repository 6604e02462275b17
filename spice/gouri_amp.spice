.subckt gouri_amp VDD VSS INP INN OUT IB

* bias
* unit w=6 l=2 at 5 uA; regular vt, a third of the lvt output conductance at 0.31 V vds
XPB1 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPB2 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* tail, six units (30 uA); 0.28 V above vdsat at ss_cold with the inputs at 0.40 V
XPT1 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPT2 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPT3 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPT4 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPT5 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPT6 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* output source, 100 units (500 uA); l=2 for 34 uS at 0.31 V vds, vdsat 0.17 V
XPO0 OUT IB VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=2 nf=10 ad=8.7 as=10.44 pd=72.9 ps=87.48
XPO1 OUT IB VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=2 nf=10 ad=8.7 as=10.44 pd=72.9 ps=87.48
XPO2 OUT IB VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=2 nf=10 ad=8.7 as=10.44 pd=72.9 ps=87.48
XPO3 OUT IB VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=2 nf=10 ad=8.7 as=10.44 pd=72.9 ps=87.48
XPO4 OUT IB VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=2 nf=10 ad=8.7 as=10.44 pd=72.9 ps=87.48
XPO5 OUT IB VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=2 nf=10 ad=8.7 as=10.44 pd=72.9 ps=87.48
XPO6 OUT IB VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=2 nf=10 ad=8.7 as=10.44 pd=72.9 ps=87.48
XPO7 OUT IB VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=2 nf=10 ad=8.7 as=10.44 pd=72.9 ps=87.48
XPO8 OUT IB VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=2 nf=10 ad=8.7 as=10.44 pd=72.9 ps=87.48
XPO9 OUT IB VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=2 nf=10 ad=8.7 as=10.44 pd=72.9 ps=87.48

* mirror cascode bias
* VBN is one cascode vgs above NB (0.18 to 0.25 V), which leaves the mirror
* devices 0.14 to 0.19 V of vds at every corner
* one unit, 5 uA
XPBN VBN IB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* replica of the mirror cascode
XNB1 VBN VBN NB VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* w/l 0.5 in triode sets NB
XNB2 NB VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* first stage
* INP's device feeds X (non-inverting through the inverting output stage), INN's
* device feeds the mirror's input D2
* pair, lvt: 111 um^2 for the offset; w/l 49 keeps it in weak inversion at 15 uA
XP1 C1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=74 l=1.5 nf=2 ad=10.73 as=21.46 pd=74.58 ps=149.16
XP2 C2 INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=74 l=1.5 nf=2 ad=10.73 as=21.46 pd=74.58 ps=149.16
* cascodes gated at VSS, body at VDD: the body effect puts C1 and C2 at 0.78 to
* 0.94 V, which leaves the pair 0.29 to 0.32 V of vds. w=24 for a low vsg and a
* high gm, so that C1 and C2 hardly follow X and D2.
XPC1 X  VSS C1 VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XPC2 D2 VSS C2 VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* mirror, cascoded: the input D2 must sit as low as X (0.50 to 0.61 V). Otherwise
* XPC2 falls into triode, C2 parts from C1, and the pair's unequal output
* conductance turns each common-mode step into an offset step.
* w/l 16 in weak inversion brings D2 within 40 mV of X; 64 um^2 for the offset
XN3 M3 D2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=2 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
XN4 M4 D2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=2 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
* cascodes: remove XN4's output conductance from X (gain set by the PMOS side)
XN3C D2 VBN M3 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN4C X  VBN M4 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* output stage
* 200 to 460 uA; w=400 for gm 3.8 to 7 mS (output pole above 50 MHz), l=1 for 18 uS
XN6 OUT X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=400 l=1 nf=20 ad=58 as=63.8 pd=405.8 ps=446.38

* compensation
* 3.4 kohm nulling resistor puts its zero near the output pole; more flattens the
* loop gain past 10 MHz at ss_cold, code 0
XRZ X RZ VSS sky130_fd_pr__res_high_po w=2.85 l=30
* 1.92 pF: loop unity-gain frequency near 9 MHz at ss_hot, slew 30 uA / Cc
XCC RZ OUT sky130_fd_pr__cap_mim_m3_1 w=31 l=31
.ends gouri_amp
