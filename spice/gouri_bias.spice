.subckt gouri_bias VDD VSS VREF IBIAS FAST FASTB VB_SRC VB_CAS IB_AMP

* ibias diode
* l = 4 for mirror accuracy, w/l 0.5 holds the pin near 0.73 v
XNB0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4
XNB1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4
XNB2 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4
XNB3 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4
XNB4 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4

* amplifier bias, five units
XNA0 IB_AMP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNA1 IB_AMP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNA2 IB_AMP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNA3 IB_AMP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNA4 IB_AMP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail bias vbp
* w/l 0.25 leaves the pmos tails about 0.2 v of vdsat
XNP VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4
XPB0 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
XPB1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
XPB2 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
XPB3 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4

* v-to-i amplifier
XPT1_0 TV VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
XPT1_1 TV VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
* lvt pair in weak inversion, 111 um^2 a device because its offset moves the full scale
* bulk on vdd: hot lvt thresholds fall to 0.26 v, and with the bulk on tv the pair's
* drains sat 8 mv under tv, in triode. the body effect lifts tv by 0.09 to 0.17 v.
XV1A OVA VREF TV VDD sky130_fd_pr__pfet_01v8_lvt w=74 l=1.5 nf=2 ad=10.73 as=21.46 pd=74.58 ps=149.16
XV1B OV RB TV VDD sky130_fd_pr__pfet_01v8_lvt w=74 l=1.5 nf=2 ad=10.73 as=21.46 pd=74.58 ps=149.16
* long load with low gm, so its noise stays under the pair's
XV2A OVA OVA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16
XV2B OV OVA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16
* second stage at the load's density, so ov needs no offset
* eight units: pg slews twice as fast at start-up
XV5_0 PG OV VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16
XV5_1 PG OV VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16
XV5_2 PG OV VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16
XV5_3 PG OV VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16
XV5_4 PG OV VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16
XV5_5 PG OV VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16
XV5_6 PG OV VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16
XV5_7 PG OV VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16
XPL0 PG VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
XPL1 PG VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
XPL2 PG VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
XPL3 PG VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
XPL4 PG VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
XPL5 PG VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
XPL6 PG VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
XPL7 PG VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
* start-up tail boost
* tv rests on ov while pg slews, so little of the tail reaches the miller capacitor.
* 4 ua more flows until iu, sensed on the vb_cas reference's diode vd0, passes about 1 ua.
* two vbp units, the 1 ua threshold
XSR START VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4
* half of vd0's diodes at their length, so it carries iu
XSN START VD0 VSS VSS sky130_fd_pr__nfet_01v8 w=11.2 l=20
* eight vbp units, 4 ua
XBT BOOST VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4
* lvt for its gate drive over tv at ss_cold
XBS BOOST START TV VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
* 24 pf miller capacitor, nulling resistor about 1.5/gm of the second stage
* res_high_po, because ngspice drops res_xhigh_po's temperature coefficient
* at 1/gm, res low left a right-half-plane zero and 51 deg; the zero now leads
XRC PG PGC VSS sky130_fd_pr__res_high_po w=0.35 l=43
XCC PGC OV sky130_fd_pr__cap_mim_m3_1 w=110 l=110

* pmos mirror on pg
* unit w 16 l 8: vov about 0.25 v, 128 um^2 because the i_ref groups set the full scale
XPR0 RB PG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPR1 RB PG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPR2 RB PG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPR3 RB PG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPR4 RB PG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* copy into the replica drain
XPC0 D PG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPC1 D PG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPC2 D PG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPC3 D PG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPC4 D PG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* copy into the replica's reference string, five units as for r_bias
XPD0 RR PG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPD1 RR PG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPD2 RR PG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPD3 RR PG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPD4 RR PG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* vb_cas reference, 2 iu
XPV0 VC0 PG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPV1 VC0 PG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* r_bias, 85 ru
* rb20 gates the d clamp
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

* replica's reference, a copy of r_bias at the same current
* r_d returns the loop's error current here and not into r_bias, where above the
* loop's crossover the copy's current doubled the v-to-i's loop gain (47 deg at ss_cold)
XRR0 RR rr84 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR1 rr84 rr83 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR2 rr83 rr82 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR3 rr82 rr81 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR4 rr81 rr80 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR5 rr80 rr79 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR6 rr79 rr78 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR7 rr78 rr77 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR8 rr77 rr76 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR9 rr76 rr75 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR10 rr75 rr74 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR11 rr74 rr73 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR12 rr73 rr72 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR13 rr72 rr71 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR14 rr71 rr70 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR15 rr70 rr69 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR16 rr69 rr68 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR17 rr68 rr67 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR18 rr67 rr66 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR19 rr66 rr65 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR20 rr65 rr64 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR21 rr64 rr63 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR22 rr63 rr62 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR23 rr62 rr61 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR24 rr61 rr60 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR25 rr60 rr59 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR26 rr59 rr58 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR27 rr58 rr57 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR28 rr57 rr56 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR29 rr56 rr55 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR30 rr55 rr54 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR31 rr54 rr53 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR32 rr53 rr52 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR33 rr52 rr51 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR34 rr51 rr50 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR35 rr50 rr49 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR36 rr49 rr48 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR37 rr48 rr47 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR38 rr47 rr46 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR39 rr46 rr45 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR40 rr45 rr44 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR41 rr44 rr43 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR42 rr43 rr42 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR43 rr42 rr41 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR44 rr41 rr40 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR45 rr40 rr39 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR46 rr39 rr38 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR47 rr38 rr37 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR48 rr37 rr36 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR49 rr36 rr35 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR50 rr35 rr34 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR51 rr34 rr33 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR52 rr33 rr32 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR53 rr32 rr31 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR54 rr31 rr30 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR55 rr30 rr29 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR56 rr29 rr28 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR57 rr28 rr27 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR58 rr27 rr26 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR59 rr26 rr25 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR60 rr25 rr24 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR61 rr24 rr23 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR62 rr23 rr22 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR63 rr22 rr21 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR64 rr21 rr20 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR65 rr20 rr19 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR66 rr19 rr18 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR67 rr18 rr17 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR68 rr17 rr16 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR69 rr16 rr15 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR70 rr15 rr14 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR71 rr14 rr13 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR72 rr13 rr12 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR73 rr12 rr11 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR74 rr11 rr10 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR75 rr10 rr9 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR76 rr9 rr8 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR77 rr8 rr7 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR78 rr7 rr6 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR79 rr6 rr5 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR80 rr5 rr4 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR81 rr4 rr3 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR82 rr3 rr2 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR83 rr2 rr1 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XRR84 rr1 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=3.13

* replica of five cells
* gates on vb_src through 29 kohm and about 9 pf, so kicks are not rectified;
* 29 and not 44 kohm, because the pole sits inside the fast loop (52.5 deg at 44)
XRF VB_SRC VBR VSS sky130_fd_pr__res_high_po w=0.35 l=29
XCF VSS VBR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=20
* cascode gates from vc0, not from the kicked vb_cas
XRFC VC0 VBCR VSS sky130_fd_pr__res_high_po w=0.35 l=43.6
XCFC VSS VBCR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=20
* the array's source units and cascodes, inner nodes tied at qs
XQ0_0 QS VBR VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQ0_1 QS VBR VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQ0_2 QS VBR VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQ0_3 QS VBR VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQC0 D VBCR QS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQ1_0 QS VBR VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQ1_1 QS VBR VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQ1_2 QS VBR VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQ1_3 QS VBR VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQC1 D VBCR QS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQ2_0 QS VBR VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQ2_1 QS VBR VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQ2_2 QS VBR VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQ2_3 QS VBR VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQC2 D VBCR QS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQ3_0 QS VBR VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQ3_1 QS VBR VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQ3_2 QS VBR VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQ3_3 QS VBR VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQC3 D VBCR QS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQ4_0 QS VBR VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQ4_1 QS VBR VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQ4_2 QS VBR VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQ4_3 QS VBR VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQC4 D VBCR QS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* d load, so the loop's first stage is a flat gain g_s r_d of 24 to 39 up to 1 mhz
* its current is the balance error: 1 mv on d is 3.6 na of the replica's 10 ua
XRD D rr82 VSS sky130_fd_pr__res_high_po w=0.35 l=278
* no capacitor on d, so d's pole on its own few hundred ff stays above the fast loop

* start-up slew path, fast mode only
* d clamps at 0.6 to 1.1 v over the corners while the replica is short, and the
* clamp's current, up to 10 ua, charges c_int through a 1:3 mirror. the switch cuts
* the clamp's subthreshold current off d in slow mode; in fast mode a regular-threshold
* clamp leaks far less than the 1 na of an lvt one at ss_hot.
XDCL CLS rb20 D D sky130_fd_pr__pfet_01v8 w=4 l=1
XDCS CLS FAST SLD VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XSL0 SLD SLD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1
XSL1 SLP SLD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1
XSL2 SLP SLP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1
XSL3 G2 SLP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=1

* loop transconductor, d against rr82 into c_int
* 0.2 ua tail in weak inversion in both modes, so the change of mode moves no bias
XGT TG VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=10
* 64 um^2 a device, so its offset stays near 2 mv
XG1A GA D TG TG sky130_fd_pr__pfet_01v8_lvt w=16 l=4
XG1B GB rr82 TG TG sky130_fd_pr__pfet_01v8_lvt w=16 l=4
* twelve-unit diodes; one output unit each way always reaches c_int, the other
* eleven only in fast mode and dump to the rails in slow mode, so gm steps by 12.
* w 1 l 4 units keep the mirror poles above the fast loop (w 2 l 8 left 44 deg)
XG2A0 GA GA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XG2A1 GA GA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XG2A2 GA GA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XG2A3 GA GA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XG2A4 GA GA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XG2A5 GA GA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XG2A6 GA GA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XG2A7 GA GA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XG2A8 GA GA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XG2A9 GA GA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XG2A10 GA GA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XG2A11 GA GA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XG2B0 GB GB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XG2B1 GB GB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XG2B2 GB GB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XG2B3 GB GB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XG2B4 GB GB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XG2B5 GB GB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XG2B6 GB GB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XG2B7 GB GB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XG2B8 GB GB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XG2B9 GB GB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XG2B10 GB GB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XG2B11 GB GB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XG3B0 GP GB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XG3B1 GP GB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XG3B2 GP GB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XG3B3 GP GB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XG3B4 GP GB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XG3B5 GP GB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XG3B6 GP GB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XG3B7 GP GB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XG3B8 GP GB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XG3B9 GP GB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XG3B10 GP GB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XG3B11 GP GB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XG4P0 GP GP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
XG4P1 GP GP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
XG4P2 GP GP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
XG4P3 GP GP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
XG4P4 GP GP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
XG4P5 GP GP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
XG4P6 GP GP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
XG4P7 GP GP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
XG4P8 GP GP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
XG4P9 GP GP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
XG4P10 GP GP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
XG4P11 GP GP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
XG3A G2 GA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XG4O G2 GP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
XG3F0 GSN GA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XG3F1 GSN GA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XG3F2 GSN GA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XG3F3 GSN GA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XG3F4 GSN GA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XG3F5 GSN GA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XG3F6 GSN GA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XG3F7 GSN GA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XG3F8 GSN GA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XG3F9 GSN GA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XG3F10 GSN GA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XG4F0 GSP GP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
XG4F1 GSP GP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
XG4F2 GSP GP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
XG4F3 GSP GP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
XG4F4 GSP GP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
XG4F5 GSP GP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
XG4F6 GSP GP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
XG4F7 GSP GP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
XG4F8 GSP GP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
XG4F9 GSP GP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
XG4F10 GSP GP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
* steering switches: transmission gates onto c_int, whose two halves' charges cancel;
* l 0.5, a quarter of the channel charge of l 2
XGNN G2 FAST GSN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XGNP G2 FASTB GSN VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XGPN G2 FAST GSP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XGPP G2 FASTB GSP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XGND VDD FAST GSN VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XGPD VSS FAST GSP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5

* c_int, the loop's one integrating node, on the follower's gate
XCI0 VSS G2 VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=20
XCI1 VSS G2 VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=20
XCI2 VSS G2 VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=20
XCI3 VSS G2 VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=20
XCI4 VSS G2 VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=20
XCI5 VSS G2 VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=20
XCI6 VSS G2 VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=20
XCI7 VSS G2 VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=20
XCI8 VSS G2 VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=20
XCI9 VSS G2 VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=20

* level shift to the pmos half, follower replicas 1/12 and 1/22.5
* g2 carries no dc current, so the replica follower's drain goes to vdd
XFR VDD G2 X VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1
XPRP0 X G2L G2L X sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5
XPRP1 X G2L G2L X sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5
* 6 ua sink from a diode at a 32nd of ibias's density, so that it stays saturated
* with g2l near 0.15 v at ss_cold
XNLP NL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4
XNL NL NL VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=4
XNS0 G2L NL VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4
XNS1 G2L NL VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4
XNS2 G2L NL VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4
XNS3 G2L NL VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4
XNS4 G2L NL VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4
XNS5 G2L NL VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4
XNS6 G2L NL VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4
XNS7 G2L NL VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4
XNS8 G2L NL VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4
XNS9 G2L NL VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4
XNS10 G2L NL VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4
XNS11 G2L NL VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4
* the shift's noise reaches g2p through 2 mohm and 40 pf to g2, a 2 khz pole;
* half of g2p's noise would reach vb_src. fast mode shorts the resistor, so g2p
* starts with g2, and a half-size dummy takes back the switch's charge.
XRG2 G2L G2P VSS sky130_fd_pr__res_high_po w=0.35 l=1988
XG2S G2L FAST G2P VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5
XG2D G2P FASTB G2P VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XCS0 G2P G2 G2P VSS sky130_fd_pr__nfet_01v8 w=60 l=20
XCS1 G2P G2 G2P VSS sky130_fd_pr__nfet_01v8 w=60 l=20
XCS2 G2P G2 G2P VSS sky130_fd_pr__nfet_01v8 w=60 l=20
XCS3 G2P G2 G2P VSS sky130_fd_pr__nfet_01v8 w=60 l=20

* follower pair, about 115 ua in weak inversion
* class ab sinks a kick's return as fast as its draw was sourced
XF VDD G2 VB_SRC VSS sky130_fd_pr__nfet_01v8_lvt w=192 l=1 ad=27.84 as=27.84 pd=192.6 ps=192.6
XP VSS G2P VB_SRC VB_SRC sky130_fd_pr__pfet_01v8_lvt w=720 l=0.5 ad=104.4 as=104.4 pd=720.6 ps=720.6

* vb_cas reference
* 108 ru at 2 iu is 0.508 vref on the r_bias resistor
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
* units of the cells' length, so vc0 tracks vb_src over the corners
XKD0 VD0 VD0 VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=20
XKD1 VD0 VD0 VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=20
XKD2 VD0 VD0 VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=20
XKD3 VD0 VD0 VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=20
XKD4 VD0 VD0 VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=20
XKD5 VD0 VD0 VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=20
XKD6 VD0 VD0 VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=20
XKD7 VD0 VD0 VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=20

* vb_cas buffer
* 16 ua tail: the cascodes' kick on a full-scale rise, 20 mv at ff and 85 c,
* decays on 70 to 90 ns. pair and load grew with it at the same densities, so
* vb_cas keeps its level and the tail loses about 10 mv of headroom.
* lvt pair for tail headroom at 0.94 v, pmos load w/l 16
XNCT0 TC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4
XNCT1 TC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4
XC1A OCA VC0 TC VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2
XC1B VB_CAS VB_CAS TC VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2
XC2A OCA OCA VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2
XC2B VB_CAS OCA VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2
* 12 pf gate decap, the buffer's dominant pole
XCVC VSS VB_CAS VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=20
.ends gouri_bias
