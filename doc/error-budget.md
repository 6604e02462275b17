# GOURI error budget

This budget states what sets each figure of GOURI, what it was given, and what
the circuit does. Unless a line names another source, measured figures come
from the sign-off run of commit c6769d0 (`.ci/run` on a clean clone with an
empty HOME, `signoff run signoff/gouri.toml`), read from that run's
`build/signoff/gouri/spec/BENCH/CORNER/run.log`. The current-cell array is the
drawn one, extracted with capacitance only; every other block is a schematic
with junction areas and the estimated wire loads of the wire-load section.
The limits are the specification's; budgets and targets are the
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
model recomputes the trade from the measured sigmas (model_mc, below).

delta follows from the kit's res_high_po mismatch parameters for the unit
w = 2.85 um, l = 3.13 um. The body (385 ohm) has 0.66 % and the head (115 ohm)
3.6 %, so the 500 ohm unit has a sigma of 4.9 ohm, delta = 0.98 %. This is
arithmetic on the kit's model file, not a simulation.

eps is taken from the cells bench, 64 unit currents of the extracted array into
0.400 V with the array biased by gouri_bias, four draws a corner (row
unit_sigma, at most 0.4 %):

| corner | sigma of the 64 currents, draws 1 to 4 (%) | mean (uA) |
|---|---|---|
| tt | 0.230 0.276 0.217 0.229 | 1.954 |
| ss_cold | 0.279 0.336 0.263 0.279 | 1.768 |
| ss_hot | 0.214 0.257 0.202 0.214 | 1.681 |
| ff_cold | 0.255 0.307 0.240 0.255 | 2.322 |

The source gate is 320 um^2 a cell (four units W 4.0 um, L 20 um, and the bias
generator's replica and coarse units the same), sized at the coldest
overdrive. The 0.30 % target is missed in one draw at ss_cold (0.336 %) and
one at ff_cold (0.307 %) (pending, eps-target). The earlier W 2.8 um unit gave
up to 0.365 % (cells, sign-off run of 8a896de).

## Headroom at a 0.400 V summing node

Carries bench at code 1023 (every cell on), cell 0. Budget: source Vds at
least Vov + 40 mV, cascode Vds at least Vdsat + 40 mV, switch drop at most
10 mV. The cells bench gives Ro of one cell with its drain at 0.400 and
0.419 V (the least of its draws).

| corner | source Vds (V) | cascode Vds (V) | switch drop (mV) | Ro at 0.400 V (Mohm) | Ro at 0.419 V (Mohm) |
|---|---|---|---|---|---|
| tt | 0.267 | 0.144 | 3.01 | 210 | 258 |
| ss_cold | 0.241 | 0.170 | 3.11 | 334 | 376 |
| ss_hot | 0.278 | 0.132 | 4.12 | 176 | 234 |
| ff_cold | 0.252 | 0.160 | 2.19 | 230 | 264 |

Ro misses the 250 Mohm target at tt, ss_hot and ff_cold with the drain at
0.400 V (pending, ro-target; design notes, 44 and 58).

## Input common mode

Stability bench at code 0 (the output amplifier's inputs at 0.400 V): each
tail device's Vds - Vdsat. Budget: at least 0.3 V of tail Vds at ss_cold.

| corner | output amplifier (V) | V-to-I (V) | replica amplifier (V) | VB_CAS buffer (V) |
|---|---|---|---|---|
| tt | 0.502 | 0.796 | 0.625 | 0.157 |
| ss_cold | 0.287 | 0.512 | 0.361 | 0.167 |
| ss_hot | 0.415 | 0.700 | 0.518 | 0.118 |
| ff_cold | 0.581 | 0.864 | 0.711 | 0.198 |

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
| tt | 0.966 | 1.001 | +0.0007 | -0.0342 | 84.6 | -0.0008 | -0.0360 | +0.0026 | -1.054 | 0.287 |
| ss_cold | 0.976 | 1.000 | -0.0000 | -0.0239 | 94.5 | -0.0003 | -0.0250 | +0.0014 | -0.753 | 0.197 |
| ss_hot | 0.953 | 1.002 | +0.0018 | -0.0474 | 76.5 | -0.0011 | -0.0499 | +0.0036 | -1.437 | 0.405 |
| ff_cold | 0.973 | 1.000 | +0.0001 | -0.0266 | 88.0 | -0.0006 | -0.0277 | +0.0017 | -0.833 | 0.219 |

The ro term uses the least Ro at 0.400 V and the mean cell current of the
cells bench at the same corner, and the ratio and remainder column is what is
left of e(63). Targets at every corner: each carry within 0.95 to 1.05 LSB,
INL bow at most 0.3 LSB, CMRR at least 60 dB, Ro toward 250 Mohm (the row
stays 0.5 to 1.5 LSB). The CMRR term stays near 0.001 LSB, so Ro sets the
carries. Every carry meets its target at every corner, and the bow meets its
target except at ss_hot, 0.405 LSB (design notes, 58).

That bow assumes uniform string steps, and the circuit does not have them. The
drain step that shortens carry j also lengthens each string step of segment j,
because SUM follows the tap back up, so the ro term is paid back inside its own
segment and the transfer has a sawtooth of the carry's size instead of a bow
(design notes, 70). The model, which solves the output equation with the
measured Ro, CMRR, gain and ratio terms, agrees with the carries bench on every
carry (model_check) and puts the nominal peak INL near 0.04 LSB; the full-code
ramps measure the transfer itself, with a peak INL of 0.036 LSB at ss_hot and
at most 0.027 LSB at the other corners (the record of the full-code ramps). So
the target's nominal INL of at most 0.3 LSB holds at every corner in the
transfer (design notes, 73).

## Carry glitch

Glitch bench, the major carry through the logic both ways: the output's error
against the new static level, averaged over the 500 ns after the clock edge
(project row carry_glitch, 0.25 LSB; target 0.2 LSB), from the sign-off run of
bf1617d:

| corner | 511 to 512 (LSB) | 512 to 511 (LSB) |
|---|---|---|
| tt | 0.072 | 0.057 |
| ss_cold | 0.181 | 0.020 |
| ss_hot | 0.165 | 0.026 |
| ff_cold | 0.030 | 0.066 |

The error is a tail of about 150 ns, not a spike: the tap filter's settling
differs between a rising carry (tap 0, 16 Ru of string behind it) and a
falling one (tap 15, 1 Ru), and the turning-on cell's late charge partly
offsets it. Four 16 Ru blocks in the filter make the string's share small
(design notes, 63 and 64). At the slow corners the rising carry leads,
because the mux's nfet resistance does not track R_FB C_LEAD.

## Settling and the bias kick

Settle bench, through the logic, full-scale steps each way, the last exit from
0.5 LSB about the static level, and VB_SRC's error 400 ns and 3 us after the
rising edge (budget 50 uV at 400 ns), at a 0.5 ns maximum step, from the
sign-off run of 1dd964c:

| corner | rise (ns) | fall (ns) | VB_SRC error at 400 ns (uV) | at 3 us (uV) |
|---|---|---|---|---|
| tt | 308.6 | 207.2 | -1.9 | 0.1 |
| ss_cold | 300.8 | 204.9 | -0.6 | 0.7 |
| ss_hot | 326.3 | 196.2 | -4.5 | 0.3 |
| ff_cold | 299.0 | 166.6 | -0.2 | 0.3 |
| ff, 1.89 V, 85 C, res and cap low | 328.2 | 193.8 | -2.3 | -0.3 |

The rising step is the longer. The 63 cells pull SUM down and into triode, the
amplifier slews, and VB_SRC's kick recovers through the class-AB follower. The
cascodes' drains fall from the dump level at the same time, and their
gate-drain charge kicks VB_CAS down about 20 mV. The VB_CAS buffer (16 uA
tail, its gate decap the dominant pole) crosses over at 1.74 to 2.32 MHz
(stability), a time constant of 69 to 92 ns, and at the crossing below VB_CAS
is within 0.3 mV by 400 ns (design notes, 89). That is above the architecture's 30 ns for the bias lines (pending,
vbcas-recovery-target), with 71.8 ns of margin left on the row. The fast, hot,
high-supply crossing is the project row settling_ff_hot_high. ss at 1.89 V
and 85 C with res and cap high gave the slowest rise measured, 338.8 ns
(`signoff sim` outside CI on the tree of 1dd964c). With the first VB_CAS buffer (4 uA)
the rise took up to 403.0 ns at the crossing (design notes, 89).

## Loops

Stability bench, Tian's method at each loop's probe in the probed copy of the
core. Output amplifier at codes 0, 512 and 1023, bias loops at code 1023 (row
55 degrees, target 60), the VB_SRC loop in its slow mode and then in its fast
mode, from the sign-off run of b8b68bf:

| corner | amplifier PM, codes 0 / 512 / 1023 (deg) | UGF (MHz) | A0 at VOUT 0.4 / 0.9 / 1.4 V (dB) | V-to-I PM | VB_SRC PM slow / fast (crossover, kHz) | VB_CAS loop PM |
|---|---|---|---|---|---|---|
| tt | 85.9 / 80.4 / 72.3 | 16.1 / 13.3 / 11.2 | 91.5 / 92.0 / 90.2 | 90.0 | 87.2 / 63.0 (6.5 / 77.2) | 89.9 |
| ss_cold | 87.1 / 89.7 / 83.2 | 27.7 / 19.1 / 14.1 | 98.1 / 97.7 / 94.5 | 79.7 | 86.9 / 58.7 (7.6 / 87.5) | 89.8 |
| ss_hot | 91.8 / 86.6 / 78.9 | 13.6 / 10.9 / 8.7 | 88.0 / 88.9 / 85.3 | 95.8 | 87.1 / 62.8 (5.8 / 69.4) | 89.9 |
| ff_cold | 79.0 / 72.9 / 62.9 | 21.1 / 17.6 / 14.7 | 94.9 / 94.8 / 92.7 | 84.9 | 87.2 / 62.2 (7.7 / 90.8) | 89.9 |

In the sign-off run of 1dd964c, with the VB_CAS buffer at four times its
current, the VB_CAS loop keeps 86.3 to 87.0 deg at 1.74 to 2.32 MHz.
The fast mode crosses over 11.6 to 11.9 times higher than the slow one (row
bias_fast_ratio, at least 10). The amplifier's unity-gain frequency at ss_hot,
code 1023, is 8.7 MHz, near the architecture's floor of 8 MHz.

## The VB_SRC loop

One loop sets VB_SRC. The five-cell replica sees VB_SRC through its gate
filter and sinks its current from D, where the PMOS copy sources 5 Iu. R_D
(0.28 Mohm to rr82, the 82/85 tap of a copy of R_bias on its own mirror
units) turns the difference into a voltage, a weak-inversion transconductor
compares D with rr82 and integrates onto C_int on G2, and the
class-AB follower at the array takes VB_SRC from G2. In fast mode eleven more
of the transconductor's twelve output units reach C_int.

| stage | value | gain |
|---|---|---|
| replica, G_s = 5 gm_cell | 85 to 140 uS | |
| R_D on D | 0.28 Mohm | G_s R_D = 24 to 39 |
| transconductor, 0.1 uA a side | gm about 2.9 uS | 1/12 slow, 12/12 fast |
| C_int on G2 | about 100 pF (ten W 60 L 20 gates) | |
| follower to VB_SRC | | about 0.85 |
| replica gate filter | 29 kohm and about 9 pF | inside the fast loop |
| D with R_D | its own parasitics, no capacitor | above the fast loop |

The crossover is G_s R_D Gm A_f / (2 pi C_int): about 5 to 9 kHz slow and
60 to 100 kHz fast. At DC, G2 carries only gates, so the balance error is the
transconductor's offset over R_D, 3.6 nA of the replica's 10 uA for each mV
on D. The systematic part is 2.1 to 5.7 mV over the corners (bias, sign-off
run of b8b68bf), 0.08 to 0.2 % of the cell current, a gain error of 0.8 to
2.1 LSB at full scale that the span rows carry, and it is the same in both
modes.

VB_SRC noise at 100 kHz, tt, code 1023, by source (.noise of VB_SRC in a
copy of the cells bench with the array as load, tree of 990272c, before R_D
moved to rr82 and to 0.28 Mohm; design notes, 88), budget 10 nV/rtHz:

| source | nV/rtHz |
|---|---|
| follower pair XF, XP | 2.7 |
| level shift to the PMOS half, with its sink and bias | 2.6 |
| transconductor (the integrator's output) | 1.2 |
| reference chain through the loop (V-to-I, mirror, replica, R_D) | 1.7 |
| root-sum-square | 4.3 |

At ss_hot the sum is 4.7 nV/rtHz. The level shift reaches G2P through
2 Mohm and 40 pF to G2, a 2 kHz pole. Without that filter it gave 34 nV/rtHz
(design notes, 84).

## Start-up

Power_up bench, supply ramped from 0 V in 1 us, code 512, with the logic's
whole count: FAST falls on the 128th CLK edge after RST_N, at 66.0 us, and the
run ends 104 us later (rows: 50 us, the project's 25 us, and the change of
mode within 0.1 LSB), from the sign-off run of b8b68bf:

| corner | time (us) | end level against 0.400 V + 512 VREF / 425 (LSB) | change of mode (LSB) |
|---|---|---|---|
| tt | 21.6 | -0.38 | 0.010 |
| ss_cold | 35.6 | -1.14 | 0.004 |
| ss_hot | 17.6 | -0.29 | 0.018 |
| ff_cold | 28.0 | -0.55 | 0.003 |

A boost adds 4 uA to the V-to-I amplifier's tail until the cell current,
sensed on VD0, the VB_CAS reference's diode, passes about 1 uA (design notes,
60 to 62). In fast mode a clamp on the replica's drain slews C_int; near the
end the transconductor's 0.2 uA sets the pace, so the clamp's overshoot at
ff_cold and its early stop at ss_cold miss the 25 us target (pending,
power_up_target; design notes, 87).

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
| tt | -0.02 | 1.93 | 5.80 | -10.4 | +11.1 | 5.6 | 30 |
| ss_cold | -0.01 | 1.92 | 5.78 | -13.5 | +10.4 | 6.0 | 30 |
| ss_hot | -0.01 | 1.94 | 5.83 | -10.2 | +11.2 | 5.5 | 30 |
| ff_cold | -0.02 | 1.89 | 5.70 | -11.3 | +11.0 | 5.8 | 30 |

From the sign-off run of b8b68bf. The span moves with I_ref, set by the V-to-I
pair's offset and the PMOS I_ref and copy groups' mismatch. R_bias (85 Ru)
against R_FB (16 Ru) adds about 0.27 % (2.7 LSB) at delta = 0.98 %. With the
bias's second version every draw stays within 13.5 LSB, inside the 15 LSB
target that draw 15 missed by 3 to 4 LSB with the first bias (design notes, 66
and 67), and its sigma fell from between 6.9 and 8.0 LSB to between 5.5 and
6.0. The replica's
balance now rests on the transconductor's offset over R_D and on rr82's copy
of R_bias instead of the trim amplifier, and which of these moved draw 15 was
not traced. The nominal span at the fast, hot, low-supply crossing is
-0.70 LSB (span_ff_hot_low), against -11.4 with the trim at its range end.

## Power

Power bench, code 512 through the logic, averaged over a transient (row
2.0 mW at tt): 1.340 mW in the sign-off run of 1dd964c, against 1.390 with the
first bias. The VB_CAS buffer's 16 uA tail adds 0.026 mW to the 1.314 of the run
of b8b68bf. The coarse stack and its sink branch left, and the replica's
reference string (10 uA) and the level shift (6 uA) came in.

## Noise

Noise bench, .noise of VOUT with the drives held static and the VB_SRC loop in
its slow mode (an estimate from small-signal noise: ngspice has no periodic
noise analysis), density at 100 kHz and the integral over 1 kHz to 1 MHz.
Project rows: at most 150 nV/rtHz and LSB/sqrt(12) = 282 uV rms. From the
sign-off run of b8b68bf:

| corner | density, code 512 (nV/rtHz) | code 1023 | integral, code 512 (uV rms) | code 1023 |
|---|---|---|---|---|
| tt | 64.5 | 93.6 | 73.3 | 118.0 |
| ss_cold | 62.8 | 94.2 | 71.6 | 118.1 |
| ss_hot | 73.2 | 102.9 | 81.0 | 125.5 |
| ff_cold | 55.8 | 85.2 | 66.1 | 112.1 |

Met at every corner, against 1234 nV/rtHz and 689 uV at ss_hot with the first
bias. VB_SRC's own budget by source is in the VB_SRC loop section. With FAST
held high, as after a clock stopped during the count, tt gives 1450 nV/rtHz and
611 uV at code 1023 (noise with the parameter fast set, tree of 8300fc2).

## Source-rail resistance

A capacitance-only extraction cannot show the VSS rail's resistance at DC.
The array's VSS is a met3 plane fed at the array's centroid. `make layout`
solves the drawn plane (56 mohm/sq, the kit's highest met3 value) with 128 uA
fed at the centroid: the largest source difference between two cells is
2.27 uV (18 mohm), which at gm/Id 12.8 /V is a systematic spread of 0.0029 %
(target 0.05 %). The gm/Id of 12.8 /V is the W 2.8 unit's; the W 4.0 unit
runs at a higher gm/Id, still far under the target. The model leaves it out,
because it is about a hundredth of the random spread.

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

Each block's shortest bench runs once outside CI at the crossings that the
specification's ranges allow, with `signoff sim benches/crossings.toml BENCH
--corner CROSSING`. The crossings are ff, 1.71 V, 85 C with res and cap low
(ff_hot_low), ss at the same supply and temperature with res and cap low
(ss_passives_low), ff, 1.89 V, -40 C with res and cap high
(ff_passives_high), and ss, 1.71 V, -40 C with res and cap low
(ss_cold_passives_low). Slow and cold with res and cap high is the ss_cold
corner of every sign-off run. The fast, hot, low-supply crossing is also held
by the project rows power_up_ff_hot_low, span_ff_hot_low and
rbias_error_ff_hot_low at ff_cold with 1.71 V and 85 C, so every sign-off run
repeats it.

The table below is from `signoff sim` on the circuit of commit 92867aa (the
bias's second version), without mismatch: bias at code 512 for RB and the
VB_SRC loop's least distance from its range ends and its balance (D against
rr82, 3.6 nA a mV), power_up at the fast, hot, low-supply crossing, and
stability at ff_passives_high.

| crossing | RB - VREF | loop range margin | D - rr82 | power_up | V-to-I PM | VB_SRC PM, slow / fast |
|---|---|---|---|---|---|---|
| ff_hot_low | -0.050 mV | 424 mV | 1.54 mV | 20.5 us | | |
| ss_passives_low | -0.019 mV | 277 mV | 2.33 mV | | | |
| ff_passives_high | -0.013 mV | 244 mV | 3.31 mV | | 69.4 deg | 86.6 / 55.0 deg |
| ss_cold_passives_low | -0.032 mV | 117 mV | 5.88 mV | | | |

The empty cells were not run on this circuit. With the replica's gate filter
still at 44 kohm (otherwise this circuit, an uncommitted tree), ss_passives_low
gave 73.0 deg for the V-to-I and 87.0 / 64.2 deg for the VB_SRC loop. At ff_hot_low the
sign-off run's project rows cover power-up, span and RB each time. The trim's
range limit of the first bias (design notes, 76) is gone: the integrator has
the whole range, and its least margin over the corners and crossings is the
level shift's sink at ss_cold, 97.7 mV (pending, bias_loop_margin).

The cells bench and the offset bench's mismatch draws were run at the
crossings with commit db80618, before the W 4.0 unit, and have not been run
again.

| block | bench | crossing | figure (db80618) |
|---|---|---|---|
| gouri_iarray | cells | ff_hot_low | unit sigma 0.191 to 0.209 %, Ro 94 to 145 Mohm |
| gouri_iarray | cells | ss_passives_low | unit sigma 0.188 to 0.201 %, Ro 88 to 125 Mohm |
| gouri_iarray | cells | ff_passives_high | unit sigma 0.282 to 0.302 %, Ro 417 to 466 Mohm |
| string, tree, switches, amplifier | offset | ss_passives_low | zero code -4.65 to 0.95 mV, span -1.6 to 1.0 LSB |
| string, tree, switches, amplifier | offset | ff_passives_high | zero code -4.55 to 0.81 mV, span 1.6 to 3.8 LSB |
