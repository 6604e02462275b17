* gouri_bias: GOURI's bias generator. Reference current from VREF across R_bias = 85 Ru,
* VB_SRC from a 5-cell replica on the buffered line itself, VB_CAS from a replica stack,
* the output amplifier's bias current.
* Ports: VDD VSS; VREF the bench reference (0.41565 V), a gate only; IBIAS 10 uA pushed
*        in from VDD (NMOS diode); VB_SRC source-unit gates of gouri_iarray (256 gates,
*        about 120 pF); VB_CAS cascode gates of gouri_iarray; IB_AMP sinks 10 uA (NMOS
*        mirror of IBIAS) from the output amplifier's PMOS diode.
* Currents at tt (ss_cold / ff_cold): I_ref = VREF / (85 Ru) = 9.78 uA (8.85 / 11.62),
*   Iu = I_ref / 5. VB_SRC follower pair about 55 Iu (107 uA at tt), its bias stack
*   5 Iu, VB_CAS buffer 4 uA; V-to-I 3 uA, replica amplifier 6 uA, I_ref and its copy
*   2 x 5 Iu, VB_CAS reference 2 Iu, IB_AMP 10 uA, VBP 2 uA.
* Structure:
*   V-to-I: two-stage amplifier (pfet_01v8_lvt pair, NMOS CS second stage, Miller C_c
*     with a nulling resistor) forces VREF on RB, the top of R_bias; its output PG is
*     the gate line of the PMOS Iu mirror (5 units into R_bias, 5 into the replica,
*     4 into the VB_SRC stack, 1 to NU, 2 to the VB_CAS reference).
*   VB_SRC: coarse level G2 = (cell-density replica diode VB0) + Vgs of a follower
*     replica; class-AB follower pair XF (nfet lvt, sources) and XP (pfet lvt, own
*     well, sinks) drives VB_SRC. Fine loop: the PMOS copy forces I_ref into 5 replica
*     cells (gates on VB_SRC through a 0.75 us RC, cascode gates on VC0 through a
*     filter, drains at D); A2 compares D with the
*     R_bias tap rb82 (0.401 V) and trims G2 through XMT/XRS (gain about 0.035), so
*     the follower's offset is inside the loop and a cell carries I_ref / 5.
*     Ahuja compensation: C_m from A2's output O1 to the replica cascode source QS.
*   VB_CAS: VC0 = cell-density diode (8 units at 2 Iu) + 2 Iu through 108 Ru
*     (= 0.508 VREF, tracks R_bias), copied by an nfet_01v8_lvt-input unity-gain OTA
*     whose output is VB_CAS with a 12 pF gate decap.
* Main figures (first cut, before three res_xhigh_po became res_high_po, the V-to-I pair
* grew to 111 um^2, the mirror unit to W 16 L 8, C_c to 24 pF, and the replica cascodes
* moved to VC0; the stability, settle, offset and power_up benches give the current
* ones), four corners tt / ss_cold /
* ss_hot / ff_cold, array as load, cell drains
* at 0.400 V (the block's design-time benches: operating point, loop gains, kick,
* supply ramp, noise; not kept in the project):
*   I_ref - VREF/R_bias:      -0.004 / -0.004 / -0.006 / -0.002 %
*   cell - I_ref/5:           +0.004 / +0.009 / -0.005 / +0.007 %
*   VB_SRC:                   0.704 / 0.741 / 0.686 / 0.728 V
*   VB_CAS:                   0.911 / 0.945 / 0.893 / 0.934 V (15 mV from the ss_hot window's floor)
*   PM (fu) V-to-I:           83 (340 k) / 81 (1.17 M) / 88 (261 k) / 78 (496 k) deg (Hz)
*   PM (fu) VB_SRC loop:      70 (44 k) / 72 (37 k) / 71 (33 k) / 67 (62 k)
*   PM (fu) VB_CAS buffer:    90 (433 k) / 90 (492 k) / 90 (390 k) / 90 (501 k)
*   kick (63 cells to 0.05 V for 130 ns), VB_SRC error 400 ns after: 7 / -7 / 5 / 2 uV
*   start-up, VB_SRC within 1 mV: 17 / 23 / 22 / 13 us
*   VB_SRC noise at 100 kHz: 150 / 114 / 165 / 121 nV/rtHz (short of the ~10 nV/rtHz aim;
*     the class-AB bias branch, the coarse stack and the reference set it)
*   supply, buffers / amplifiers and mirrors (with IB_AMP, without the 10 uA IBIAS):
*     121 / 44, 99 / 42, 105 / 41, 142 / 49 uA
.subckt gouri_bias VDD VSS VREF IBIAS VB_SRC VB_CAS IB_AMP
*
* ---- IBIAS: NMOS diode, five 2 uA units; L = 4 for mirror accuracy, W/L 0.5 keeps the
* ---- pin near 0.73 V at tt. Every NMOS tail and IB_AMP is a whole number of units.
XNB0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4
XNB1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4
XNB2 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4
XNB3 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4
XNB4 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4
* IB_AMP: five units, 10 uA; drain at 0.8-1.3 V in the amplifier
* (0.25 V with the W 4 L 2 test pfet diode at ss_cold: 9.6 uA)
XNA0 IB_AMP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNA1 IB_AMP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNA2 IB_AMP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNA3 IB_AMP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNA4 IB_AMP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VBP: one NMOS unit (2 uA) into four 0.5 uA PMOS units; VBP biases the PMOS tails
* (a unit W/L 0.25, L = 4: Vdsat about 0.2 V, tail headroom in the report)
XNP VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4
XPB0 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
XPB1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
XPB2 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
XPB3 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
*
* ---- V-to-I amplifier. Tail 1 uA (two units). Pair pfet_01v8_lvt W/L 49 in weak
* ---- inversion (gm about 12 uS): a plain pfet (|Vth| 1.05 V) has no tail headroom at
* ---- 0.416 V input and 1.71 V. VREF on the diode side, RB (through the probe) on the
* ---- output side: RB up -> OV down -> PG up -> less current into R_bias.
XPT1_0 TV VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
XPT1_1 TV VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
* pair: 111 um^2 a device (as the output amplifier's): its offset moves I_ref and so
* the whole full scale (second review, case 2: at 16 um^2 a device the offset run's
* span error had a sigma of 13.7 LSB, tt, 30 draws); W/L 49 keeps it in weak inversion
XV1A OVA VREF TV TV sky130_fd_pr__pfet_01v8_lvt w=74 l=1.5 nf=2 ad=10.73 as=21.46 pd=74.58 ps=149.16
XV1B OV RB TV TV sky130_fd_pr__pfet_01v8_lvt w=74 l=1.5 nf=2 ad=10.73 as=21.46 pd=74.58 ps=149.16
* load W/L 1/8, L = 16: strong inversion, low gm, so its noise stays below the pair's
XV2A OVA OVA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16
XV2B OV OVA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16
* second stage: four load-sized units at the load's current density (OV sits at the
* load diode's Vgs: no systematic offset); 2 uA from four PMOS units
XV5_0 PG OV VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16
XV5_1 PG OV VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16
XV5_2 PG OV VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16
XV5_3 PG OV VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16
XPL0 PG VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
XPL1 PG VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
XPL2 PG VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
XPL3 PG VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
* Miller C_c 24 pF (110 x 110 um) with a 59 kohm nulling resistor (res_high_po, 167
* squares; res_xhigh_po is kept out of the design: ngspice loses its temperature
* coefficient). 16 pF was enough until the mirror's units grew to W 16 L 8: their gate
* capacitance on PG took the loop from 83 to 60 degrees (stability, tt); at 24 pF,
* 70 degrees and 0.17 MHz (stability, tt). The loop has the gain gm_p R_bias, about 3,
* after PG.
XRC PG PGC VSS sky130_fd_pr__res_high_po w=0.35 l=58.3
XCC PGC OV sky130_fd_pr__cap_mim_m3_1 w=110 l=110
*
* ---- PMOS Iu mirror on PG: unit W/L 2, W 16 L 8 (Vov about 0.25 V, PG >= 0.42 V at
* ---- ss_cold leaves the second stage in saturation). 128 um^2 a unit: the I_ref and
* ---- copy groups' mismatch moves the whole full scale (second review, case 2: W 8 L 4
* ---- left a span sigma of 10.2 LSB, tt, 30 draws). Every output is the same unit, so
* ---- the coarse stack's ratio to I_ref holds. I_ref: five units into RB.
XPR0 RB PG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPR1 RB PG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPR2 RB PG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPR3 RB PG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPR4 RB PG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* copy: five units into the replica drain D; D is held at 0.401 V, RB at 0.416 V
XPC0 D PG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPC1 D PG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPC2 D PG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPC3 D PG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPC4 D PG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* coarse VB_SRC stack current, 4 Iu (G2 at 1.28-1.42 V: Vsd >= 0.29 V)
XPU0 G2 PG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPU1 G2 PG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPU2 G2 PG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPU3 G2 PG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* NU: Iu into an NMOS diode, the reference of the G2P sink
XPN NU PG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* diode W 4 L 4 at Iu: the unit of the sink XNS, so two XNS units carry 2 Iu
XNU NU NU VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
* VB_CAS reference current, 2 Iu
XPV0 VC0 PG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPV1 VC0 PG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
*
* ---- R_bias: 85 units of the string's Ru in series (separate instances, body to VSS),
* ---- RB at the top, VSS at the bottom. rbK is K units above VSS: rb82 = 0.401 V is
* ---- the replica drain target, rb60 = 0.293 V gates the D clamp.
XRB0 RB rb84 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB1 rb84 rb83 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB2 rb83 rb82 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB3 rb82 rb81 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB4 rb81 rb80 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB5 rb80 rb79 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB6 rb79 rb78 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB7 rb78 rb77 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB8 rb77 rb76 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB9 rb76 rb75 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB10 rb75 rb74 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB11 rb74 rb73 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB12 rb73 rb72 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB13 rb72 rb71 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB14 rb71 rb70 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB15 rb70 rb69 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB16 rb69 rb68 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB17 rb68 rb67 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB18 rb67 rb66 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB19 rb66 rb65 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB20 rb65 rb64 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB21 rb64 rb63 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB22 rb63 rb62 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB23 rb62 rb61 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB24 rb61 rb60 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB25 rb60 rb59 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB26 rb59 rb58 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB27 rb58 rb57 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB28 rb57 rb56 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB29 rb56 rb55 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB30 rb55 rb54 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB31 rb54 rb53 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB32 rb53 rb52 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB33 rb52 rb51 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB34 rb51 rb50 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB35 rb50 rb49 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB36 rb49 rb48 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB37 rb48 rb47 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB38 rb47 rb46 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB39 rb46 rb45 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB40 rb45 rb44 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB41 rb44 rb43 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB42 rb43 rb42 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB43 rb42 rb41 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB44 rb41 rb40 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB45 rb40 rb39 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB46 rb39 rb38 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB47 rb38 rb37 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB48 rb37 rb36 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB49 rb36 rb35 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB50 rb35 rb34 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB51 rb34 rb33 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB52 rb33 rb32 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB53 rb32 rb31 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB54 rb31 rb30 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB55 rb30 rb29 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB56 rb29 rb28 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB57 rb28 rb27 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB58 rb27 rb26 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB59 rb26 rb25 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB60 rb25 rb24 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB61 rb24 rb23 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB62 rb23 rb22 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB63 rb22 rb21 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB64 rb21 rb20 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB65 rb20 rb19 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB66 rb19 rb18 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB67 rb18 rb17 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB68 rb17 rb16 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB69 rb16 rb15 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB70 rb15 rb14 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB71 rb14 rb13 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB72 rb13 rb12 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB73 rb12 rb11 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB74 rb11 rb10 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB75 rb10 rb9 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB76 rb9 rb8 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB77 rb8 rb7 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB78 rb7 rb6 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB79 rb6 rb5 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB80 rb5 rb4 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB81 rb4 rb3 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB82 rb3 rb2 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB83 rb2 rb1 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRB84 rb1 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
*
* ---- Replica of five cells: 20 source units W 2.8 L 20 and 5 cascodes W 8 L 0.5, the
* ---- array's devices; their inner nodes tied (QS: one 5-cell-wide cell). Gates VBR
* ---- = VB_SRC through 44 kohm (res_high_po) and a 9 pF lvt gate cap (0.75 us with the units' 6 pF):
* ---- the loop holds VB_SRC's DC (no gate current) but no longer rectifies the 50 mV kicks
* ---- (the replica's curvature turned them into a 90 uV lasting VB_SRC shift).
XRF VB_SRC VBR VSS sky130_fd_pr__res_high_po w=0.35 l=43.6
XCF VSS VBR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=20
* replica cascodes' gate VBCR = VC0, the VB_CAS buffer's reference (not its kicked
* output), through the same 44 kohm and 9 pF: a full-scale step kicks VB_CAS by about
* 18 mV; on VB_CAS it reached A2's output O1 through QS and the 14.5 pF compensation
* capacitor and left VB_SRC 80 uV off at 400 ns (settle, tt); through the filter alone,
* still 47 uV at ff_cold (sign-off run of 164d813); from VC0, 2.8 uV at 400 ns and a
* 217 ns rise (sign-off run of 175e57d, ff_cold)
XRFC VC0 VBCR VSS sky130_fd_pr__res_high_po w=0.35 l=43.6
XCFC VSS VBCR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=20
XQ0_0 QS VBR VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=20 ad=0.812 as=0.812 pd=6.18 ps=6.18
XQ0_1 QS VBR VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=20 ad=0.812 as=0.812 pd=6.18 ps=6.18
XQ0_2 QS VBR VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=20 ad=0.812 as=0.812 pd=6.18 ps=6.18
XQ0_3 QS VBR VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=20 ad=0.812 as=0.812 pd=6.18 ps=6.18
XQC0 D VBCR QS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQ1_0 QS VBR VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=20 ad=0.812 as=0.812 pd=6.18 ps=6.18
XQ1_1 QS VBR VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=20 ad=0.812 as=0.812 pd=6.18 ps=6.18
XQ1_2 QS VBR VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=20 ad=0.812 as=0.812 pd=6.18 ps=6.18
XQ1_3 QS VBR VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=20 ad=0.812 as=0.812 pd=6.18 ps=6.18
XQC1 D VBCR QS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQ2_0 QS VBR VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=20 ad=0.812 as=0.812 pd=6.18 ps=6.18
XQ2_1 QS VBR VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=20 ad=0.812 as=0.812 pd=6.18 ps=6.18
XQ2_2 QS VBR VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=20 ad=0.812 as=0.812 pd=6.18 ps=6.18
XQ2_3 QS VBR VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=20 ad=0.812 as=0.812 pd=6.18 ps=6.18
XQC2 D VBCR QS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQ3_0 QS VBR VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=20 ad=0.812 as=0.812 pd=6.18 ps=6.18
XQ3_1 QS VBR VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=20 ad=0.812 as=0.812 pd=6.18 ps=6.18
XQ3_2 QS VBR VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=20 ad=0.812 as=0.812 pd=6.18 ps=6.18
XQ3_3 QS VBR VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=20 ad=0.812 as=0.812 pd=6.18 ps=6.18
XQC3 D VBCR QS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQ4_0 QS VBR VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=20 ad=0.812 as=0.812 pd=6.18 ps=6.18
XQ4_1 QS VBR VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=20 ad=0.812 as=0.812 pd=6.18 ps=6.18
XQ4_2 QS VBR VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=20 ad=0.812 as=0.812 pd=6.18 ps=6.18
XQ4_3 QS VBR VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=20 ad=0.812 as=0.812 pd=6.18 ps=6.18
XQC4 D VBCR QS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* D: 1.8 pF keeps kicks on D linear; the lvt clamp (gate rb60, off by 0.3 V at D = 0.4 V,
* at most 1.1 nA, ss_hot) stops D at about 0.75 V during start-up, when the copy is on before VB_SRC
XCD D VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XDCL VSS rb60 D D sky130_fd_pr__pfet_01v8_lvt w=4 l=1
*
* ---- A2, replica amplifier: lvt pair W/L 4 at 1 uA each (tail four units); current-mirror
* ---- output stage (x3) so O1 swings 0.1 V to VDD - 0.2 V whatever D does (a 5T output
* ---- pinned O1 under TA and the loop stuck at start-up). D on the output side: D up ->
* ---- O1 down -> less trim -> VB_SRC up.
XPT2_0 TA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
XPT2_1 TA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
XPT2_2 TA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
XPT2_3 TA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
XA1A OAA rb82 TA TA sky130_fd_pr__pfet_01v8_lvt w=8 l=2
XA1B OAB D TA TA sky130_fd_pr__pfet_01v8_lvt w=8 l=2
* NMOS mirrors W 1 L 8: long and narrow, low gm, so their noise and offset stay under
* the pair's; three output units (XA3A) against one (XA3B) give the x3 output stage
XA2A OAA OAA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8
XA2B OAB OAB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8
XA3A_0 O1 OAA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8
XA3A_1 O1 OAA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8
XA3A_2 O1 OAA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8
XA3B OP OAB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8
* PMOS mirror W 2 L 4: one diode, three output units matching XA3A's current
XA4P OP OP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4
XA4O_0 O1 OP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4
XA4O_1 O1 OP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4
XA4O_2 O1 OP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4
* Ahuja compensation: C_m 14.5 pF from O1 into the replica cascodes' source QS (a low
* impedance): integrator gm_rep / C_m, no right-half-plane zero, and D's large start-up
* swing does not couple into O1. Loop unity gain 33-62 kHz: slow enough that a kick's
* residue is not integrated into a lasting error, fast enough for start-up.
XCM O1 QS sky130_fd_pr__cap_mim_m3_1 w=85 l=85
* O1 start-up floor (VB_CAS - Vgs); off in operation, its leakage only moves O1
* (minimum width, L = 1: the floor needs no current, only a gate)
XO1CL VDD VB_CAS O1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
* trim: lvt W/L 4 with 0.5 Mohm degeneration (res_high_po), 0.25-0.46 uA, about 1.4 uS: G2 moves
* 0.035 of O1 (range about +-6 % of the stack current; the coarse level sits 4-7 % high)
XMT G2 O1 NT VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
XRS NT VSS VSS sky130_fd_pr__res_high_po w=0.35 l=497
*
* ---- Coarse VB_SRC: G2 = VB0 + Vgs(XFR). VB0: seven cell units in diode at about 1.85 Iu
* ---- (0.26 Iu a unit against the cells' 0.25: biased high, the trim pulls it down).
* ---- XFR is the follower's 1/12 replica (nfet lvt, L = 1), XPRP the PMOS follower's
* ---- 1/22.5 replica; their sink XNS (2 Iu from NU) sets the class-AB current.
XK0 VB0 VB0 VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=20
XK1 VB0 VB0 VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=20
XK2 VB0 VB0 VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=20
XK3 VB0 VB0 VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=20
XK4 VB0 VB0 VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=20
XK5 VB0 VB0 VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=20
XK6 VB0 VB0 VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=20
XFR G2 G2 VB0 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1
XPRP0 G2P G2P VB0 VB0 sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5
XPRP1 G2P G2P VB0 VB0 sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5
XNS0 G2P NU VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
XNS1 G2P NU VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
* G2 9 pF (NMOS gate at 1.3 V) and G2P 5 pF: the followers' gate coupling of a
* 50 mV kick stays under 1 mV and out of the slow node VB0
XCG2 VSS G2 VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=20
XCG2P G2P VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* follower pair, about 55 Iu (107 uA at tt): nfet lvt W/L 192 and pfet lvt W/L 1440 (own
* well), weak inversion, 4.2 mS together at tt (3.4 at ss_hot): a 6-8 pC kick on the
* 120 pF line recovers with about 35 ns; class AB so the returned charge is sunk as fast as the drawn one
* was sourced. VB_SRC's only decap is the array's gates.
XF VDD G2 VB_SRC VSS sky130_fd_pr__nfet_01v8_lvt w=192 l=1 ad=27.84 as=27.84 pd=192.6 ps=192.6
XP VSS G2P VB_SRC VB_SRC sky130_fd_pr__pfet_01v8_lvt w=720 l=0.5 ad=104.4 as=104.4 pd=720.6 ps=720.6
*
* ---- VB_CAS: VC0 = VD0 + 2 Iu x 108 Ru. VD0: eight cell units at 2 Iu (the cells'
* ---- density: tracks VB_SRC, -55 mV from ss_cold to ss_hot, as the window centres do);
* ---- 2 Iu x 108 Ru = 0.508 VREF, the same resistor as R_bias. Aims at the middle of the
* ---- VB_CAS windows: tt 0.911 (0.850-0.950), ss_cold 0.945 (0.870-1.032),
* ---- ss_hot 0.893 (0.878-0.914), ff_cold 0.934 (0.832-0.998).
XRX0 VC0 vx1 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX1 vx1 vx2 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX2 vx2 vx3 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX3 vx3 vx4 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX4 vx4 vx5 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX5 vx5 vx6 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX6 vx6 vx7 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX7 vx7 vx8 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX8 vx8 vx9 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX9 vx9 vx10 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX10 vx10 vx11 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX11 vx11 vx12 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX12 vx12 vx13 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX13 vx13 vx14 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX14 vx14 vx15 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX15 vx15 vx16 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX16 vx16 vx17 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX17 vx17 vx18 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX18 vx18 vx19 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX19 vx19 vx20 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX20 vx20 vx21 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX21 vx21 vx22 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX22 vx22 vx23 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX23 vx23 vx24 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX24 vx24 vx25 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX25 vx25 vx26 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX26 vx26 vx27 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX27 vx27 vx28 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX28 vx28 vx29 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX29 vx29 vx30 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX30 vx30 vx31 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX31 vx31 vx32 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX32 vx32 vx33 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX33 vx33 vx34 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX34 vx34 vx35 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX35 vx35 vx36 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX36 vx36 vx37 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX37 vx37 vx38 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX38 vx38 vx39 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX39 vx39 vx40 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX40 vx40 vx41 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX41 vx41 vx42 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX42 vx42 vx43 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX43 vx43 vx44 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX44 vx44 vx45 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX45 vx45 vx46 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX46 vx46 vx47 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX47 vx47 vx48 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX48 vx48 vx49 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX49 vx49 vx50 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX50 vx50 vx51 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX51 vx51 vx52 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX52 vx52 vx53 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX53 vx53 vx54 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX54 vx54 vx55 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX55 vx55 vx56 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX56 vx56 vx57 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX57 vx57 vx58 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX58 vx58 vx59 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX59 vx59 vx60 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX60 vx60 vx61 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX61 vx61 vx62 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX62 vx62 vx63 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX63 vx63 vx64 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX64 vx64 vx65 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX65 vx65 vx66 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX66 vx66 vx67 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX67 vx67 vx68 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX68 vx68 vx69 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX69 vx69 vx70 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX70 vx70 vx71 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX71 vx71 vx72 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX72 vx72 vx73 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX73 vx73 vx74 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX74 vx74 vx75 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX75 vx75 vx76 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX76 vx76 vx77 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX77 vx77 vx78 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX78 vx78 vx79 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX79 vx79 vx80 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX80 vx80 vx81 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX81 vx81 vx82 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX82 vx82 vx83 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX83 vx83 vx84 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX84 vx84 vx85 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX85 vx85 vx86 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX86 vx86 vx87 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX87 vx87 vx88 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX88 vx88 vx89 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX89 vx89 vx90 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX90 vx90 vx91 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX91 vx91 vx92 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX92 vx92 vx93 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX93 vx93 vx94 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX94 vx94 vx95 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX95 vx95 vx96 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX96 vx96 vx97 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX97 vx97 vx98 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX98 vx98 vx99 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX99 vx99 vx100 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX100 vx100 vx101 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX101 vx101 vx102 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX102 vx102 vx103 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX103 vx103 vx104 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX104 vx104 vx105 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX105 vx105 vx106 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX106 vx106 vx107 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRX107 vx107 VD0 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XKD0 VD0 VD0 VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=20
XKD1 VD0 VD0 VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=20
XKD2 VD0 VD0 VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=20
XKD3 VD0 VD0 VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=20
XKD4 VD0 VD0 VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=20
XKD5 VD0 VD0 VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=20
XKD6 VD0 VD0 VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=20
XKD7 VD0 VD0 VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=20
* unity-gain buffer: nfet_01v8_lvt pair (tail TC 0.3 V at 0.94 V input), tail 4 uA (two
* IBIAS units), PMOS load W/L 4 so OCA stays at 0.47 V at ss_cold; output = VB_CAS
XNCT0 TC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4
XNCT1 TC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4
XC1A OCA VC0 TC VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2
XC1B VB_CAS VB_CAS TC VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2
XC2A OCA OCA VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2
XC2B VB_CAS OCA VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2
* 12 pF gate decap: the dominant pole of the buffer loop (PM 89 deg)
XCVC VSS VB_CAS VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=20
.ends gouri_bias
