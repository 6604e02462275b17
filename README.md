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
    VREF -+-> [gouri_rstring 16 Ru] taps -> gouri_tmux -> VP -> [32 Ru, C_VP] -> VPF
          |                                      VPF -> (+)[gouri_amp]----------+--> VOUT
          |        bottom <- cell 63                         SUM -> (-)        |
          +-> [gouri_bias: V-to-I on R_bias, mirror, replica] -> VB_SRC, VB_CAS  R_FB (16 Ru)
    IBIAS -> [gouri_bias] -> amplifier bias     [gouri_iarray: 64 cascoded cells, drawn]

One block a file in `spice/`: gouri_iarray, gouri_sw, gouri_drv, gouri_rstring,
gouri_rfb, gouri_tmux, gouri_amp, gouri_bias, and the top gouri_core (generated
by `spice/gen_core.py`, like gouri_iarray by `spice/gen_iarray.py`). The tap
filter (two gouri_rfb blocks and a MIM capacitor) gives a carry's tap step the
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

From the sign-off run of commit 0f8d3d4 on 2026-12-22: `.ci/run` on a clean
clone with an empty HOME (`make test`: `signoff run signoff/gouri.toml` and
`signoff run signoff/iarray.toml`, CI_TIME). The table below is that run's
`build/signoff/gouri/spec/table.md`, unchanged. The current-cell array is the
drawn one, extracted with capacitance only; the other blocks are schematics.
The verdict of gouri.toml was GOURI_VERDICT: the rows "not measured" (the model and the
logic's own benches and flow) are not built yet, and the noise rows are not
met; all stand in `signoff/pending`. The verdict of iarray.toml (DRC, LVS,
extraction and unit_sigma on the array alone, with the layout fault) was
IARRAY_VERDICT.

RESULTS_TABLE

The last four rows are the project's own. The error budget (`doc/error-budget.md`)
gives each figure per corner from the same run, and the crossings.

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

- `doc/error-budget.md`: the error budget (matching rule against yield, headroom,
  common mode, settling, the carry as a signed sum, offset, power, noise, rail
  resistance, wire loads, the crossings).
- `doc/design_review.rst`: each failing case of the design reviews, its severity,
  its fix or the reason for none, and the test or run that covers it.
- `doc/design-notes.md`: each design failure met, with its cause and fix.
