# GOURI design notes

One short note for each design failure met: what failed, its cause, its fix.
Figures name the scratch run or bench that showed them.

## Current cells, switch and driver (gouri_iarray, gouri_sw, gouri_drv)

1. **Starting cascode too small.** W = 4 um, L = 1 um left a VB_CAS window of
   8 mV at ss_hot (source Vov 0.22 V) for the two 40 mV headroom margins, and
   none once the switch drop was counted. Cause: the cascode in moderate
   inversion needs too much Vdsat. Fix: a weak-inversion cascode (W/L 16).
2. **The first wider cascode loaded SUM.** W = 12 um, L = 1 um put 29 fF a cell
   on SUM at ss_hot (1.8 pF at code 1023, the top of the budget): near
   saturation part of the gate charge shows at the drain. Fix: W = 8 um,
   L = 0.5 um, 18.6 fF a cell (1.17 pF at code 1023); the cell's output
   resistance at ss_hot falls from about 110 to 90 Mohm.
3. **Minimum switch too resistive.** W = 0.42 um dropped 10.7 mV at 2.4 uA,
   ss_cold (budget 10 mV). Fix: W = 0.84 um, 4.1 mV.
4. **An inverter-pair driver broke before making.** T -> inv -> inv crossed ON
   and ONB at 0.21 V on T rising, so both switches were off for a moment. Fix:
   two cross-coupled sky130_fd_sc_hd NAND2 gates (an output falls only after the
   other has risen); crossing 1.43 to 1.54 V. At 2 uA the charge differed little
   (6.19 against 6.22 fC): a robustness fix.

## Logic and benches

5. **A 67-bit d_cosim port did not build.** vlnggen's shim reads each port of the
   co-simulated top with a 32-bit shift, so `out_vec[66:0]` failed to compile.
   Fix: gouri_cosim has one 32-bit input word and three 32-bit output words.
6. **A bench's drive selector stopped the transient.** A ternary B-source
   choosing between the static drive and the logic's bridge output gave
   "timestep too small" at the first logic event. Fix: the static drive is a
   source in series with the bridge's output, constant zero unless STATIC.
7. **`<` and `>` in ngspice `.control` conditions are redirections.** A condition
   wrote a file and the bench printed nan. Fix: `lt`, `gt`, `ne` in every bench.
8. **`reset` after `alterparam` drops the `save` list**, so an operating-point
   probe read a stale sweep point (a false -11 mV margin at ss_hot). Fix: repeat
   `save` after each reset.
9. **Output resistance from two operating points drowned in tolerance.** A 1 mV
   step moves the current by 1e-5, the solver's tolerance. Fix: ac at 1 Hz.
10. **netgen reads in-line comments on device lines as parameters.** Fix: the
    reasons for sizes stand on `*` lines above the devices in the drawn block and
    its neighbours.
11. **Figure names.** The sign-off tool reads `NAME = number` and judges it as
    `BENCH.NAME`; benches that printed `BENCH.NAME = number` gave no figure.
    Fix: benches print the name alone.

## Output amplifier (gouri_amp)

Figures from the block's scratch benches (loop gain by Tian's method, a
full-scale step, .noise), with R_FB, C_LEAD, C_SUM 0.2 to 1.8 pF and
10 kohm || 10 pF, at the four corners.

12. **Gain stuck at 59 to 62 dB.** The 10 kohm load holds the output stage to
    25 to 28 dB at VOUT = 1.4 V; an lvt PMOS output source had 110 to 150 uS
    of output conductance at 0.31 V Vds, and the uncascoded lvt pair's 1.4 to
    1.6 uS held the first stage to 39 dB. Fix: regular-Vt PMOS for the bias
    mirror and output source (34 uS), an lvt NMOS mirror at L = 4 um, and lvt
    PMOS cascodes on the pair gated at VSS. A0 is now 71.6 to 82.8 dB; it
    stays below the 74 dB target at ss_hot, VOUT = 1.4 V (71.6 dB), still open.
13. **Slew 6.5 V/us at ss_hot with 6 um cascodes.** When SUM collapses on a
    rising step, the cascode needs more source-gate voltage at the full 30 uA,
    squeezing the conducting pair device into triode; the tail split about
    23/6 uA instead of switching. Fix: 12 um cascodes, 9.3 V/us or more.
14. **Dropping the mirror-side cascode gave 7 to 9 mV of systematic offset**
    (tried as a fix for 13): the pair's devices then sit at different Vds.
    Rejected; both cascodes stay.
15. **C_LEAD = 6 pF settled in 360 to 385 ns.** The output answers a step of
    the cells' current with the time constant R_FB C_LEAD (48 ns), and
    0.5 LSB needs about 7.6 of them. Fix: C_LEAD = 3 pF (24 ns): 168 to 306 ns.
16. **A 4.6 kohm nulling resistor (raised for ff_cold) gave 36 degrees at
    ss_cold, code 0:** its zero flattened the loop gain from 10 to 30 MHz and
    moved the crossover to 45 MHz. Fix: 3.4 kohm with Cc = 1.92 pF.
17. **A single 1200 um wide PMOS found no model bin** ("could not find a valid
    modelname"). Fix: wide devices are written with fingers (nf).
