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
    VREF -+-> [gouri_rstring 16 Ru] taps -> gouri_tmux -> VP -> [32 Ru, C_VP]
          |                                      -> (+)[gouri_amp]--------------+--> VOUT
          |        bottom <- cell 63                         SUM -> (-)        |
          +-> [gouri_bias: V-to-I on R_bias, mirror, replica] -> VB_SRC, VB_CAS  R_FB (16 Ru)
    IBIAS -> [gouri_bias] -> amplifier bias           [gouri_iarray: 64 cascoded cells]

One block a file in `spice/`: gouri_iarray, gouri_sw, gouri_drv, gouri_rstring,
gouri_rfb, gouri_tmux, gouri_amp, gouri_bias, and the top gouri_core (generated
by `spice/gen_core.py`, like gouri_iarray by `spice/gen_iarray.py`). The tap
filter (two gouri_rfb blocks and a MIM capacitor) gives a carry's tap step the
lead capacitor's time constant (design notes, 34). The logic is
in `rtl/`, the benches (plain ngspice decks, one a row) in `benches/`.

## Results

From the sign-off run of commit 8a1144b on 2026-12-22: `.ci/run` on a clean
clone (`make test`, `signoff run signoff/gouri.toml`, 21 min 30 s), its
`build/signoff/gouri/spec/table.md`, unchanged. Every block is simulated from
its SPICE netlist (the drawn array comes later); the verdict was SIGNOFF OPEN:
the rows "not measured" (the model and the logic's own benches and flow) are
not built yet and stand on `signoff/pending`, with the output-noise,
amplifier-gain and 0.30 % matching targets of the architecture that are not
met yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| each of the 63 carries, code 16j-1 to 16j, codes held static; LSB from the end points | at least 0.5, at most 1.5 | 0.829 | LSB | ss_hot | 0.829 | 0.99597 | met on the schematic |
| largest distance of a 128-code ramp across eight carries from its straight line | at most 0.25 | 0.027784 | LSB | tt | 0.027784 | 0.027784 | met on the schematic |
| full-scale step, rising and falling, from the clock edge to the last exit from 0.5 LSB about the code's static level | at most 400 | 334.06 | ns | ss_hot | 153.43 | 334.06 | met on the schematic |
| output amplifier's loop with its feedback resistor and summing node, loaded with 10 kOhm and 10 pF | at least 55 | 64.685 | deg | ff_cold | 64.685 | 92.316 | met on the schematic |
| the bias generator's V-to-I loop, the IP's other feedback amplifier | at least 55 | 61.246 | deg | ff_cold | 61.246 | 89.88 | met on the schematic |
| supply ramped from 0 V in 1 us, code 512 held: time until the output stays within 1 LSB of its level at the end of the run; an end level more than 20 LSB from 0.400 V + 512 VREF/425 gives no figure | at most 50 | 46.338 | us | ss_hot | 19.585 | 46.338 | met on the schematic |
| output at code 0 less 0.400 V, untrimmed, mismatch run at every corner (so at the worst) | at least -10, at most 10 | -5.5597 | mV | ss_hot, 3sigma of 30 samples | -5.5597 | 3.9178 | met on the schematic |
| supply, reference and bias power at mid-scale code 512, averaged over a transient | at most 2 | 1.3672 | mW | tt | 1.3672 | 1.3672 | met on the schematic |
| relative sigma of the 64 extracted unit currents of one mismatch draw, every draw and corner | at most 0.4 | 0.31931 | % | ff_cold sample 2 | 0.20129 | 0.31931 | met on the schematic |
| of 1000 model draws with the extracted array's unit sigmas: peak \|DNL\| <= 0.5 LSB and peak \|INL\| <= 1 LSB | at least 99 |  | % |  |  |  | not measured |
| near-full-scale 200 kHz sine at 2 MS/s, reached by 99% of the model's draws | at least 62 |  | dB |  |  |  | not measured (stretch) |
| largest difference between the model's and the transistors' 63 carry steps | at most 0.1 |  | LSB |  |  |  | not measured |
| self-checking bench against the reference model, and Icarus reset test, in failures | at most 0 |  |  |  |  |  | not measured |
| outputs unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| routing and DRC violations of the routed logic | at most 0 |  |  |  |  |  | not measured |
| setup and hold slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| major carry 511/512 both ways through the logic: output error against the new static level, averaged over the 500 ns sample after the clock edge (second review, case 1) | at most 0.25 | 0.22529 | LSB | ss_hot | 0.033122 | 0.22529 | met on the schematic |
| VOUT(1023) - VOUT(0) less 1023 VREF / 425, every mismatch draw of the offset run (second review, case 2) | at least -20, at most 20 | -18.218 | LSB | ss_hot sample 21 | -18.218 | 10.201 | met on the schematic |

The last two rows are the project's own (second review of the plan). The error
budget (`docs/error-budget.md`) gives each figure per corner from the same run.


## Use

On a fresh machine of the project's kind (ngspice 45, Verilator, the SKY130 kit
under `PDK_ROOT`, and the sign-off command `signoff`):

    make sim     # every bench at the typical corner, side by side, then one table of their figures
    make test    # signoff run, whole, on each configuration in signoff/ (what CI runs)

`make cosim` alone builds the logic for d_cosim (`build/cosim/gouri_cosim.so`)
with ngspice's `vlnggen`. CI is `.ci/run`: it installs what it uses, builds
everything from source, runs `make test`, prints `signoff/pending` and its own
total time.

## Sign-off

The project needs the tested sign-off command `signoff` (`signoff help`). It
runs the benches at the corners of the specification (tt; ss at 1.71 V, -40 C
and 85 C; ff at 1.89 V, -40 C), with fixed-seed mismatch runs where matching
matters, and holds each figure to the locked limits (`signoff/gouri.limits.toml`,
an unchanged copy of the specification's). Its last line is the verdict: only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything still failing
stands, with its reason, in `signoff/pending`, which CI prints.

## Documents

- `docs/error-budget.md`: the error budget (matching rule against yield, eps per
  corner, headroom, common mode, settling, offset, power, noise).
- `docs/review.md`: the review table, each design-review finding with the run
  or test that shows it and its status.
- `doc/design_review.rst`: the cases of the second review of the plan.
- `docs/design-notes.md`: each design failure met, with its cause and fix.
