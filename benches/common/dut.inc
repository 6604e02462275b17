* GOURI benches' common test fixture: supply, bench reference, bias current,
* the core, its load and the digital side. Each bench gives its own supply,
* Vdd from VDD to 0 (usually {vdd}).
* Nodes a bench drives: CODE (its value is the code), CLK, RST_N, STATIC.
* Nodes a bench reads: VOUT, VDD, and the core's inner nets (xcore.*).
* Reference: VREF = 0.41565 V, so LSB = VREF / 425
* = 0.978 mV and VOUT(0) = 0.4000 V. Bias: 10 uA into IBIAS, scaled with the
* supply (full from 0.9 V up) so that a supply ramp starts from nothing.
* Load: 10 kohm || 10 pF (the specification's).
.param vref_nom=0.41565
Vref VREF 0 {vref_nom}
Bibias VDD IBIAS I = 10u * min(1, max(0, v(VDD)) / 0.9)
Xcore VDD 0 VREF IBIAS
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31
+ T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47
+ T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62
+ S0 S1 S2 S3 VOUT gouri_core
Rload VOUT 0 10k
Cload VOUT 0 10p
Xlogic CODE CLK RST_N STATIC
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31
+ T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47
+ T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62
+ S0 S1 S2 S3 gouri_logic_io
.include benches/common/logic_io.inc
.include spice/gouri_core.spice
