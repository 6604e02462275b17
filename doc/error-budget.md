# GOURI error budget (first version)

What sets each figure of GOURI, what it was given, and what the circuit does.
Measured figures are from the sign-off run of commit 8a1144b on 2026-12-22
(`.ci/run` on a clean clone, `make test`: `signoff run signoff/gouri.toml`),
read from that run's `build/signoff/gouri/spec/` logs, unless a line names
another source. The limits are the specification's; the budgets and targets
are the architecture's (Budgets).

## 1. The matching rule and the 99 % yield

The hybrid matching rule (the journal article on the segmentation and
matching precision of the R-I DAC, section 5) sizes the current units to a
relative sigma of 2^-(2k+m+2) and the resistors to 2^-(k+4): at k = 4, m = 6,
eps = 2^-8 = 0.39 % and delta = 2^-4 = 6.25 %. The rule sets sigmas, not a
yield: by the architecture's planning arithmetic (Budgets, yield; not a project
run) the output equation at the rule's sizing keeps only about 72 % of draws
inside 0.5 LSB DNL and 1 LSB INL, about 99.5 % at eps 0.39 %, delta 2 %, and
more than 99.9 % at eps 0.30 %, delta 1 %. GOURI is therefore sized tighter
than the rule: eps <= 0.30 % at every corner, delta about 1 %. The model
(not built yet) will recompute this trade from the measured sigmas; the
dnl_inl_yield row is on the pending list until then.

**delta**, from the kit's res_high_po mismatch parameters (body 2.06 %/sqrt(w l)
on the body's effective w and l, head 6.3 %/sqrt(w) on a head of about
345.8/(w + 0.156) ohm), for the unit w = 2.85 um, l = 3.13 um: body 385 ohm at
0.66 %, head 115 ohm at 3.6 %, so the unit's 500 ohm has a sigma of 4.9 ohm,
delta = 0.98 %. Arithmetic on the kit's model file; no simulation.

**eps**, the cells bench (64 unit currents of the schematic array into
0.400 V, four mismatch draws a corner; row unit_sigma, at most 0.4 %):

| corner | sigma of the 64 currents, draws 1 to 4 (%) | mean (uA) |
|---|---|---|
| tt | 0.254 0.270 0.227 0.241 | 1.998 |
| ss_cold | 0.297 0.314 0.267 0.283 | 1.997 |
| ss_hot | 0.226 0.239 0.201 0.214 | 1.998 |
| ff_cold | 0.301 0.319 0.271 0.288 | 1.997 |

The source gate is 224 um^2 a cell (four units W 2.8 um, L 20 um), sized at
the coldest overdrive (architecture, R4).

## 2. The cells' headroom at a 0.400 V summing node

Carries bench, code 1023 (every cell on), cell 0; budget: source Vds at least
Vov + 40 mV, cascode Vds at least Vdsat + 40 mV, switch drop at most 10 mV.

| corner | source Vds - Vdsat (V) | cascode Vds - Vdsat (V) | switch drop (mV) |
|---|---|---|---|
| tt | 0.107 | 0.090 | 2.65 |
| ss_cold | 0.119 | 0.129 | 2.79 |
| ss_hot | 0.100 | 0.068 | 3.80 |
| ff_cold | 0.117 | 0.117 | 1.76 |

The cascode's margin is smallest at ss_hot; VB_CAS comes from a cell-density
diode plus 2 Iu through 108 Ru, so that it follows the windows' temperature
slope (design note 28).

## 3. Input common-mode headroom

Stability bench, code 0 (the output amplifier's inputs at 0.400 V): the tail
device's Vds - Vdsat of each amplifier, the margin left above saturation.
Budget: the tail keeps at least 0.3 V at ss_cold, 1.71 V (architecture, input
common mode); the printed margin is the stricter figure, so a margin of 0.29 V
at ss_cold means a tail Vds of 0.29 V plus its Vdsat.

| corner | output amplifier (V) | V-to-I (V) | replica amplifier A2 (V) | VB_CAS buffer (V) |
|---|---|---|---|---|
| tt | 0.501 | 0.796 | 0.625 | 0.157 |
| ss_cold | 0.286 | 0.512 | 0.361 | 0.167 |
| ss_hot | 0.414 | 0.700 | 0.518 | 0.118 |
| ff_cold | 0.581 | 0.864 | 0.711 | 0.198 |

The VB_CAS buffer's nfet_01v8_lvt pair sits at about 0.93 V, so its tail has
the least room; it carries no signal.

## 4. Kick and settling

The 400 ns budget is split into slewing (at most 150 ns) and linear settling
(7.6 time constants to 0.5 LSB). Settle bench, through the logic, full-scale
steps each way, time from the clock edge to the last exit from 0.5 LSB about
the static level, and VB_SRC's error 400 ns after the rising edge (R1; budget
50 uV, 0.5 LSB):

| corner | rise (ns) | fall (ns) | VB_SRC error at 400 ns (uV) |
|---|---|---|---|
| tt | 271 | 153 | 1.9 |
| ss_cold | 287 | 217 | 1.5 |
| ss_hot | 334 | 213 | -1.6 |
| ff_cold | 217 | 154 | 2.8 |

The rising step is the longer: the 63 cells pull SUM down and into triode,
the amplifier slews (9.3 to 15.5 V/us in the block's design-time bench), and
VB_SRC's kick recovers through the class-AB follower.
The kick no longer reaches the slow replica loop (design notes 25, 33, 37).

## 5. Carries and the ramp

Carries bench (operating points, drives static; row 0.5 to 1.5 LSB):

| corner | smallest carry (LSB) | largest carry (LSB) | VOUT(0) (V) | VOUT(1023) (V) | LSB (mV) |
|---|---|---|---|---|---|
| tt | 0.920 | 0.971 | 0.3994 | 1.3996 | 0.9778 |
| ss_cold | 0.971 | 0.996 | 0.3997 | 1.4002 | 0.9779 |
| ss_hot | 0.829 | 0.905 | 0.3989 | 1.3985 | 0.9771 |
| ff_cold | 0.961 | 0.994 | 0.3996 | 1.4002 | 0.9780 |

The carries sit a few hundredths of an LSB under 1: 5e-5 of ratio between
the string's LSB and a sixteenth of a cell's step moves every carry by about
1024 times that. The 128-code ramp through the logic at tt (row 0.25 LSB):
0.028 LSB. The project's own carry_glitch row (second review, case 1), the
mean error over the 500 ns after the major carry's clock edge, at most
0.25 LSB:

| corner | 511 to 512 (LSB) | 512 to 511 (LSB) |
|---|---|---|
| tt | 0.095 | 0.163 |
| ss_cold | 0.188 | 0.154 |
| ss_hot | 0.225 | 0.123 |
| ff_cold | 0.033 | 0.162 |

The tap filter (32 Ru and C_VP) gives the tap's step the lead capacitor's
time constant; the rising carry keeps the new cell's 6 fC turn-on charge
(DUMP is VDD, so the cell's drain node swings), the falling one does not; the
largest mean error, 0.225 LSB, is the rising carry at ss_hot, close to the
row's 0.25 LSB.

## 6. Offset and full scale

Zero-code offset, untrimmed (row: 3 sigma at most 10 mV, 30 draws a corner);
budget: amplifier sigma at most 2 mV (lvt pair 111 um^2 a device at
10.9 mV um: 1.46 mV for the pair, by Pelgrom's rule), string and gain terms
under 0.2 mV, off-cell leakage under 0.5 mV, target 3 sigma at most 7 mV.
The amplifier's mirror drains sit at different voltages, a systematic -0.6
to -1.25 mV (the block's design-time bench). Full-scale span (project row
full_scale_span, second review case 2: within 20 LSB of 1023 VREF / 425):

| corner | zero-code offset: mean, sigma, worst of mean +- 3 sigma (mV) | span error: least, greatest, sigma (LSB) |
|---|---|---|
| tt | -0.74, 1.43, 5.04 (30 draws) | -16.0, 8.6, 6.7 (30 draws) |
| ss_cold | -0.42, 1.45, 4.75 (30 draws) | -16.9, 10.1, 7.2 (30 draws) |
| ss_hot | -1.19, 1.46, 5.56 (30 draws) | -18.2, 10.2, 7.6 (30 draws) |
| ff_cold | -0.48, 1.41, 4.73 (30 draws) | -15.9, 9.0, 6.8 (30 draws) |

The span moves with I_ref: the V-to-I pair's offset and the PMOS I_ref and
copy groups' mismatch set it (design note 35); R_bias (85 Ru) against R_FB
(16 Ru) adds about 0.27 % (2.7 LSB) at delta = 0.98 %.

## 7. Power

Power bench, code 512 through the logic, averaged over 2 to 4 us (row
2.0 mW at tt): 1.367 mW (759 uA from the supply). Budget: output stage 500 uA, off cells at most
125 uA, bias buffers at most 150 uA, amplifiers and mirrors at most 60 uA.

## 8. Noise at code 1023

Stability bench, .noise of VOUT at 100 kHz, code 1023, every source of the
core (budget 150 nV/rtHz, architecture and R6):

| corner | noise at 100 kHz, code 1023 (nV/rtHz) |
|---|---|
| tt | 1642 |
| ss_cold | 1502 |
| ss_hot | 1817 |
| ff_cold | 1443 |

**Not met, by about ten times.** VB_SRC carries 114 to 165 nV/rtHz at
100 kHz (the block's design-time bench), and the 63 on cells turn it into
output noise with the gain 63 gm_cell R_FB, about 10. The amplifier's own
share is 17 to 24 nV/rtHz (its design-time bench). See the design notes
("VB_SRC noise") for the attempt made and what remains; it stands on the
pending list (noise-budget).

## 9. Where the first cut departs from the architecture

- **Tap filter.** The architecture puts the tap straight on the amplifier's
  + input. GOURI adds 32 Ru and C_VP (1.1 pF) there, so that a carry's tap
  step and cell step reach VOUT with the same time constant (design note 34).
- **Amplifier.** Cascodes on the lvt pair (gated at VSS) and a regular-Vt
  PMOS output source: the 10 kohm load holds the class-A output stage to
  25 to 28 dB at 1.4 V. A0 is still 71.8 dB at ss_hot, 1.4 V, under the
  74 dB target (section 10; pending: amp-gain-target).
- **Bias.** VB_SRC is a class-AB follower trimmed by the replica's loop (the
  replica's gates on the buffered line, second review case 2), not a buffer
  copying a replica's gate; VB_CAS is a cell-density diode plus 2 Iu through
  108 Ru, copied by a unity-gain buffer. The PMOS mirror unit is W 16 L 8.
- **Ports.** gouri_rfb, gouri_rstring and gouri_tmux carry a VSS pin (the
  resistors' body and the pass gates' bulk); gouri_rstring's TAP0 is its BOT.
- **Lead capacitor.** 3 pF (38.7 x 38.7 um of cap_mim_m3_1): 6 pF settled too
  slowly (design note 15).

## 10. Amplifier gain and bias levels

Stability bench: A0 is the output amplifier's loop gain at 1 Hz at codes 0,
512 and 1023, where R_FB into the high-impedance SUM feeds all of VOUT back;
VB_SRC and VB_CAS at code 0 (the VB_CAS windows for a cell drain at 0.395 V,
from the cells' design-time benches: tt 0.850 to 0.950 V, ss_cold 0.870 to
1.032, ss_hot 0.878 to 0.914, ff_cold 0.832 to 0.998). Target: A0 at least
74 dB over 0.4 to 1.4 V at every corner.

| corner | A0 at VOUT 0.4 / 0.9 / 1.4 V (dB) | VB_SRC (V) | VB_CAS (V) |
|---|---|---|---|
| tt | 79.5 / 79.1 / 76.3 | 0.704 | 0.907 |
| ss_cold | 82.7 / 82.0 / 78.5 | 0.741 | 0.941 |
| ss_hot | 76.8 / 76.6 / 71.8 | 0.686 | 0.890 |
| ff_cold | 81.9 / 81.1 / 78.5 | 0.728 | 0.931 |

A0 misses the target at ss_hot, VOUT 1.4 V, by 2.2 dB; the model's gain-error
term (not built yet) will carry the measured curve. The loops' phase margins
from the same run:

| corner | amp PM code 0 / 512 / 1023 (deg) | amp UGF code 0 / 512 / 1023 (MHz) | V-to-I PM (deg) | VB_SRC loop PM | VB_CAS loop PM |
|---|---|---|---|---|---|
| tt | 86.9 / 81.6 / 73.6 | 16.3 / 13.9 / 11.9 | 70.4 | 71.5 | 89.9 |
| ss_cold | 85.9 / 89.6 / 84.0 | 29.8 / 20.9 / 15.4 | 80.1 | 72.4 | 89.8 |
| ss_hot | 92.3 / 87.2 / 80.0 | 13.2 / 11.0 / 9.0 | 80.3 | 73.6 | 89.9 |
| ff_cold | 80.7 / 74.6 / 64.7 | 22.0 / 18.8 / 15.7 | 61.2 | 68.9 | 89.9 |
