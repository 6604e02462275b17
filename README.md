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
    VREF -+-> [gouri_rstring 16 Ru] taps -> gouri_tmux -> VP -> (+)[gouri_amp]--+--> VOUT
          |        bottom <- cell 63                         SUM -> (-)        |
          +-> [gouri_bias: V-to-I on R_bias, mirror, replica] -> VB_SRC, VB_CAS  R_FB (16 Ru)
    IBIAS -> [gouri_bias] -> amplifier bias           [gouri_iarray: 64 cascoded cells]

One block a file in `spice/`: gouri_iarray, gouri_sw, gouri_drv, gouri_rstring,
gouri_rfb, gouri_tmux, gouri_amp, gouri_bias, and the top gouri_core (generated
by `spice/gen_core.py`, like gouri_iarray by `spice/gen_iarray.py`). The logic is
in `rtl/`, the benches (plain ngspice decks, one a row) in `benches/`.

## Results

RESULTS_TABLE

## Use

On a fresh machine of the project's kind (ngspice 45, Verilator, the SKY130 kit
under `PDK_ROOT`, and the sign-off command `signoff`):

    make sim     # the whole circuit at the typical corner, each bench once, printing its figures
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
