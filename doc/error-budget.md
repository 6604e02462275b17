# GOURI error budget

This budget states what sets each figure of GOURI, what it was given, and what
the circuit does. Unless a line names another source, measured figures come
from the sign-off run of commit 0f8d3d4 (`.ci/run` on a clean clone with an
empty HOME, `signoff run signoff/gouri.toml`), read from that run's
`build/signoff/gouri/spec/BENCH/CORNER/run.log`. That run was stopped after
72 minutes, before its ss_hot carries and ss_hot glitch had finished (the
operating points were too slow; design notes, 47), so those two have no figure
here. Commit 0f8d3d4 had the wider cascode of design note 44, attempt 1, with
VB_CAS 53 mV lower; the carry glitch it gave (design notes, 50) took the
cascode back to W 8 um, L 0.5 um and VB_CAS back to 108 Ru, so the cells'
headroom, Ro, carries, settling and glitch of the present design differ from
the tables below, which are marked where it matters. The current-cell array
is the drawn one, extracted with capacitance only; every other block is a
schematic with junction areas and the estimated wire loads of the wire-load
section. The limits are the specification's; budgets and targets are the
architecture's.

## Matching and yield

The hybrid matching rule (the journal article on segmentation and matching
precision of the R-I hybrid DAC, section 5) sizes the current units to a
relative sigma of 2^-(2k+m+2) and the resistors to 2^-(k+4). At k = 4 and
m = 6 that is eps = 2^-8 = 0.39 % and delta = 2^-4 = 6.25 %. The rule sets
sigmas, not a yield. By the architecture's planning arithmetic (not a project
run) the output equation keeps only about 72 % of draws inside 0.5 LSB DNL and
1 LSB INL at the rule's sizing, and more than 99.9 % at eps 0.30 % and delta
1 %. GOURI is sized to eps <= 0.30 % at every corner and delta about 1 %. The
model, which is not built yet, will recompute the trade from measured sigmas.

delta follows from the kit's res_high_po mismatch parameters for the unit
w = 2.85 um, l = 3.13 um. The body (385 ohm) has 0.66 % and the head (115 ohm)
3.6 %, so the 500 ohm unit has a sigma of 4.9 ohm, delta = 0.98 %. This is
arithmetic on the kit's model file, not a simulation.

eps is taken from the cells bench, 64 unit currents of the extracted array into
0.400 V with the array biased by gouri_bias, four draws a corner (row
unit_sigma, at most 0.4 %). With the present W 4.0 um, L 20 um source unit
(320 um^2 of gate a cell, the bias generator's replica and coarse units the
same) the draws gave (design notes, 54, `signoff run signoff/iarray.toml` in a
working copy of 5a19107 with this unit):

| corner | sigma of the 64 currents, least to greatest of 4 draws (%) |
|---|---|
| tt | 0.210 to 0.244 |
| ss_cold | 0.255 to 0.296 |
| ss_hot | 0.196 to 0.228 |
| ff_cold | 0.233 to 0.271 |

The source gate is sized at the coldest overdrive, and every draw meets the
architecture's 0.30 % target, with 1.3 % of it to spare at ss_cold. The
earlier W 2.8 um unit gave 0.233 to 0.365 % (cells, sign-off run of 8a896de).

## Headroom at a 0.400 V summing node

Carries bench at code 1023 (every cell on), cell 0. Budget: source Vds at
least Vov + 40 mV, cascode Vds at least Vdsat + 40 mV, switch drop at most
10 mV. The cells bench gives Ro of one cell with its drain at 0.400 and
0.419 V (the least of its draws).

| corner | source Vds (V) | cascode Vds (V) | switch drop (mV) | Ro at 0.400 V (Mohm) | Ro at 0.419 V (Mohm) |
|---|---|---|---|---|---|
| tt | 0.245 | 0.166 | 3.01 | 221 | 261 |
| ss_cold | 0.221 | 0.191 | 3.11 | 379 | 415 |
| ss_hot | 0.259 | 0.152 | 4.12 | 178 | 226 |
| ff_cold | 0.230 | 0.183 | 2.19 | 260 | 289 |

These figures are for the W 16 um, L 1 um folded cascode of the run. With the
present W 8 um, L 0.5 um cascode and VB_CAS 53 mV higher, Ro at ss_hot is
132 to 135 Mohm with the drain at 0.400 V and 178 to 181 Mohm at 0.419 V
(cells, ss_hot, two draws, on the final tree).

## Input common mode

Stability bench at code 0 (the output amplifier's inputs at 0.400 V): each
tail device's Vds - Vdsat. Budget: at least 0.3 V of tail Vds at ss_cold.

| corner | output amplifier (V) | V-to-I (V) | replica amplifier (V) | VB_CAS buffer (V) |
|---|---|---|---|---|
| tt | 0.502 | 0.796 | 0.625 | 0.111 |
| ss_cold | 0.287 | 0.512 | 0.361 | 0.122 |
| ss_hot | 0.415 | 0.700 | 0.518 | 0.073 |
| ff_cold | 0.581 | 0.864 | 0.711 | 0.152 |

## The carry as a signed sum

At each carry the tap falls from 15 to 0, so the amplifier's common mode and
every on cell's drain fall 15 LSB (14.7 mV) while the cells' current rises by
one unit. Carry j is then, in LSB,

    step(j) - 1 = ratio + cmrr + ro(j) + remainder,
    cmrr  = -(change of the amplifier's input error) / LSB,
    ro(j) = -16 j dV / (Ro Iu),

with dV the common-mode step, Ro and Iu from the cells bench and the ratio
terms (I_R / Iu and R_FB / 16 Ru) the same at every carry. The carries bench
prints the steps, the CMRR (the least over the 63 carries), the CMRR term at
j = 63, the sum of the 63 carry errors and the INL bow that the carries imply
with uniform string steps and end-point LSB:

    inl(16 j + b) = sum(e_1 .. e_j) - (15 j + b) E / 960,   E = sum(e_1 .. e_63).

| corner | least carry (LSB) | greatest | e(1) | e(63) | CMRR (dB) | cmrr term, j = 63 | ro term, j = 63 | ratio and remainder, j = 63 | sum of the 63 errors | INL bow (LSB) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.968 | 1.001 | +0.0007 | -0.0315 | 84.6 | -0.0008 | -0.0341 | +0.0034 | -0.969 | 0.265 |
| ss_cold | 0.980 | 1.000 | +0.0000 | -0.0201 | 94.5 | -0.0003 | -0.0220 | +0.0022 | -0.631 | 0.165 |
| ss_hot | not measured |
| ff_cold | 0.978 | 1.000 | +0.0001 | -0.0225 | 88.0 | -0.0006 | -0.0245 | +0.0026 | -0.704 | 0.186 |

Targets at every corner: each carry within 0.95 to 1.05 LSB, INL bow at most
0.3 LSB, CMRR at least 60 dB, Ro toward 250 Mohm (the row stays 0.5 to
1.5 LSB). The CMRR term is under 0.001 LSB at every corner measured, and the
INL bow meets its target at tt, ss_cold and ff_cold with the run's wider
cascode. With the present cascode Ro is lower and the bow larger: 0.35 LSB at
tt with this amplifier in the `make sim` run of design note 48. The target is open at tt and ss_hot (pending, carry-target).

## Carry glitch

Glitch bench, the major carry through the logic both ways: the output's error
against the new static level, averaged over the 500 ns after the clock edge
(project row carry_glitch, 0.25 LSB; target 0.2 LSB):

| corner | 511 to 512, run of 0f8d3d4 (LSB) | 512 to 511, run of 0f8d3d4 | 511 to 512, final tree | 512 to 511, final tree |
|---|---|---|---|---|
| tt | 0.070 | 0.268 | 0.024 | 0.201 |
| ss_cold | 0.043 | 0.248 | 0.121 | 0.195 |
| ss_hot | not finished | not finished | 0.134 | 0.180 |
| ff_cold | 0.096 | 0.235 | 0.020 | 0.186 |

The final tree's figures are from `signoff sim signoff/gouri.toml glitch
--corner CORNER`, one corner at a time. The falling carry is the larger at
every corner measured, and the wider cascode of the run raised it (design
notes, 50); why the falling carry now leads, where the rising one did before
the amplifier and the buffers changed, is not analysed. The 0.2 LSB target is missed by 0.001 LSB at tt.

## Settling and the bias kick

Settle bench, through the logic, full-scale steps each way, the last exit from
0.5 LSB about the static level, and VB_SRC's error 400 ns and 3 us after the
rising edge (budget 50 uV at 400 ns):

| corner | rise (ns) | fall (ns) | VB_SRC error at 400 ns (uV) | at 3 us (uV) |
|---|---|---|---|---|
| tt | 251.1 | 143.0 | 11.1 | -0.9 |
| ss_cold | 295.5 | 212.1 | 7.3 | 0.7 |
| ss_hot | 377.9 | 207.9 | 9.2 | 0.1 |
| ff_cold | 213.4 | 159.1 | 12.2 | -0.8 |

The rising step is the longer. The 63 cells pull SUM down and into triode, the
amplifier slews (10.5 V/us rising at ss_hot in the amplifier's scratch deck),
and VB_SRC's kick recovers through the class-AB follower. The rise at ss_hot, 378 ns, was the thinnest margin of the settling row. It
grew from 334 ns with the run's wider cascode (about 6 fF more a cell on SUM
at code 1023); with the final tree it is 315.1 ns, and VB_SRC is 2.7 uV off at 400 ns
(settle, ss_hot, one corner).

## Loops

Stability bench, Tian's method at each loop's probe in the probed copy of the
core. Output amplifier at codes 0, 512 and 1023, bias loops at code 1023 (row
55 degrees, target 60):

| corner | amplifier PM, codes 0 / 512 / 1023 (deg) | UGF (MHz) | A0 at VOUT 0.4 / 0.9 / 1.4 V (dB) | V-to-I PM | VB_SRC loop PM | VB_CAS loop PM |
|---|---|---|---|---|---|---|
| tt | 85.9 / 80.1 / 71.7 | 16.7 / 12.9 / 10.4 | 91.5 / 92.0 / 90.1 | 72.9 | 72.4 | 89.8 |
| ss_cold | 83.7 / 90.0 / 83.1 | 29.9 / 18.2 / 13.0 | 98.1 / 97.7 / 94.5 | 79.0 | 72.7 | 89.8 |
| ss_hot | 91.9 / 86.1 / 77.7 | 14.2 / 10.5 / 8.0 | 88.0 / 88.9 / 85.3 | 81.3 | 74.6 | 89.8 |
| ff_cold | 78.7 / 72.7 / 62.9 | 21.8 / 17.2 / 13.8 | 94.9 / 94.8 / 92.7 | 64.0 | 69.6 | 89.9 |

The amplifier's unity-gain frequency at ss_hot, code 1023, is 8.0 MHz, at the
architecture's floor. The VB_CAS buffer's tail keeps 73 mV above Vdsat at
ss_hot, down from 118 mV with VB_CAS 53 mV lower; it carries no signal.

## Start-up

Power_up bench, supply ramped from 0 V in 1 us, code 512 (row 50 us, target
40 us):

| corner | time (us) | end level against 0.400 V + 512 VREF / 425 (LSB) |
|---|---|---|
| tt | 30.4 | -0.06 |
| ss_cold | 33.9 | -0.01 |
| ss_hot | 45.3 | -0.41 |
| ff_cold | 20.7 | +0.10 |

## Offset and full scale

Zero-code offset, untrimmed, 30 draws a corner (row: 3 sigma at most 10 mV).
Budget: amplifier sigma at most 2 mV (lvt pair 111 um^2 a device; the
cascoded mirror in weak inversion brings the amplifier's own sigma to 1.96 mV
in its scratch deck at ss_hot, with a systematic part under 0.05 mV), string
and gain terms under 0.2 mV, off-cell leakage under 0.5 mV. Full-scale span,
the project's row full_scale_span, within 20 LSB of 1023 VREF / 425 (target
15 LSB):

| corner | zero-code mean (mV) | sigma (mV) | worst of mean +- 3 sigma (mV) | span least (LSB) | greatest | sigma | draws |
|---|---|---|---|---|---|---|---|
| tt | -0.73 | 1.82 | 6.19 | -10.4 | +8.9 | 5.0 | 30 |
| ss_cold | -0.77 | 1.81 | 6.21 | -10.7 | +12.5 | 5.9 | 30 |
| ss_hot | -0.70 | 1.84 | 6.21 | -11.5 | +8.5 | 4.9 | 30 |
| ff_cold | -0.74 | 1.79 | 6.10 | -10.1 | +11.9 | 5.5 | 30 |

The span moves with I_ref, set by the V-to-I pair's offset and the PMOS I_ref
and copy groups' mismatch. R_bias (85 Ru) against R_FB (16 Ru) adds about
0.27 % (2.7 LSB) at delta = 0.98 %.

## Power

Power bench, code 512 through the logic, averaged over a transient (row
2.0 mW at tt): 1.391 mW.

## Noise

Noise bench, .noise of VOUT with the drives held static (an estimate from
small-signal noise: ngspice has no periodic noise analysis), density at
100 kHz and the integral over 1 kHz to 1 MHz. Project rows: at most
150 nV/rtHz and LSB/sqrt(12) = 282 uV rms.

| corner | density, code 512 (nV/rtHz) | code 1023 | integral, code 512 (uV rms) | code 1023 |
|---|---|---|---|---|
| tt | 569 | 1152 | 340 | 685 |
| ss_cold | 506 | 1025 | 311 | 627 |
| ss_hot | 667 | 1351 | 354 | 713 |
| ff_cold | 472 | 956 | 325 | 658 |

Not met. Noise on VB_SRC reaches VOUT with the gain 63 gm_cell R_FB, about 10
at code 1023. Quieting the class-AB follower's bias branches took tt from 1642
to 1152 nV/rtHz at code 1023. What is left enters through the VB_SRC trim
loop's reference and the V-to-I mirror. Meeting 150 nV/rtHz takes a slow trim
loop (crossover 1 to 2 kHz) with a fast start-up mode that the logic leaves
after a count, which is not built (design notes, 49).

## Source-rail resistance

A capacitance-only extraction cannot show the VSS rail's resistance at DC.
The array's VSS is a met3 plane fed at the array's centroid. `make layout`
solves the drawn plane (56 mohm/sq, the kit's highest met3 value) with 128 uA
fed at the centroid: the largest source difference between two cells is
2.18 uV (17 mohm), which at gm/Id 12.8 /V is a systematic spread of 0.0028 %
(target 0.05 %). The model adds it.

## Wire loads

Until the core is drawn, `spice/gen_core.py` puts an estimated capacitance on
each long net of gouri_core, at about 0.15 fF/um on met1 and met2:

| net | load (fF) | route assumed |
|---|---|---|
| SUM | 100 | 63 switch drains along the 230 um array edge, 300 um to the amplifier |
| VP, VPF | 15 each | tree to tap filter, tap filter to amplifier, 100 um each |
| VB_SRC, VB_CAS | 30 each | bias generator to the array, 200 um |
| VOUT | 45 | amplifier to the pin and R_FB, 300 um |
| T[i] | 45 each | logic to the driver row, 300 um |
| ON[i], ONB[i] | 8 each | driver to its switch, 50 um |

The array's own wiring comes from its extraction (8.3 pF in all, 2.9 pF of it
on VB_SRC against about 120 pF of gate).

## Crossings

Each block's shortest bench, run once outside CI at the crossings that the
specification's ranges allow, with `signoff sim benches/crossings.toml BENCH
--corner CROSSING` (two mismatch draws for cells and offset). Slow and cold
(ss, 1.71 V, -40 C) is the ss_cold corner of every sign-off run.

| block | bench | crossing | figure | result |
|---|---|---|---|---|
| gouri_iarray | cells | ff, 1.71 V, 85 C, res and cap low | unit sigma 0.191 to 0.209 %, Ro 94 to 145 Mohm | row met; mean current differs by 6 % between the two draws (the bias does not regulate, below) |
| gouri_iarray | cells | ss, 1.71 V, 85 C, res and cap low | unit sigma 0.188 to 0.201 %, Ro 88 to 125 Mohm | row met |
| gouri_iarray | cells | ff, 1.89 V, -40 C, res and cap high | unit sigma 0.282 to 0.302 %, Ro 417 to 466 Mohm | row met |
| gouri_amp, gouri_bias | stability | ff, 1.71 V, 85 C, res and cap low | amplifier PM 59.4 to 76.0 deg, bias loops 86.5 to 119 deg | row met; the VB_SRC loop's margin of 119 deg is that of a loop at its limit |
| gouri_amp, gouri_bias | stability | ss, 1.71 V, 85 C, res and cap low | amplifier PM 58.7 to 76.1 deg, bias loops 70.2 to 89.9 deg | rows met, amplifier under the 60 deg target |
| gouri_amp, gouri_bias | stability | ff, 1.89 V, -40 C, res and cap high | amplifier PM 82.7 to 89.9 deg, bias loops 74.0 to 89.8 deg | rows met |
| gouri_bias | power_up | ff, 1.71 V, 85 C, res and cap low | end level 107.9 LSB below 0.400 V + 512 VREF / 425, no time | **fails** |
| gouri_bias | power_up | ss, 1.71 V, 85 C, res and cap low | 34.1 us | row met |
| gouri_bias | power_up | ff, 1.89 V, -40 C, res and cap high | 31.8 us | row met |
| string, tree, switches, amplifier | offset | ff, 1.71 V, 85 C, res and cap low | span error -49.6 and 6.1 LSB, no zero-code figure in the first draw | **fails** |
| string, tree, switches, amplifier | offset | ss, 1.71 V, 85 C, res and cap low | zero code -4.65 to 0.95 mV, span -1.6 to 1.0 LSB | rows met |
| string, tree, switches, amplifier | offset | ff, 1.89 V, -40 C, res and cap high | zero code -4.55 to 0.81 mV, span 1.6 to 3.8 LSB | rows met |

Fast and hot at low supply, gouri_bias stops regulating VB_SRC. The replica's
drain sits at 0.46 to 0.47 V against 0.398 V (cells bench in a scratch copy of
the tree), so the VB_SRC trim loop has run out of range and the cells carry
less than I_ref / 5; the full scale falls by up to 108 LSB. It is not mended
yet and stands in the pending list (crossing-ff-hot-low).
