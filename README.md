# GOURI: a 10-bit voltage-output DAC IP on SKY130

GOURI writes the shaped frequency deviation of a sub-GHz IoT transmitter into its
synthesizer's modulation port, at up to 2 MS/s. It is a resistor-string and
current-steering hybrid (k = 4, m = 6), linear by matching alone, with no trim:
a 16-unit res_high_po string sets the four LSBs, 63 unary cascoded nfet_01v8
current cells set the six MSBs, and a two-stage Miller amplifier sums them into
0.4 to 1.4 V across 10 kohm and 10 pF. A V-to-I bias generator makes the unit
current from the bench reference through a resistor of the string's own unit,
so the two sub-DACs track. The input register and its thermometer and tree
decoders are SystemVerilog, co-simulated in ngspice through d_cosim, driving
transistor-level sky130_fd_sc_hd switch drivers.

    VOUT(D) = VREF - 16 LSB + D LSB,   LSB = Iu Ru = VREF / 425,   D = 16 BH + BL

## Block diagram

    D[9:0],CLK,RST_N -> [gouri_logic.sv: decoders, then the register] (d_cosim, Verilator)
        T[62:0] -> [gouri_drv x63: sky130_fd_sc_hd cells] -> [gouri_sw x63] --+--> SUM
        S[3:0]  -> [sky130_fd_sc_hd inverters] -> [gouri_tmux 16:1 tree]        |
        FAST    -> [sky130_fd_sc_hd inverters] -> gouri_bias: the VB_SRC loop's mode
    VREF -+-> [gouri_rstring 16 Ru] taps -> gouri_tmux -> VP -> [64 Ru, C_VP] -> VPF
          |                                      VPF -> (+)[gouri_amp]----------+--> VOUT
          |        bottom <- cell 63                         SUM -> (-)        |
          +-> [gouri_bias: V-to-I on R_bias, mirror, replica loop] -> VB_SRC, VB_CAS  R_FB (16 Ru)
    IBIAS -> [gouri_bias] -> amplifier bias     [gouri_iarray: 64 cascoded cells, drawn]

One block a file in `spice/`: gouri_iarray, gouri_sw, gouri_drv, gouri_rstring,
gouri_rfb, gouri_tmux, gouri_amp, gouri_bias, and the top gouri_core (generated
by `spice/gen_core.py`, like gouri_iarray by `spice/gen_iarray.py`). The tap
filter (four gouri_rfb blocks and a MIM capacitor) gives a carry's tap step the
lead capacitor's time constant. gouri_iarray is drawn by `layout/gouri_iarray.py`
(`make layout`, a klayout.db script with one placement table) and every bench
simulates its capacitance-only extraction; the other blocks are schematics with
junction areas and estimated wire loads on the core's long nets. The logic is
in `rtl/`, the benches (plain ngspice decks) in `benches/`; in the benches each
logic output reaches its driver through a sky130_fd_sc_hd__buf_1, and the
stability bench reads a copy of the core with loop probes cut in
(`benches/common/gen_probed.py`), so the product netlists hold no ideal element.

![drawn current-cell array](doc/gouri_iarray.png)

## Results

The figures below are from the sign-off run of commit b8b68bf on 2026-12-23,
except the settling and power rows, which are from the sign-off run of 1dd964c
on 2026-12-24 (the VB_CAS buffer at four times its current), and the
carry-glitch row, from the sign-off run of bf1617d on 2026-12-24 (the glitch
bench stepping the code 2.5 us sooner):
`.ci/run` on a clean clone with an empty HOME, read from its
`build/signoff/gouri/spec/values.csv` and the benches' logs. "Extracted" is
the whole circuit with the drawn current-cell array extracted (capacitance
only) and every other block a schematic; "model" is the Python model with its
terms from block simulations at the same corner. The datasheet gives every
figure by corner.

| row | limit | worst (where) | other corners | from |
|---|---|---|---|---|
| carry_step, each of the 63 carries, codes held static | 0.5 to 1.5 LSB | 0.953 (ss_hot) | up to 1.002 | extracted |
| ramp_linearity, 128-code ramp at tt | at most 0.25 LSB | 0.009 | | extracted |
| settling, full-scale step to 0.5 LSB | at most 400 ns | 326.3 (ss_hot) | 166.6 at best | extracted |
| settling_ff_hot_high (project), ff, 1.89 V, 85 C, res and cap low | at most 400 ns | 328.2 | | extracted |
| amp_phase_margin | at least 55 deg | 62.9 (ff_cold) | up to 91.8 | extracted |
| bias_phase_margin, both modes of the VB_SRC loop | at least 55 deg | 58.7 (ss_cold, fast mode) | up to 95.8 | extracted |
| power_up, code 512, the logic's whole count | at most 50 us | 35.6 (ss_cold) | 17.6 at best (ss_hot) | extracted |
| zero_offset, 3 sigma of 30 draws | within 10 mV | -5.83 (ss_hot) | -5.83 to 5.82 | extracted |
| power at tt, code 512 | at most 2.0 mW | 1.340 | | extracted |
| unit_sigma, 4 draws a corner | at most 0.4 % | 0.327 (ss_cold) | 0.194 at best | extracted array |
| dnl_inl_yield, 1000 draws, 2 samples a corner | at least 99 % | 100 at every corner | | model |
| sfdr (stretch), reached by 99 % of draws | at least 62 dB | 67.4 (ss_cold, sample 1) | up to 70.8 | model |
| model_agreement, 63 carries | at most 0.1 LSB | 0.0030 (ss_hot) | tt 0.0012, ss_cold 0.0005, ff_cold 0.0005 | model and extracted |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0 and 0 | | Verilator and Icarus |
| flow_violations, flow_slack | 0 violations, slack at least 0 ns | 0, 0.289 ns (fast corner, hold) | | OpenROAD flow |
| carry_glitch (project), major carry both ways | at most 0.25 LSB | 0.181 (ss_cold, 511 to 512) | tt 0.072, ss_hot 0.165, ff_cold 0.066 | extracted |
| full_scale_span (project), 30 draws | within 20 LSB | -13.5 (ss_cold) | up to 11.2 | extracted |
| noise_density (project), codes 512 and 1023 | at most 150 nV/rtHz | 102.9 (ss_hot, code 1023) | 55.8 at best (ff_cold, code 512) | extracted, .noise |
| noise_total (project), 1 kHz to 1 MHz | at most 282 uV rms | 125.5 (ss_hot, code 1023) | 66.1 at best (ff_cold, code 512) | extracted, .noise |
| rbias_error (project), RB less VREF | within 0.1 mV | -0.030 (ss_cold) | -0.014 at best (tt) | extracted |
| bias_loop_margin (project), the VB_SRC loop's range | at least 100 mV | 97.6 (ss_cold): not met | 252 to 266 elsewhere | extracted |
| bias_fast_ratio (project), fast over slow crossover | at least 10 | 11.6 (ss_cold) | up to 11.9 | extracted |
| power_up_target (project) | at most 25 us | 35.6 (ss_cold), 28.0 (ff_cold): not met | 17.6 at best (ss_hot) | extracted |
| mode_step (project), VOUT's step when FAST falls | within 0.1 LSB | 0.018 (ss_hot) | 0.003 at best | extracted |
| power_up_ff_hot_low (project), ff, 1.71 V, 85 C, res and cap low | at most 50 us | 20.5 | | extracted |
| rbias_error_ff_hot_low (project) | within 0.1 mV | -0.050 | | extracted |
| span_ff_hot_low (project), nominal span there | within 2 LSB | -0.70 | | extracted |
| bias_loop_margin_ff_hot_low (project) | at least 100 mV | 424 | | extracted |

In the same run the model's 99th-percentile peak DNL and INL were at most
0.292 and 0.624 LSB (ss_cold, sample 1), and its SNR, with the `.noise` output
noise, 60.5 to 60.6 dB, against 52.8 to 53.7 with the first bias.
`signoff run signoff/iarray.toml` (DRC, LVS, extraction and unit_sigma on the
array alone, and the layout fault caught by LVS) ended SIGNOFF PASS.
`signoff run signoff/gouri.toml` ended SIGNOFF OPEN with only the rows listed
in `signoff/pending` open (bias_loop_margin and power_up_target, 27 of 29
items in the run of 1dd964c), and caught its four planted faults (the Miller
capacitor at a tenth, the string cell with three of its four units, the
thermometer compare `>=` for `>`, and a FAST count of 16 CLK periods).
`.ci/run` took 99 minutes for bf1617d on a clean clone, against the 35-minute
target and the 120-minute limit of CI, and prints each bench's wall time: the
carries bench and its rerun by model_check set most of it, and the FAST-count
fault's power-up runs most of the fault stage.

The long records run outside CI. The full-code ramps (`make ramps`) give a peak
DNL of at most 0.019 LSB and a peak INL of at most 0.036 LSB, both at ss_hot,
and the 1000 mismatch draws of the extracted array at ss_cold (`make mc1000`) a pooled
unit sigma of 0.302 %, with one draw of the 1000 at 0.405 % (the records of the
full-code ramps and of the mismatch sweep).

## Use

On a fresh machine of the project's kind (ngspice 45, Verilator, Icarus Verilog,
OpenROAD-flow-scripts under `FLOW_HOME`, the SKY130 kit under `PDK_ROOT`, and
the sign-off command `signoff`):

    make sim     # every bench at the typical corner, side by side, then one table of their figures
    make test    # the model's pytest, then signoff run, whole, on each configuration in signoff/ (what CI runs)

`make all` builds the logic for d_cosim (`build/cosim/gouri_cosim.so`, with
ngspice's `vlnggen`), the generated netlists, the drawn array and the model's
Python environment (`build/venv`, with numpy, scipy, pytest and matplotlib at
the versions pinned in `model/requirements.txt`, from PyPI). Other targets:

| target | what it runs |
|---|---|
| `make logic-tb` | the logic's self-checking testbench in Verilator and Icarus, and the Icarus reset test |
| `make flow` | the logic through the stock OpenROAD flow (sky130hd, slow and fast corners) in `build/flow` |
| `make ramps` | full-code ramps through the logic at every corner, on the extracted array; writes `doc/records/ramps.md` |
| `make mc1000` | 1000 mismatch draws of the extracted array at ss_cold; writes `doc/records/mc1000.md` |
| `make plots` | the datasheet's plots, from their own runs |

CI is `.ci/run`: it installs what it uses, builds everything from source, runs
`make test`, prints `signoff/pending` and its own total time. The two long
records take hours and run outside CI.

## Model

`model/` is the Python model (numpy and scipy). It solves the R-I hybrid's
output equation with the current mismatch eps and resistor mismatch delta (the
journal article on segmentation and matching precision of the R-I hybrid DAC,
section 3, equation 4), plus the circuit's own terms: the output amplifier's
input error over VOUT and common mode (its gain and CMRR), R_FB's curve, the
cells' output resistance, and the ratios I_R / Iu and R_FB / 16 Ru. It draws
1000 mismatch samples, extracts DNL and INL with the end-point LSB, and takes
SFDR and SNR of a coherent 199.7 kHz tone (409 cycles in 4096 samples at
2 MS/s, 0.5 dB below full scale) with the output noise of `.noise` added. Its
parameters come from block decks (`benches/model/`) that the command benches
`model_mc` and `model_check` run through the sign-off command's header and
extracted array at the same corner; no figure is typed in. The tests in
`tests/` check the known results of the output equation, the extractor, the
spectrum and the block readers.

## Sign-off

The project needs the tested sign-off command `signoff` (`signoff help`). It
runs the benches at the corners of the specification (tt; ss at 1.71 V, -40 C
and 85 C; ff at 1.89 V, -40 C), with fixed-seed mismatch runs where matching
matters, and holds each figure to the locked limits (`signoff/gouri.limits.toml`,
an unchanged copy of the specification's). Its last line is the verdict: only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything still failing
stands, with its reason, in `signoff/pending`, which CI prints.

## Documents

- `doc/datasheet.md`: the IP's reference manual, with every figure by corner and
  its source, and the plots.
- `doc/records/`: the records of `make ramps` and `make mc1000`.
- `doc/error-budget.md`: the error budget (matching rule against yield, headroom,
  common mode, settling, the carry as a signed sum, offset, power, noise, rail
  resistance, wire loads, the crossings).
- `doc/design_review.rst`: each failing case of the design reviews, its severity,
  its fix or the reason for none, and the test or run that covers it.
- `doc/design-notes.md`: each design failure met, with its cause and fix.
