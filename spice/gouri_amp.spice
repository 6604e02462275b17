* gouri_amp: GOURI's output amplifier, a two-stage Miller amplifier driving VOUT.
* Ports: VDD, VSS, INP (string tap through the tree mux, 0.400 to 0.415 V),
* INN (the summing node SUM), OUT (VOUT, 0.40 to 1.40 V), IB (bias input).
* Bias: IB is the gate/drain of a PMOS diode to VDD; the bias generator sinks
* 10 uA DC out of it. IB sits near VDD - 1.24 V at tt (0.56 V), 0.38 V at ss_cold
* 1.71 V, 0.58 V at ff_cold 1.89 V (regular-Vt PMOS diode).
* Topology: pfet_01v8_lvt pair with lvt PMOS cascodes gated at VSS, NMOS
* (nfet_01v8_lvt) mirror load; NMOS common-source output stage with a PMOS
* current source of about 500 uA; Miller capacitor XCC (one instance) in series
* with the nulling resistor XRZ, from the first-stage output X to OUT.
* The pair's cascodes: the 10 kohm load holds the second stage to 25 to 28 dB at
* VOUT 1.4 V, so the first stage must give the rest; uncascoded, the lvt pair's own
* output conductance (1.4 uS at L = 2) held it to 39 dB.
* Current: tail 30 uA + diode 10 uA = 40 uA besides the output source (450 to
* 500 uA over corners and output level).
* Budgets: pair 111 um^2 a device (sigma(Vos) of the pair 1.46 mV with
* 10.9 mV.um), mirror load 32 um^2 a device, amplifier's own current 40 uA.
* Loop figures (the block's design-time benches, not kept in the project) with
* R_FB = 16 Ru, C_LEAD 3 pF across it, C_SUM 0.2 to 1.8 pF and 10 kohm || 10 pF,
* over tt, ss_cold, ss_hot, ff_cold and codes 0, 512, 1023: phase margin 61.5 to
* 90 degrees (61.5 at ff_cold, code 1023); loop unity-gain frequency 8.1 MHz at
* ss_hot, code 1023, C_SUM 1.8 pF; A0 71.6 to 82.8 dB (below 74 dB only at
* ss_hot, VOUT 1.4 V: the 10 kohm load bounds the second stage to 25.5 dB);
* full-scale step settles to 0.49 mV in 168 to 306 ns, slew 9.3 to 15.5 V/us;
* output noise 21 to 30 nV/rtHz at 100 kHz (code 1023), the amplifier's share
* 17 to 24; Cc cut to a tenth: phase margin -4 to +7 degrees at every corner.
* Sizes below: w, l in um; reasons on the comment line above each device.
.subckt gouri_amp VDD VSS INP INN OUT IB
*
* --- bias: unit PMOS w=6 l=2 at 5 uA; regular Vt because its output
* conductance at 0.31 V Vds (VOUT 1.4 V at 1.71 V) is a third of the lvt one
* diode, 2 units: 10 uA from IB
XPB1 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPB2 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* tail, 6 units: 30 uA; Vds - Vdsat 0.28 V at ss_cold 1.71 V, inputs at 0.40 V
XPT1 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPT2 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPT3 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPT4 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPT5 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPT6 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* output source, 100 units as 10 devices of 10 fingers (6 um each): 500 uA
* nominal; l=2 for 34 uS at 0.31 V Vds, Vdsat 0.17 V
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
*
* --- first stage. INP's device feeds X (the non-inverting path through the
* inverting output stage); INN's device feeds the mirror's diode.
* pair, lvt: 111 um^2 for sigma(Vos) <= 2 mV; w/l = 49 keeps it in weak
* inversion at 15 uA (gm 0.2 to 0.25 mS) for the loop's unity-gain frequency
XP1 C1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=74 l=1.5 nf=2 ad=10.73 as=21.46 pd=74.58 ps=149.16
XP2 C2 INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=74 l=1.5 nf=2 ad=10.73 as=21.46 pd=74.58 ps=149.16
* cascodes, lvt gated at VSS, body at VDD: the body effect puts their sources
* at 0.84 to 0.99 V, splitting TAIL - X between pair and cascode (no bias line);
* they remove the pair's output conductance from X (+4 to 6 dB of A0);
* w=12 (not 6): at 6 the cascode's Vsg at the full 30 uA squeezed the pair into
* triode while slewing and cut the slew rate to 6.5 V/us (ss_hot)
XPC1 X  VSS C1 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XPC2 D2 VSS C2 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* mirror load, nfet lvt: 32 um^2 a device; l=4 for a low output conductance
* (the first stage's gain is gm1 / gds of XN4); lvt keeps D2 and X low (0.5 to
* 0.7 V) for the cascodes' headroom
XN3 D2 D2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN4 X  D2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
*
* --- output stage: 200 to 460 uA over codes; w=400 (20 fingers of 20 um) for
* weak-to-moderate inversion, gm 3.8 to 7 mS: the non-dominant pole gm6 / 10 pF
* above 50 MHz; l=1 for its own output conductance (18 uS)
XN6 OUT X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=400 l=1 nf=20 ad=58 as=63.8 pd=405.8 ps=446.38
*
* --- compensation: Cc = 1.92 pF (31 x 31 um) sets the loop's unity-gain
* frequency near 9 MHz at ss_hot (code 1023, C_LEAD 3 pF) and bounds the slew
* at 30 uA / Cc = 16 V/us; the nulling resistor, 3.4 kohm (10.5 squares), puts
* its zero near the output pole (PM 60 degrees at ff_cold, code 1023); more
* resistance flattens |T| past 10 MHz at ss_cold and code 0 (PM 36 at 4.6 kohm)
XRZ X RZ VSS sky130_fd_pr__res_high_po w=2.85 l=30
* Miller capacitor: one instance (fault patch cuts it to a tenth)
XCC RZ OUT sky130_fd_pr__cap_mim_m3_1 w=31 l=31
.ends gouri_amp
