# GOURI datasheet

GOURI is a 10-bit voltage-output DAC for SKY130. It writes the shaped frequency
deviation of a sub-GHz IoT transmitter into its synthesizer's modulation port at
up to 2 MS/s. A 16-unit res_high_po string sets the four LSBs and 63 unary
cascoded nfet_01v8 current cells set the six MSBs (k = 4, m = 6). A two-stage
Miller amplifier sums the two into 0.4 to 1.4 V. The unit current comes from
the bench reference through a resistor of the string's own unit, so the two
sub-DACs track over process and temperature. Linearity rests on matching alone,
with no trim.

    VOUT(D) = VREF - 16 LSB + D LSB,   LSB = Iu Ru = VREF / 425,   D = 16 BH + BL

At VREF = 0.41565 V the LSB is 0.978 mV, VOUT(0) is 0.400 V and VOUT(1023) is
1.4005 V.

## Operation

The code D[9:0] is latched on the rising edge of CLK. The decoders sit ahead of
the register, so the 63 thermometer lines T[62:0] (T[i] = D[9:4] > i) and the
tap select S[3:0] = D[3:0] leave flip-flops that share one edge. Each T line
drives a make-before-break driver and a differential switch that steers its
cell's current into the summing node or dumps it to VDD. The tap select picks
one of the string's 16 taps through a four-level NMOS tree, and a tap filter
(64 Ru and a MIM capacitor) brings it to the amplifier's non-inverting input.
The on cells sink their current from the inverting node through R_FB (16 Ru),
so VOUT is the tap voltage plus BH unit currents times R_FB. RST_N, active low
and asynchronous, clears the register to code 0.

The output settles within 0.5 LSB of its static level less than 400 ns after
the clock edge for a full-scale step, so a new code can follow every 500 ns.

## Start-up

One loop sets VB_SRC, the current cells' gate line: a five-cell replica fed
with 5 Iu from the V-to-I's mirror, a transconductor that integrates the
replica's error onto about 100 pF, and a class-AB follower at the array. It has
two modes. In operation it crosses over at 6 to 8 kHz, so the noise of the
reference chain above that is filtered. For start-up it runs about twelve times
faster, and a clamp on the replica's drain slews the integrator.

| step | what happens |
|---|---|
| supply, VREF and IBIAS rise | the V-to-I starts, with a boost on its tail until the cell current passes about 1 uA |
| RST_N low | the code is 0 and the logic's FAST line is high: the VB_SRC loop is in its fast mode |
| RST_N high, 128 CLK periods | the fast loop and its slew path bring VB_SRC to its level |
| 128th CLK edge | FAST falls from a flip-flop and the loop changes to its slow mode |

VREF and IBIAS must be at their levels before RST_N rises. A reference that
arrives or steps later needs another pulse on RST_N, because the slow mode
follows it far more slowly than the count.

The output is within 1 LSB of its level before the count ends (power-up row
below), but the noise figures hold only in the slow mode, so at least 128 CLK
periods must follow RST_N, 64 us at 2 MHz. The change of mode moves VOUT by
under 0.1 LSB (mode step below). A clock stopped before the count ends leaves
the loop in its fast mode: VOUT keeps its level but carries about the first
version's noise, 1450 nV/rtHz at 100 kHz and 611 uV rms at code 1023, tt
(noise with FAST held high, tree of 8300fc2). A pulse on RST_N in operation
clears the code to 0 and starts the count again. The loop's balance is the
same in both modes to within 0.4 nA of the replica's 10 uA (design notes, 79
and 82), so VB_SRC keeps its level through the two changes of mode.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD | supply | 1.71 to 1.89 V | analog and logic supply |
| VSS | supply | 0 V | ground |
| VREF | input | 0.41565 V nominal | bench reference; sets the LSB (VREF / 425) and VOUT(0) |
| IBIAS | input | 10 uA into the pin | bench bias current for the amplifiers |
| D[9:0] | input | CMOS, VDD | code, latched on the rising edge of CLK |
| CLK | input | CMOS, VDD | sample clock, up to 2 MHz |
| RST_N | input | CMOS, VDD | asynchronous reset to code 0, active low |
| VOUT | output | 0.4 to 1.4 V | into 10 kohm and 10 pF |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.71 | 1.80 | 1.89 | V |
| temperature | -40 | 27 | 85 | C |
| VREF | | 0.41565 | | V |
| IBIAS | | 10 | | uA |
| sample rate | | | 2 | MS/s |
| load | | 10 kohm, 10 pF | | |

## Electrical characteristics

Over the four corners of the specification: tt (1.80 V, 27 C), ss_cold (1.71 V,
-40 C), ss_hot (1.71 V, 85 C) and ff_cold (1.89 V, -40 C), slow corners with
resistors and capacitors high and the fast one low. Typical is tt. The source
column says what the figure comes from: "extracted" is the whole circuit in
ngspice with the drawn current-cell array extracted (capacitance only) and every
other block a schematic with junction areas and estimated wire loads; "model"
is the Python model with its parameters from block simulations at the same
corner; "record" is a long run outside CI. Runs are named below the table.

| parameter | conditions | min | typ | max | unit | source (bench) |
|---|---|---|---|---|---|---|
| resolution | | | 10 | | bit | |
| LSB | from codes 0 and 1023 | 0.9772 | 0.9779 | 0.9782 | mV | extracted (carries) |
| VOUT at code 0 | | 0.40002 | 0.40004 | 0.40006 | V | extracted (carries) |
| VOUT at code 1023 | | 1.3998 | 1.4004 | 1.4007 | V | extracted (carries) |
| carry step, 16j - 1 to 16j | each of 63, codes held static | 0.953 | 0.966 to 1.001 | 1.002 | LSB | extracted (carries) |
| peak DNL, full-code ramp | every code at 2 MS/s, read 490 ns after the edge | 0.012 | 0.014 | 0.019 | LSB | record (ramps) |
| peak INL, full-code ramp | end-point LSB | 0.018 | 0.027 | 0.036 | LSB | record (ramps) |
| peak INL, nominal transfer | the output equation with the corner's measured terms | 0.023 | 0.033 | 0.044 | LSB | model (model_check) |
| ramp deviation, 128 codes | codes 456 to 583, tt | | 0.009 | | LSB | extracted (ramp) |
| peak DNL, 99 % of draws | 1000 draws, sigmas of one extracted sample | 0.236 | 0.240 to 0.277 | 0.292 | LSB | model (model_mc, b8b68bf) |
| peak INL, 99 % of draws | as above | 0.438 | 0.465 to 0.573 | 0.624 | LSB | model (model_mc, b8b68bf) |
| DNL/INL yield | peak DNL at most 0.5, peak INL at most 1 LSB | 100 | 100 | 100 | % | model (model_mc) |
| SFDR, 99 % of draws | 199.7 kHz, 0.5 dB below full scale, 2 MS/s | 67.4 | 68.2 to 70.2 | 70.8 | dB | model (model_mc, b8b68bf) |
| SNR, 99 % of draws | as above, `.noise` output noise added | 60.48 | 60.55 to 60.61 | 60.62 | dB | model (model_mc, b8b68bf) |
| model against transistors | largest difference of the 63 carries | 0.0005 | 0.0012 | 0.0030 | LSB | model (model_check) |
| settling to 0.5 LSB, rising | full-scale step from the clock edge | 299.0 | 308.6 | 326.3 | ns | extracted (settle, 1dd964c) |
| settling to 0.5 LSB, rising | ff, 1.89 V, 85 C, res and cap low | | 328.2 | | ns | extracted (settle, 1dd964c) |
| settling to 0.5 LSB, falling | four corners | 166.6 | 207.2 | 207.2 | ns | extracted (settle, 1dd964c) |
| carry glitch, 511 to 512 and back | mean error over the 500 ns after the edge | 0.020 | 0.072 | 0.181 | LSB | extracted (glitch, bf1617d) |
| output amplifier phase margin | codes 0, 512, 1023 | 63.0 | 72.3 | 91.8 | deg | extracted (stability) |
| output amplifier unity-gain frequency | code 1023 | 8.71 | 11.20 | 14.68 | MHz | extracted (stability) |
| output amplifier open-loop gain | code 1023 | 85.3 | 90.1 | 94.5 | dB | extracted (stability) |
| output amplifier CMRR | least over the 63 carries | 76.5 | 84.6 | 94.5 | dB | extracted (carries) |
| V-to-I loop phase margin | | 79.7 | 90.0 | 95.8 | deg | extracted (stability, b8b68bf) |
| VB_SRC loop phase margin, slow mode | code 1023 | 86.9 | 87.2 | 87.2 | deg | extracted (stability, b8b68bf) |
| VB_SRC loop phase margin, fast mode | code 1023 | 58.7 | 63.0 | 63.0 | deg | extracted (stability, b8b68bf) |
| VB_SRC loop crossover, slow / fast | code 1023 | 5.8 / 69.4 | 6.5 / 77.2 | 7.7 / 90.8 | kHz | extracted (stability, b8b68bf) |
| V-to-I output RB less VREF | code 512 | -0.030 | -0.014 | -0.014 | mV | extracted (bias, b8b68bf) |
| power-up | supply ramped from 0 V in 1 us, code 512, to within 1 LSB, the logic's whole count | 17.6 | 21.6 | 35.6 | us | extracted (power_up, b8b68bf) |
| VOUT step at the change of mode | code 512, when FAST falls | 0.003 | 0.010 | 0.018 | LSB | extracted (power_up, b8b68bf) |
| zero-code offset, 3 sigma | 30 mismatch draws a corner | -5.83 | -5.80 to 5.75 | 5.82 | mV | extracted (offset, b8b68bf) |
| full-scale span error | VOUT(1023) - VOUT(0) - 1023 VREF / 425, 30 draws a corner | -13.5 | -10.4 to 11.1 | 11.2 | LSB | extracted (offset, b8b68bf) |
| power | code 512 | | 1.340 | | mW | extracted (power, 1dd964c) |
| unit-current sigma | 64 cells, 4 draws a corner | 0.202 | 0.217 to 0.276 | 0.336 | % | extracted array (cells) |
| unit-current sigma | 1000 draws at ss_cold | 0.217 | 0.301 (median) | 0.405 | % | record (mc1000) |
| resistor-unit sigma | the string's and R_FB's 32 units, one draw | 0.901 | 0.925 to 0.960 | 0.981 | % | model's block (model_mc) |
| cell output resistance | drain at 0.400 V, least of 4 draws | 176 | 210 | 334 | Mohm | extracted array (cells) |
| output noise density, 100 kHz | code 512 | 55.8 | 64.5 | 73.2 | nV/rtHz | extracted (noise, b8b68bf) |
| output noise density, 100 kHz | code 1023 | 85.2 | 93.6 | 102.9 | nV/rtHz | extracted (noise, b8b68bf) |
| output noise, 1 kHz to 1 MHz | code 512 | 66.1 | 73.3 | 81.0 | uV rms | extracted (noise, b8b68bf) |
| output noise, 1 kHz to 1 MHz | code 1023 | 112.1 | 118.0 | 125.5 | uV rms | extracted (noise, b8b68bf) |

The full-code ramps cover all four corners; ss_hot is the largest, with a peak
INL of 0.036 LSB against the model's nominal 0.044 LSB there.

Runs:

- Every "extracted" and "model" figure is from a sign-off run (`.ci/run` on a
  clean clone with an empty HOME on 2026-12-23 or 2026-12-24, which runs `signoff run
  signoff/gouri.toml`); the bench is named in the table. Rows that name
  b8b68bf are from the run of that commit, the bias's second version, and
  rows that name 1dd964c from the run of that commit, with the VB_CAS buffer
  at four times its current; the others are from the run of 52d86da, on the
  first bias. The README's results
  table gives the run of b8b68bf for every row.
- Records: `make ramps` and `make mc1000` on commit fddad68 (the same circuit),
  written up in the records of the full-code ramps and of the mismatch sweep.
- Plots: the step and noise plots from the plot runs of `make plots` on the
  circuit of 1dd964c, the loop-gain plot on that of b8b68bf; the model's yield plot from `make plots` on commit
  0d55203, and the full-code DNL and INL plot from the ramps record, both on
  the first bias and not run again.

Noise is a small-signal estimate from `.noise` with the drives held static,
because ngspice has no periodic noise analysis and its devices are silent in a
transient.

## Logic

| output | function | after reset |
|---|---|---|
| T[62:0] | T[i] = (D[9:4] > i), registered | all 0 |
| S[3:0] | D[3:0], registered | 0 |
| FAST | high until the 128th CLK edge after RST_N rises, then low | 1 |

| figure | value | run |
|---|---|---|
| testbench failures, Verilator and Icarus | 0 of 45721 checks each | logic_tb |
| unknown outputs after reset, Icarus | 0 | logic_tb |
| routing, antenna, slew, capacitance and fanout violations | 0 | logic_flow |
| setup slack, slow corner (ss, 100 C, 1.60 V) | 7.543 ns | logic_flow |
| hold slack, slow corner | 0.925 ns | logic_flow |
| setup slack, fast corner (ff, -40 C, 1.95 V) | 9.160 ns | logic_flow |
| hold slack, fast corner | 0.289 ns | logic_flow |

The register closes at a 500 ns clock through the kit's stock OpenROAD flow on
sky130hd (`flow/`), timed at both corners with a 5 % derate. Inputs are given
300 ns after the clock edge and the outputs 10 ns to reach the switch drivers.
The figures are from the sign-off run of b8b68bf; the per-corner slacks are the
flow's own report of that run.

## Plots

![DNL and INL](dnl_inl.png)

DNL and INL of the full-code ramps at tt, ss_cold, ss_hot and ff_cold, end-point
LSB (`make ramps`, plotted by `make plots`). The carries are up to 0.019 LSB short,
and the string steps of each segment are long by the same amount, so the INL is
a sawtooth of the carry's size and not a bow.

![full-scale step](step.png)

The full-scale step at tt and ss_hot, rising and falling, with the 0.5 LSB band
about the final level (plot_step in benches/records.toml, `make plots`).

![loop gain](loop_gain.png)

Loop gain and phase of the output amplifier at code 512 and of the V-to-I loop
at code 1023, at tt and ss_hot (plot_loop, `make plots`).

![output noise](noise.png)

Output noise density at codes 512 and 1023, tt (plot_noise, `make plots`).

![model yield](yield.png)

Peak DNL and INL of the model's 1000 draws at ss_hot, one mismatch sample of the
extracted array, with the 0.5 and 1 LSB limits (model_mc, `make plots`).

![drawn current-cell array](gouri_iarray.png)

The drawn current-cell array, gouri_iarray (`make layout-png`).

## Limitations

Every row of the specification is met at every corner. The project's own rows
and targets that are not met stand in the pending list with their best figures:

- Power-up. With the logic's whole count the output is within 1 LSB after
  35.6 us at ss_cold and 28.0 us at ff_cold, inside the specification's 50 us
  and outside the project's 25 us target (17.6 to 21.6 us at tt and ss_hot).
  Near the end of start-up the VB_SRC loop's transconductor, 0.2 uA, sets the
  pace of its integrator.
- VB_SRC loop range. The level shift that biases the follower's PMOS half
  keeps 97.6 mV above its sink's Vdsat at ss_cold, against the project's
  100 mV target (117 to 424 mV at the other corners and the crossings).
- Unit-current sigma. The 0.30 % design target is missed in some draws (0.336 %
  at ss_cold in the sign-off run, a median of 0.301 % over 1000 draws), and one
  draw of 1000 at ss_cold reaches 0.405 %, over the 0.4 % row that the sign-off
  run's four draws a corner meet.
- VB_CAS recovery. The VB_CAS buffer recovers from the cascodes' kick on a
  full-scale rise with a time constant of 69 to 92 ns, against the
  architecture's 30 ns target; the rise still settles in at most 328.2 ns at
  the four corners and the fast, hot, high-supply crossing.
- Cell output resistance. 176 Mohm at ss_hot against the 250 Mohm target. Its
  effect on the transfer is paid back inside each 16-code segment, so it shows
  as the short carries above and not as an INL bow.
