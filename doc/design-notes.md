# GOURI design notes

One short note for each design failure met: what failed, its cause, its fix.
Figures name the run that showed them. "(settle, tt)" means
`signoff sim signoff/gouri.toml settle --corner tt` on the design as it stood
at that note, in a working copy; "sign-off run of COMMIT" means `.ci/run` on a
clean clone of that commit. Notes 1 to 4 and 12 to 29, and the noise attempt, come from the blocks'
design-time benches, which are not kept in the project.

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

## Bias generator (gouri_bias)

Figures from the block's scratch benches (operating point, Tian loop gains,
a 63-cell kick, supply ramp, .noise), with the 64-cell array as load, at the
four corners.

18. **Kit length limit.** A decap with L = 30 um found no model bin (kit L is at
    most 20.2 um). Fix: MOS capacitors with L <= 20 um.
19. **A PMOS of the same W/L is not the same current.** A coarse-stack PMOS of
    W 17.6 / L 8 gave 24 % less than the W/L-equivalent unit, so the coarse
    VB_SRC level was off and the VB_SRC loop saturated. Fix: every mirror
    output is a number of one unit (W 8, L 4).
20. **Two current references that don't track.** The follower was biased from
    IBIAS, the coarse stack from Iu; their ratio moves with the resistor corner,
    and VB_SRC was 10 mV off at ss, outside the trim range. Fix: the coarse path
    and the follower's sink derive from Iu.
21. **A loop probe inside a Miller loop.** A probe between the V-to-I's first
    stage and its second cut the Miller minor loop as well: margins of 345 to
    369 degrees. Fix: the probe sits at the amplifier's input (RB).
22. **V-to-I right-half-plane zero.** The second stage's gm over C_c put a zero
    near the unity-gain frequency: 7 degrees. Fix: a nulling resistor and a
    re-sized pair and C_c.
23. **Replica amplifier's Miller zero.** A2's pair in strong inversion (4 uS)
    put a zero near 110 kHz: 41 to 57 degrees. Fix: a wider pair, and its
    compensation into the replica cascodes' source QS (Ahuja) instead of D.
24. **Start-up of about 45 us.** With a five-transistor A2, O1 could not rise
    above the tail node, which follows D; D first swings to about 1.8 V because
    the copy conducts before VB_SRC is up. Fix: a rail-to-rail current-mirror
    output on A2, compensation into QS, a clamp on D gated from R_bias's tap
    60, and a start-up floor on O1.
25. **A kick echo of 100 to 380 uV lasting microseconds.** The slow VB_SRC loop
    integrated the kick's net charge, from three sources: a lone NMOS follower
    sinks slowly (fix: a class-AB follower pair); the followers' gate coupling
    reached the slow node VB0 (fix: 9 pF on G2, 5 pF on G2P); the replica's
    curvature rectified the +-50 mV kick (fix: a 0.75 us RC on the replica's
    gates, which halved the tail).
26. **An AC-coupled adaptive sink** left a 380 uV tail (its gate node's 0.5 us
    time constant). Dropped.
27. **VB_CAS buffer load too narrow.** A PMOS load of W/L 0.5 needed 1.5 V of
    Vsg at ss_cold, so the input device went into triode and VB_CAS sat 54 mV
    low. Fix: load W/L 4.
28. **One unit diode for VB_CAS** left 2 to 6 mV of window margin at ss_cold:
    its temperature slope runs against the windows'. Fix: a cell-density diode
    plus 2 Iu through 108 Ru.
29. **A resistor sink in the class-AB branch** (tried for noise) does not track
    Iu, and moved the coarse level by up to 44 % at ss_cold. Reverted.
30. **res_xhigh_po in the first cut.** Three resistors (the V-to-I's nulling
    resistor, the replica gate filter, the trim degeneration) were res_xhigh_po,
    which ngspice models without its temperature coefficient (tool notes). Fix:
    res_high_po of the same resistance at tt (w = 0.35 um: 58.3, 43.6 and
    497 um long, values read from a one-resistor operating point).
31. **Bench: `wrdata` with a missing node keeps the old file, and `meas` does
    not run on a noise analysis.** Fix: check output times; index the noise
    vector directly.
32. **Bench: .noise needs an AC value on its input source.** With none, ngspice
    reported "Too many iterations without convergence" and aborted the noise
    run. Fix: the stability bench gives VREF an AC magnitude before .noise.

### VB_SRC noise: the budget is missed (attempt 1)

The budget (Budgets, noise) is 150 nV/rtHz at the output at 100 kHz, code 1023.
63 on cells turn VB_SRC's noise into output noise with the gain
63 gm_cell R_FB (gm_cell 17 to 28 uS: about 10 V/V), so VB_SRC may carry about
10 nV/rtHz. The first cut's VB_SRC carries 114 to 165 nV/rtHz at 100 kHz (the
class-AB follower's bias branch about 130 at tt, the coarse stack about 55, the
V-to-I about 35), 1.35 to 1.7 uV/rtHz at the output. Two floors stand under any
fix: R_bias's own thermal noise is about 10 nV/rtHz on VB_SRC, and the
followers' gates sit on diode nodes of 20 to 40 kohm. Attempt 1: 50 pF on NU and
50 pF on VB0 took tt from 150 to 111 nV/rtHz and start-up from 17 to 32-37 us;
not kept. What remains is a filter below about 30 kHz ahead of the follower
(about 200 pF, with a start-up bypass so that power_up holds) or about ten times
the bias-stack current. Still open, on the pending list.

## The whole circuit (gouri_core), through the benches at tt

33. **VB_CAS's kick reached the VB_SRC loop.** On a full-scale rising step
    VB_CAS dips about 18 mV; the replica's cascodes, gated on VB_CAS, carried
    it to their source QS and through A2's 14.5 pF compensation capacitor to
    O1, so the fine loop left VB_SRC 80 uV off at 400 ns and the rise settled
    in 976 ns (settle, tt). Fix: the replica's cascode gates take VB_CAS
    through 44 kohm and 9 pF, as their source gates take VB_SRC: 37.7 uV and
    274 ns (settle, tt).
34. **A carry's two halves arrived at different speeds.** At 511 to 512 the
    tap falls 15 LSB at once while the new cell's 16 LSB reach VOUT with the
    time constant R_FB C_LEAD (24 ns): a -12 LSB spike and a mean error of
    0.99 LSB over the 500 ns sample (glitch, tt), at every carry, though the
    logic switched cleanly. Fix: a tap filter ahead of the amplifier's +
    input, 32 Ru (two R_FB blocks, the same unit) and C_VP to VSS, sized so
    the tap step takes the same time constant: 0.09 and 0.14 LSB (glitch, tt),
    0.14 and 0.19 LSB (glitch, ss_cold). C_VP was set in two trials (24.5 um:
    0.19 up, 0.07 down; 22 um: 0.01 up, 0.22 down; 23.3 um kept): the rising
    carry also carries the new cell's 6 fC turn-on charge, the falling one
    does not.
35. **The full scale moved with mismatch.** With the replica inside its loop
    the follower's offset is gone (second review, case 2), but the offset
    run's span error still had a sigma of 13.7 LSB and missed 20 LSB in 5 of
    30 draws (offset, tt), so those draws gave no zero-code figure. Causes:
    the V-to-I pair's offset (16 um^2 a device, about 3.9 mV: 0.9 % of
    I_ref) and the PMOS I_ref and copy groups (W 8 L 4 units). Fix: the pair
    at 111 um^2 a device (sigma 10.2 LSB), then the mirror unit at W 16 L 8
    for every output (sigma 6.7 LSB, range -15.7 to 8.5 LSB; zero-code 3 sigma
    5.0 mV; offset, tt, 30 draws).
36. **The larger mirror cost the V-to-I loop its margin.** Four times the gate
    area on PG took the V-to-I loop from 83 to 60 degrees (stability, tt).
    Fix: its Miller capacitor from 16 to 24 pF: 70 degrees at tt, 61 at
    ff_cold (stability).
37. **The VB_CAS kick still reached O1 at ff_cold.** Through the 44 kohm and
    9 pF filter of note 33, VB_CAS's dip still moved QS and O1 by about 3 mV
    at ff_cold; O1 then relaxed with the slow loop and took VB_SRC 47 uV off at
    400 ns: the rise settled in 1068 ns (sign-off run of commit 164d813,
    settling failed at ff_cold). Fix: the replica cascodes' filter starts from
    VC0, the VB_CAS buffer's reference, which the kick does not move: O1 moves
    under 0.1 mV, 2.8 uV at 400 ns and a 217 ns rise (settle, ff_cold).

## Benches and sign-off configuration

38. **An ideal bias stand-in oscillated.** Before gouri_bias existed, the
    amplifier was tried in the core with an ideal stand-in whose VB_SRC loop
    (a gain of 1000 around the replica's drain) had two poles well below its
    crossover; the transients stopped with "timestep too small" at nodes far
    from the fault. Fix: the stand-in became a unity follower of a diode
    replica, and then gave way to gouri_bias. It was never committed.
39. **An edge never crossed voided a run.** A falling full-scale step that
    approaches its band from above never crosses the lower edge; the sign-off
    tool voids a run when a failed measure feeds other lines. Fix: settle and
    power_up list thi and tlo under may_fail; the bench itself still prints
    nan when no edge is crossed or the window ends outside the band.
40. **A pending row on a stretch row.** The pending list held the stretch row
    sfdr, under which nothing fails, and the sign-off run failed on it
    (sign-off run of 164d813). Fix: the row stands under the model's key.
41. **The ramp could print a stale level.** Its measures ran on whatever the
    transient left, and a failed measure keeps its old value, so a transient
    cut short could have printed a deviation from repeated levels. Found by
    reading the bench. Fix: a failed transient is detected from the plot name
    and every measure starts from a marker.

## Carries, noise and the drawn array

Figures name the bench and corner they came from (`signoff sim signoff/gouri.toml
BENCH --corner CORNER` on the tree at that note) or a block's scratch deck.

42. **The output amplifier's CMRR was 43 dB at ss_hot.** Each carry lost
    15 LSB / CMRR (0.095 LSB at ss_hot). Replacing the tail with an ideal
    current source changed nothing, so a cascoded tail would not have helped.
    Cause: the mirror's input node sat 160 mV above the first stage's output
    node, which pushed one PMOS cascode into triode, so the two pair devices
    had unequal drain voltages and output conductances and a common-mode step
    moved their currents unequally. Fix: a cascoded low-voltage NMOS mirror
    (W/L 16, weak inversion) with its own cascode bias and wider PMOS
    cascodes, so the mirror's input sits within 40 mV of the output node:
    76.4 dB at ss_hot, 85.0 at tt (carries at codes 15/16, 511/512, 1007/1008
    in the amplifier's scratch deck of the whole core), and A0 from 71.8 to
    85.0 dB at ss_hot, 1.4 V (stability, ss_hot). Two larger plain mirrors
    (W 32 L 4, W 16 L 8) reached 44 to 79 dB but lost gain; two larger
    cascoded mirrors (W 48 L 3, W 64 L 4) cost phase margin (52.6 and 46
    degrees at ff_cold, code 1023).
43. **Carry steps were quantised to 0.01 LSB.** The carries bench passed each
    operating point's VOUT on as a printed string, which keeps six digits, so
    at VOUT above 1 V the steps came in multiples of 10 uV (the 0.920, 0.931,
    0.941 LSB levels at tt). Fix: values are copied from plot to plot as
    vectors. The same bench also called a `sum` function that ngspice does
    not have, and the run voided after 18 minutes (carries, tt); the sum is a
    loop now.
44. **Cells' output resistance at ss_hot, attempt 1 to 3.** Ro was 132 to
    135 Mohm at ss_hot with the drain at 0.400 V (cells, ss_hot), against a
    target of 250. Ro is the source's output resistance times the cascode's
    gain, and the two share 0.4 V, so a lower VB_CAS raises one and lowers
    the other. Attempt 1, a longer and wider nfet_01v8 cascode with VB_CAS
    lowered: W 16 L 1 in two fingers sharing the drain, VB_CAS 53 mV lower
    (80 Ru in its chain in place of 108), 179 to 182 Mohm at ss_hot, 230 at
    tt, 405 at ss_cold, 276 at ff_cold (cells, two draws a corner), taken
    back for the carry glitch (note 50);
    wider still gave 199 Mohm at 32 fF a cell (W 24) and 206 Mohm at 73 fF
    (W 32 L 2), too much capacitance on SUM. Attempt 2, an nfet_01v8_lvt
    cascode: 157 Mohm at best (lower gain at the same Vds). Attempt 3, the
    cascode's body tied to its source in its own well: 152 Mohm (the body
    effect's gain is lost). All three from scratch decks of one cell on
    gouri_bias. The chosen cell reaches 253 Mohm with its drain at 0.425 V,
    so the missing headroom is about 25 mV that the summing node's 0.400 V
    does not give. The target stays open with its best figure.
45. **The folded cascode's first drawing failed DRC.** The met2 bar joining
    its two source columns enclosed the far column's via by 0.055 um on two
    adjacent sides (KLayout m2.5, Magic met2.5). Fix: the bar's top sits
    0.085 um above the via.
46. **The first drawn array failed DRC on met1.** A drain jog ended 0.125 um
    from the next unit's source strip (m1.2, 56 places), because the first
    drain track started 0.43 um from the unit's edge. Fix: the track slots
    start at 0.45 um.
47. **Operating points doubled in cost.** With a kit buffer between each
    bridge and its driver and the extracted array (its netlist grew from
    324 to about 3,000 lines, most of them capacitors), each operating point
    of the whole core takes 20 to 33 s of
    dynamic gmin stepping, against 5 to 10 s before, and the carries bench
    (128 points) ran past its 30 minutes at ss_hot. Neither a larger
    iteration limit, skipping the first Newton pass, KLU nor a shunt
    conductance helped (a two-point scratch deck at tt: 56 to 76 s each).
    First fix: the carries bench may run 90 minutes. That was not enough:
    in the sign-off run of 0f8d3d4 the ss_hot carries reached 70 of their
    128 points in 68 minutes. A two-point deck at ss_hot took 112 s with the
    buffers and 63 s without them, with the same VOUT to the last digit.
    Fix: the operating-point benches (carries, offset, stability, noise)
    drive T and S from the code's levels alone (gouri_static_io), and the
    transient benches keep the logic and a buffer a line (gouri_logic_io).
    The operating points see no edge, so nothing the buffers test is lost;
    offset and noise at tt printed the same figures as before (offset with
    two draws, noise).
48. **`make sim` failed on a missed row.** `signoff sim` exits non-zero when a
    row misses, so the noise rows stopped the table. Fix: the script lists
    missed rows under its table and fails only on a crash, a missing figure
    or nan.
49. **Output noise, attempts 1 to 3.** The noise bench's density at 100 kHz,
    code 1023, was 1642 nV/rtHz at tt (noise, tt), against 150. Attempt 1,
    filters on the follower's bias outside the trim loop (scratch deck, ideal
    16 Hz poles as an upper bound): 488 nV/rtHz at best, with start-up in
    milliseconds, because the stack's own channel noise sits inside the loop
    above its crossover; a filter on NU alone made it worse (1823), since
    XPN's copy of PG had cancelled part of XPU's; four and ten times the
    stack current gave 1054 and 1020. Attempt 2, kept: NU carried by four
    W 8 L 8 diodes at 4 Iu mirrored 2:1 into W 8 L 8 sinks, and the V-to-I's
    second stage doubled with its nulling resistor halved (at first left as
    it was, which gave 52 degrees at ss_cold): 1160 nV/rtHz and 688 uV at tt,
    960 to 1360 over the corners (noise, final tree). Attempt 3 (scratch, an
    ideal transconductor): the follower's gate driven by the trim loop
    itself through a 50 pF integrator gave 157 nV/rtHz at a 22 kHz crossover
    but a limit cycle at start-up at ss_hot. The rows need the stack noise
    filtered inside the loop below about 5 kHz and a start-up mode for it,
    which is not built.
50. **The wider cascode broke the carry glitch.** With attempt 1 of note 44
    (W 16 L 1 folded cascode, VB_CAS 53 mV lower) the major carry's mean
    error rose to 0.268 LSB at tt, 0.248 at ss_cold and 0.235 at ff_cold
    (glitch, sign-off run of 0f8d3d4), against the project row's 0.25 LSB,
    which it had met: each cell's drain node is larger, so the turn-on charge
    is larger. The carry glitch is a spur in the next channel and outweighs
    the INL bow target. Fix: the cascode is back to W 8 L 0.5 and VB_CAS to
    108 Ru; Ro at ss_hot is back to about 135 Mohm and the Ro target stays
    open. Moving DUMP from VDD to a level near SUM, which would remove most of
    the turn-on charge, is the lever that could let the wider cascode back.
51. **Full scale fast and hot at low supply, attempt 1.** At ff, 1.71 V,
    85 C, res and cap low (power_up, crossing ff_hot_low, scratch branch) the
    operating point of gouri_bias showed the trim off (XMT at 85 nA, O1 at
    0.33 V) and each of the seven coarse diode units at 0.595 uA against the
    cells' 0.55 uA, so the coarse level stood only 8 % above the cells and the
    follower's 8 mV drop used it up. XPU stays saturated there (VDS 0.47 V,
    VDSAT 0.18 V). The replica carried 10.85 uA of its 10.98 uA (the D clamp
    takes 0.13 uA), so its drain at 0.47 V reflects its high output
    resistance more than a large current error. Six coarse diode units
    instead of seven moved the end level from 107.9 to 94.2 LSB low at that
    crossing, still with no time, and power_up at tt from 29.0 to 24.3 us.
    It was not kept, because its stability, noise and settling were not
    rerun. With the replica within about 1 % and the output 21 % short, most
    of the loss lies between the replica and the array cells (their drain or
    cascode headroom at 1.71 V), which is not traced yet.
52. **Carry glitch, attempt 1: the dump node near SUM.** With DUMP on VDD,
    the common node of a turning-on switch falls from about VDD - Vgs to SUM
    and injects about 6 fC into SUM. A block that held DUMP near VPF was
    tried: a pfet_01v8_lvt in its own well shifting VPF up by 4 Iu, five
    nfet_01v8 W 40 L 0.5 followers sourcing the off cells' current over a
    4 Iu standing sink, 1 pF on the follower gate and 4 pF on DUMP, open
    loop. On the block alone (VPF held at 0.400 V, load 0 to 130 uA) DUMP
    sat at 0.420 to 0.519 V at tt, 0.427 to 0.585 V over ss and 0.332 to
    0.482 V over ff. In the core the carry glitch rose to 0.209 LSB at tt
    (glitch, tt) against 0.201 with DUMP on VDD, and settling rose to
    367.6 ns at ss_hot (settle, ss_hot) from 315.1 ns, so the block was not
    kept. The likely cause is DUMP's own impedance (about 1/gm of the
    follower against 4 pF): the carry's current step moves DUMP and with it
    the common nodes of the off cells. A lower impedance (more standing
    current, or a regulated follower with its margin shown in the stability
    bench) is the next attempt, not built.
53. **Unit-current sigma, attempt 1: a wider source unit in the array
    alone.** The W 2.8 L 20 unit gave 0.299 to 0.365 % at ss_cold and 0.233
    to 0.282 % at ss_hot (cells, four draws a corner, tree 5a19107), against
    the 0.30 % target. Widening the array's unit to W 4.0 at L 20 cut the
    sigma to 0.169 to 0.193 % at ss_hot, but the cell current rose from
    1.68 to 2.55 uA and Ro fell to 71 to 94 Mohm (cells, ss_hot, four
    draws), because the bias generator's replica cells and coarse diodes
    were still W 2.8 units. The unit size can only change together with the
    replica (XQ and XK in gouri_bias).
54. **Unit-current sigma, attempt 2: array and replica at W 4.0.** The
    array's units and the bias generator's 20 replica and 7 coarse units were
    all set to W 4.0 L 20. The mean current stayed within 0.1 % of the W 2.8
    figures, and every draw met 0.30 % (cells, four draws a corner, scratch
    tree):

    | corner | sigma (%) | src_vds (V) | cas_vds (V) | Ro (Mohm) |
    |---|---|---|---|---|
    | tt | 0.210 to 0.244 | 0.261 to 0.272 | 0.128 to 0.139 | 207 to 259 |
    | ss_cold | 0.255 to 0.296 | | | |
    | ss_hot | 0.196 to 0.228 | 0.272 to 0.283 | 0.117 to 0.128 | 169 to 235 |
    | ff_cold | 0.233 to 0.271 | | | |

    At ss_hot the W 2.8 tree gave src_vds 0.272 to 0.281 V, cas_vds 0.119 to
    0.128 V and Ro 132 to 181 Mohm, so the headroom is unchanged and Ro is
    no lower. VB_SRC sits 38 mV lower at ss_hot (0.649 V against 0.686 V)
    and carries 1.43 times the gate area. The margin at ss_cold is 1.3 %
    of the target, within the scatter of four draws. On the same tree,
    stability gave 63.0 deg of amplifier margin and 64.0 deg of bias loop
    margin at ff_cold and 79.3 and 72.2 deg at ss_hot, and power_up at
    ss_hot fell from 43.5 to 40.6 us. In a working copy of 5a19107 with this
    change, `signoff run signoff/iarray.toml` ended SIGNOFF PASS with 0.296 %
    as its worst of 16 draws (ss_cold, draw 4), and noise at tt rose from
    1160 to 1240 nV/rtHz and from 688 to 744 uV at code 1023, because the
    wider unit's higher gm carries VB_SRC's noise to VOUT with more gain.
    Glitch and settle were not run on it, so it is not yet in the product.
55. **Unit-current sigma, attempt 3: W 5.6.** The same change at W 5.6 L 20
    (112 um^2 a unit) gave 0.237 to 0.309 % at ss_cold (cells, four draws),
    no better than W 4.0 in its worst draw. At a fixed current the wider
    unit runs at a higher gm/Id, which cancels most of the threshold term's
    gain from the area, so widening at L 20 is close to its limit. A larger
    step needs a longer channel than the model's L 20, for example two
    units in series, which also quadruples the load on VB_SRC.
56. **Two benches timed out in the sign-off run.** On a clean clone of
    8a896de (`.ci/run`, 126 minutes) the ss_cold carries passed their
    90-minute limit and the ss_hot glitch its default 30 minutes, so the
    carry_step and carry_glitch rows had no value there and the run ended
    SIGNOFF FAIL. The circuit was the one that had passed in 47 minutes on
    landing. Run beside the other benches on this machine, each operating
    point and transient took three to four times as long as alone (carries
    at tt 75 minutes against about 18). The limits are now 150 minutes for
    carries and 60 for glitch. The benches' own cost (128 operating points,
    each from its own gmin stepping) is the real fix and is not made yet.
57. **The W 4.0 source unit is kept.** On the tree of 92322ed with the
    change of note 54 (array, replica and coarse units W 4.0 L 20), the
    benches not yet run on it gave: glitch 0.205 LSB at tt and 0.199 at
    ss_cold (glitch, against 0.201 and 0.195 with W 2.8), settling 360.9 ns
    at ss_hot and 322.5 ns at ss_cold (settle, against 315.1 at ss_hot), and
    at ss_hot carries from 0.953 to 1.002 LSB with an INL bow of 0.405 LSB
    and CMRR 76.5 dB (carries, ss_hot, against 0.939 and 0.52). Each came
    from `signoff sim signoff/gouri.toml BENCH --corner CORNER` in a working
    copy. Settling loses about 45 ns at ss_hot, because the larger gate area
    on VB_SRC takes a larger kick when SUM is pulled down, and keeps 39 ns of
    its 400 ns row. The unit is kept because the unit-current sigma sets
    the yield of the DNL and INL row, and the glitch and settling rows still
    hold. The VD0 diodes that set VB_CAS stay W 2.8 units, so VB_CAS sits
    about 12 mV higher than W 4.0 diodes would put it; note 58 shows that a
    lower VB_CAS changes little.
58. **Carries at ss_hot, attempts 1 to 3.** The target is every carry within
    0.95 to 1.05 LSB and an INL bow of at most 0.3 LSB at every corner; the
    bow comes from the cells' Ro (the error budget, the carry as a signed
    sum). Attempt 1, the folded W 16 L 1 cascode of note 44 with VB_CAS
    53 mV lower, gave a bow of 0.265 LSB at tt, 0.165 at ss_cold and 0.186
    at ff_cold (carries, sign-off run of 0f8d3d4; ss_hot did not finish)
    and was taken back for the carry glitch (note 50). Attempt 2, the W 4.0
    source unit (notes 54 and 57), gave 0.953 to 1.002 LSB and a bow of
    0.405 LSB at ss_hot, against 0.939 and 0.52 with W 2.8, and is kept.
    Attempt 3, the W 4.0 unit with VB_CAS 23.5 mV lower (96 Ru in its
    reference chain in place of 108), raised the cascode's Vds at ss_hot
    from 0.132 to 0.151 V but gave Ro of 178 to 227 Mohm (cells, ss_hot,
    four draws), against 169 to 235 Mohm at 108 Ru, and carries from 0.953
    to 1.002 LSB with a bow of 0.401 LSB (carries, ss_hot). With 88 Ru
    (39 mV lower) Ro was 171 to 212 Mohm. The source loses what the cascode
    gains, as in note 44, so it was not kept. The bow at ss_hot stays open
    with its best figure.
59. **One dc sweep in place of the carries' operating points.** The 128
    codes were tried as one dc sweep of a point index driving CODE, so that
    each point would start from the last one's solution. It saved nothing:
    in a scratch copy of the carries deck at tt, every point still fell
    back to gmin stepping, even a point repeated at the same code (four
    points in 48 s). A direct Newton solve of the whole core fails from any
    start, while gouri_bias alone converges directly. With the 63 drivers'
    latches replaced by ideal sources one fallback took 8 s against 36 s,
    so the kit cells set most of each point's cost. These scratch copies ran
    without the sign-off run's .spiceinit (note 66). The bench keeps its
    operating points; the cause of the failed direct solve is not found.
60. **Power-up at ss_hot, the diagnosis.** At ss_hot the output took
    43.5 us to settle within 1 LSB (power_up, ss_hot, tree of 92322ed), in
    two long parts of about 20 us each. While PG slews to its working level,
    the V-to-I pair's tail node rests on OV, because XV1B is in triode, so
    the VREF side keeps about a third of the 1 uA tail and its mirror takes
    the same again out of OV. Only about 0.3 uA charges the 24 pF Miller
    capacitor, and PG falls at 0.012 V/us (a scratch copy of the power_up
    deck with PG, OV, TV, O1, G2, VB_SRC and D saved). After that, VB_SRC
    overshoots its end level by 4.6 mV while the trim is still off, D leaves
    its start-up clamp and crosses rb82 near 29 us, and O1 then settles with
    the VB_SRC loop's time constant of about 5 us. The VB_CAS buffer and the
    output amplifier are not on the critical path. Attempt 1 was the W 4.0
    unit of notes 54 and 57, which gave 40.6 us at ss_hot.
61. **Power-up, attempt 2: a start-up boost on the V-to-I tail.** A
    PMOS on VBP adds about 4 uA to the V-to-I tail through a switch, held on
    until one mirror unit on PG carries more than about 1 uA taken from
    IBIAS (about 60 % of Iu at ss_hot). On the tree of 92322ed power_up fell
    from 43.5 to 32.7 us at ss_hot and from 19.8 to 17.8 us at ff_cold, and
    noise at tt was unchanged (1161.7 nV/rtHz, 686.3 uV at code 1023), but
    the V-to-I loop's margin at ff_cold fell from 64.0 to 62.5 deg
    (stability, ff_cold), because the sense unit adds 5 % to PG's gate
    load. It was not kept.
62. **Power-up, attempt 3: the boost sensed on NU, kept.** The detector
    moved to NU: an nfet_01v8 W 8 L 8 like one of the sink diodes, so it
    carries Iu, against about 1 uA from VBP, and the switch is an
    nfet_01v8_lvt from the boost source into TV. No node of the V-to-I loop
    carries new load. With the W 4.0 source unit (note 57) power_up took
    31.6 us at ss_hot and 16.9 us at ff_cold (power_up), the margins were
    unchanged at 63.0 deg (amplifier) and 64.0 deg (V-to-I) at ff_cold and
    79.3 and 72.2 deg at ss_hot (stability), and noise at tt, code 1023,
    stayed at 1240 nV/rtHz and 743 uV (noise), each from `signoff sim` on
    the tree of this note. The boost stays on only while Iu is under about
    1 uA, so a circuit whose cells ran under 60 % of their current would
    keep a 5 uA tail in the V-to-I amplifier.
63. **The carry glitch is the tap filter's own spread.** In a copy of the
    glitch deck at tt (tree of 92322ed) with the tap, the filter and the
    switching cell's currents probed, neither carry showed a fast spike. The
    falling carry's error peaked at 1.75 LSB 10 ns after the edge and
    decayed over about 150 ns, and its first 5 ns held 3 % of the area. VPF
    lagged its 15 LSB step by 604 LSB ns after a rising carry and by 427
    after a falling one, because tap 0 is the string cell's drain and sees
    16 Ru to VREF while tap 15 sees 1 Ru, and the filter's 19.6 fC passes
    through that resistance. The cell path lagged 596 and 529 LSB ns,
    because a turning-on cell delivers 14.6 fC late into SUM and a
    turning-off one 6.4 fC. The two spreads cancel in part and leave
    110 LSB ns, which no C_VP can split below about 0.11 LSB a carry. C_VP
    had been set where the rising carry nets out (0.024 LSB), so the falling
    carry carried the rest (0.201 LSB). This also explains note 52: less
    turn-on charge removes part of what offset the tap's spread.
64. **Carry glitch, attempt 2: a longer tap filter, kept.** The tap filter
    is four R_FB blocks (64 Ru) with C_VP 17.8 um square in place of two
    blocks with C_VP 23.3 um, which keeps its mean time constant and makes
    the string's resistance a smaller share of it. On the tree of 92322ed
    the rising and falling carries gave 0.075 and 0.060 LSB at tt, 0.185 and
    0.021 at ss_cold, 0.032 and 0.066 at ff_cold and 0.169 and 0.029 at
    ss_hot (glitch), and settling at ss_hot 311.7 ns (settle). With the
    W 4.0 unit and the start-up boost (the tree of this note) the glitch was
    0.064 and 0.068 LSB at tt and 0.180 and 0.025 at ss_cold, settling at
    ss_hot 353.5 ns, and noise at tt, code 1023, 1240 nV/rtHz and 743 uV
    (`signoff sim`, each bench at its corner). At the slow corners the
    rising carry now leads, because the mux's nfet resistance does not
    track R_FB C_LEAD; a slightly smaller C_VP would centre the corners and
    was not simulated.
65. **Fast and hot at low supply on the present tree.** With the W 4.0
    unit, the start-up boost and the longer tap filter, power_up at ff,
    1.71 V, 85 C, res and cap low gave an end level 10.4 LSB low at 80 us
    and 73.8 us to settle within 1 LSB (`signoff sim benches/crossings.toml
    power_up --corner ff_hot_low`), against 107.9 LSB low and no time
    before (note 51), and 21.2 us at ss, 1.71 V, 85 C, res and cap low. A
    copy of that deck run to 150 us showed the boost off from 20 us (its
    sense node at 0.03 V), the R_bias tap rb82 still creeping from 0.390 V
    at 60 us to 0.398 V at 150 us against VREF 82 / 85 = 0.401 V, and the
    replica drain D at 0.467 V with O1 at 0.34 V, so the V-to-I amplifier
    is slow there and the trim loop is still out of range. VOUT at 150 us
    was 9.9 LSB low. Not mended.
66. **Full-scale span: one draw past 15 LSB.** In the sign-off run of
    c6769d0 draw 15 of the offset run gave -18.0 LSB at tt and -19.1 at
    ss_cold, against the target of 15 LSB (row 20), and the other 29 draws
    stayed within -13.2 to +13.9 LSB. The span's sigma was 6.9 to 8.0 LSB
    a corner, against 4.9 to 5.9 in the run of 0f8d3d4. Copies of the 30 tt
    decks with the run's own .spiceinit (without it ngspice draws other
    values) printed V(RB), the V-to-I output that should equal VREF: its
    offset had a sigma of 1.50 mV, 3.7 LSB of span, and the rest (the PMOS
    I_ref and copy groups and the replica against the array) 5.8 LSB. In
    draw 15 RB sat 4.39 mV under VREF (-10.8 LSB, 2.9 sigma) and the rest
    gave -7.2 LSB. Meeting 15 LSB in every draw needs both terms smaller,
    a larger V-to-I pair and load and larger mirror groups; no attempt is
    made yet.
67. **Full-scale span, attempts 1 to 3.** Each attempt changed gouri_bias
    in the 30 tt decks of the offset run of c6769d0 (copied with that run's
    .spiceinit) and printed V(RB) with the span. The present circuit gave a
    span sigma of 7.02 LSB, mean -1.08, V-to-I offset sigma 1.50 mV.
    Attempt 1, the V-to-I pair at twice the area (W 148 L 1.5, four
    fingers) and its load at W 2.5 L 20 (first drawn at L 22.6, which no nfet_01v8 model bin covers, so every deck stopped on a missing model): the offset sigma fell only to
    1.35 mV and the span's rest stayed at 5.8 LSB, while the load no longer
    had the second stage's density, so the offset's mean moved to -2.73 mV
    and the span's to -6.8 LSB (draw 15 at -20.9). Attempt 2 added mirror
    groups at twice the area (XPR and XPC units W 22.6 L 11.3, the same
    W/L): the rest fell to 4.7 LSB, with the same shifted mean. Attempt 3,
    attempt 2 with the load back at W 2 L 16: span sigma 5.67 LSB, mean
    -1.56, every draw within -14.1 to +8.8 LSB (draw 15 at -14.1), V-to-I
    offset sigma 1.33 mV. A sigma from 30 draws carries about 13 % of its
    own, and the draws change with the netlist, so the gain is indicative.
    Attempt 3 doubles the gate load on PG and was run at tt only; its
    stability, power_up, noise and the other corners were not run, so it is
    not in the product.

## The model, the logic's bench and flow, the long records

Model figures name the command bench and corner (`signoff sim signoff/gouri.toml
model_check --corner CORNER` on the tree at that note) or the long record.

68. **The model's first block decks printed six digits.** ngspice's `echo`
    of a vector keeps six significant digits. The string's tap voltages
    then gave each unit's resistance to 0.1 % (units read 499.57 and
    500.00 ohm where every unit is the same), and the current difference
    of a cell between drains at 0.400 and 0.4147 V, about 70 pA on
    1.96 uA, came out to 15 %, which is the whole Ro term. Fix: the
    decks form every difference inside ngspice (one dc sweep holds both
    drain levels) and `print` it with ten digits. The same decks first
    tested the plot name after `op` the wrong way round and reported a
    good operating point as failed; that test now matches the carries
    deck's.
69. **The amplifier deck ran VOUT into the rail at ss_hot.** The sink on
    SUM was swept to 150 uA, which with R_FB at its high-resistance
    corner asks for 1.8 V; VOUT stopped at 1.62 V and fell, so the
    error curve was not a function of VOUT (model_mc, ss_hot). Fix: the
    sweep goes to 200 uA, the model keeps it up to VOUT 1.5 V and fails
    unless it passes 1.41 V, the top of the code range.
70. **The INL bow of the carries bench is not the transfer's.** The
    carries bench turns the 63 carry errors into an INL by assuming
    uniform string steps, which gave 0.405 LSB at ss_hot (carry-target).
    The output equation shows why that overstates it: the Ro term that
    shortens carry j (the j - 1 cells already on lose 15 LSB of drain
    voltage) also lengthens every string step of segment j by 1/15 of
    that, because SUM follows the tap up again. The loss is paid back
    inside its own segment, so the nominal transfer has a sawtooth of
    the carry's size, not a bow. The model, with its terms from the
    block decks, puts the nominal peak INL at 0.033 LSB at tt and
    0.044 LSB at ss_hot, and its carries agree with the carries bench's
    within 0.0012 and 0.0030 LSB (model_check blocks at tt and ss_hot,
    tree of 2d580c5, against the carries of the sign-off run of c6769d0,
    whose circuit is the same). The full-code ramps measure the
    transfer itself (the record of the full-code ramps). The carries
    bench's bow figure is kept as printed and named for what it assumes.
71. **The third known result misses, as the planning arithmetic said.**
    At the matching rule's sizing (eps 2^-8, delta 2^-4), 2000 draws of
    the output equation give an INL sigma 1.53 times larger when eps
    doubles and 1.99 times larger when delta doubles, against the
    specified at least 1.7 and at most 1.3 (the model's pytest). The
    resistor term is the larger there (4348 eps^2 + 30 delta^2 = 0.066
    + 0.117 LSB^2 by the article's Table 1). The case stays as written,
    marked as an expected failure that fails the run if it ever passes;
    the model is not tuned to it. The other two known results hold: with
    k = 0 the pooled DNL sigma is 0.999 eps and the INL sigma 16.03 eps
    (0.5 sqrt(1024) eps = 16 eps); from k/m 4/6 to 8/2 at sigmas of
    0.02 the largest DNL sigma grows from 0.46 to 7.3 LSB and the INL
    sigma from 1.26 to 5.17 LSB.
72. **Every whole-core operating point first tried a direct solve that
    never converges.** The carries, offset and noise benches spend a
    third of each operating point on ngspice's direct Newton attempt
    before gmin stepping, which is how every point of the whole core
    converges (note 59). With `.option noopiter` four carries points at
    ss_hot took 31 s against 48 s in scratch copies of the carries deck
    on a loaded machine, and VOUT agreed to 1e-11 V at each point; noise
    at tt (612.53 and 1240.38 nV/rtHz, 368.67 and 743.20 uV) and offset
    draws 1 and 2 at tt (span -0.474 and -6.554 LSB) repeat the sign-off
    run of c6769d0. Fix: the three benches skip the direct attempt. The
    model_check bench, which runs the carries deck again, gains the same.
73. **The carry target closes on the ss_hot ramp.** The full-code ramp
    at ss_hot (make ramps, commit fddad68, second run; the first was
    cut off by a restart of the machine) gives a peak DNL of -0.019 LSB
    at code 864 and a peak INL of -0.036 LSB at code 1010, against the
    model's nominal 0.044 LSB there; tt, ss_cold and ff_cold give at
    most 0.027 LSB (the record of the full-code ramps). With every
    carry within 0.95 to 1.05 LSB (carries, sign-off run of 52d86da),
    the carry target's two parts hold at every corner in the transfer,
    and carry-target leaves the pending list. The carries bench's bow
    of 0.405 LSB at ss_hot stays printed as that bench's figure, which
    assumes uniform string steps (note 70).
77. **The logic left reset in the slow mode under d_cosim.** In a
    scratch transient of the logic's bench fixture alone, with RST_N low
    from time 0, FAST read low through reset and never fell. Verilator
    starts every signal at 0 and runs `negedge RST_N` only on a change,
    so the reset branch never ran and FAST and the count kept 0. T and S
    also reset to 0, which is why the fault did not show before. Fix:
    `make cosim` passes `--x-initial-edge` to Verilator, which makes the
    first evaluation an edge. It goes after `--`, because ngspice takes
    it as its own option otherwise and Verilator never sees it. d_cosim
    also holds every output low at the operating point, before its first
    time step, so FAST leaves the wrapper inverted and the fixture turns
    it back. The operating point then has the fast mode that reset sets.
    In the same scratch transient at tt, FAST falls at 66.0 us with the
    whole count (the 128th edge from 2.5 us).

## Operating points and the bias at the crossings

74. **Two loops stall the whole core's direct solve.** Each block was
    replaced in turn by an ideal stand-in in scratch copies of the offset
    deck at tt, code 512 (tree of c1e5694, the sign-off run's .spiceinit).
    With gouri_drv, gouri_amp or gouri_bias alone made ideal the direct
    Newton solve still failed. With the amplifier and the bias both ideal
    it converged, with the real drivers. Inside gouri_bias, holding
    VB_SRC or G2 with an ideal source made it converge, and holding PG or
    VB_CAS did not. Removing the start-up boost, the D clamp or the O1
    floor clamp changed nothing. So the VB_SRC trim loop and the output
    amplifier's loop each stall Newton. Neither has two solutions: a
    nodeset of the corner's own solution on the loops' nodes makes every
    point solve directly. The same nodeset taken from tt failed at
    ss_cold, a rounded set failed at every corner, and a dc sweep that
    starts each point from the last one still fell back to gmin stepping
    (KLU, `itl2=400`). Fix: the carries bench keeps its nodesets in
    parameters, writes each point's solution on 30 loop nodes into them
    and resets the circuit, so each point starts from its neighbour's
    held solution. At tt the 128 points then need no gmin stepping. At
    the default reltol every step came out 0.0055 to 0.0089 LSB short,
    because a seeded point stops within the tolerance on its seed's side;
    with `reltol=1e-6` the seeded and the gmin-stepped points agree to
    nine digits, and the 63 steps matched the old deck's to 1e-6 LSB on
    the same circuit. Set for the whole deck, that tolerance stalled one point
    at ff_cold (code 479, seeded from 464): dynamic and true gmin
    stepping and source stepping failed, and ngspice's transient
    operating point ran for over 30 minutes (the clean-clone run of
    1f897c7, stopped). So each point is solved twice, first at the
    default tolerance from its neighbour's seeds, then at 1e-6 from its
    own solution. At tt the bench then took 8.9 min against 20.0, its
    steps within 1.7e-5 LSB of the old deck's on the circuit before the
    V-to-I mend, and at ff_cold every point converged (carries, tree of
    this note). At ss_cold about one solve in two still falls back to
    gmin stepping. One point with gmin stepping took about 6 s with KLU and 10 s with the default
    solver, a seeded point about 1.3 s with its reset. Every bench
    without `.noise` now uses KLU (power at tt: 67 s against 92 s, the
    same figures). The trim loop leaves in the bias's second version; the
    cause inside it (the class-AB follower's weak-inversion pair is the
    likely part) was not traced further.
75. **The V-to-I pair in triode when hot.** At ff, 1.71 V, 85 C with res
    and cap low, operating points of the whole core (copies of the offset
    deck at code 512, tree of c1e5694) held RB 3.3 mV under VREF. The lvt
    pair XV1A/XV1B had its bulk on its own tail TV. Hot, its threshold
    fell to 0.26 V, so TV sat at 0.689 V, 8 mV above the pair's drains,
    which the NMOS load held at its own Vgs of 0.681 V. Both devices were
    in triode (Vds 8 mV against a Vdsat of 90 mV, gds 60 uS against gm
    6 uS), the loop's gain at 1 Hz fell from 73 to 40 dB and its
    crossover from 188 to 15 kHz, and at power-up rb82 crept from 0.390 V
    at 60 us to 0.398 V at 150 us. The same squeeze left the pair 14 mV
    inside saturation at tt (RB 0.13 mV low) and in triode at ss_hot
    (0.36 mV low). The tail, the second stage and the mirror stayed
    saturated, the start-up boost was off, and the D clamp's 0.1 uA
    leakage at 85 C goes into the replica's drain, not RB. Fix: the pair's
    bulk on VDD. The body effect raises its threshold to 0.49 V and leaves
    38 mV above Vdsat at the crossing (140 to 330 mV elsewhere), the tail
    keeps at least 0.38 V, and the loop's gain at 1 Hz is 78.9 dB at the
    crossing and 91.5 to 96.9 dB elsewhere. RB is within 0.05 mV of VREF
    at the four corners and the four crossings of `benches/crossings.toml`
    (bias), and in a 150 us copy of the power_up deck at the crossing rb82
    is within 0.1 mV of its end level from 7.6 us.
76. **The saturated pair cost the V-to-I its margin at res low.** With its
    gain restored, the nulling resistor, sized near 1/gm of the second
    stage, left a right-half-plane zero when the resistors ran low. The
    V-to-I loop's margin was 51.2 deg at ss, 1.71 V, 85 C with res and
    cap low (ss_passives_low) and 55.9 deg at ss_cold_passives_low
    (stability). A 31 pF Miller capacitor alone gave 57.6 deg and was not
    kept. XRC at 40, 43 and 45 um gave lowest margins of 66.1, 69.9 and
    67.3 deg; at 45 um the zero sat low enough at res high to move the
    crossover out to 0.92 MHz. Fix: XRC at 43 um, about 1.5/gm. The
    V-to-I margin is then 69.9 to 92.5 deg at the corners and crossings,
    against 56.8 to 86.1 before the change, and the output amplifier's
    and the other bias loops' margins are unchanged. power_up took 22.0,
    25.2, 28.8 and 16.2 us at tt, ss_cold, ss_hot and ff_cold (23.4,
    25.1, 31.6 and 16.9 before) and 16.5 us at the fast, hot, low-supply
    crossing (73.8 before, end level 5.4 LSB low against 10.4). Noise at
    tt, code 1023, fell from 1240 to 1156 nV/rtHz and from 743 to 679 uV,
    and the nominal span at ss_hot moved from -0.81 to +0.03 LSB. Each
    figure is from `signoff sim`, at the crossings through
    `benches/crossings.toml`, on the tree of this note. The span at the
    fast, hot, low-supply crossing is still 11.4 LSB short: the VB_SRC
    trim is at the end of its range there (O1 65 mV under its floor
    clamp, the replica drain 62 mV above rb82), and at tt, 1.71 V, 85 C
    O1 keeps only 28 mV (bias). That loop is replaced in the bias's
    second version.

## The VB_SRC loop, second version

Figures from scratch copies of the cells bench (gouri_bias with the 64-cell
array at 0.400 V, every cell on, Tian probe at the replica's gate filter, a
supply ramp with FAST high for 60 us) unless a bench is named.

78. **Attenuating after D costs balance for every millivolt of offset.**
    The loop's gain bandwidth is G_s A_f gain / C: with G_s of 85 to
    140 uS a 5 kHz crossover needs about 1.35 nF of effective capacitance.
    Any flat attenuation after the replica drain turns the offset of what
    follows into balance error, V_os / R_D with a resistor R_D on D, and
    any DC current into the integrating node into an error multiplied by
    1 / (Gm R_D). Fix: R_D from D to the 82/85 tap of a resistor string
    (0.28 Mohm, G_s R_D of 24 to 39, 1 mV of offset is 3.6 nA of the
    replica's 10 uA; note 88 for the string and the value), an integrating
    node G2 that carries only gates, and a level shift to the PMOS half
    through a replica follower whose drain is on VDD, so G2 carries no
    DC current.
79. **Switching the transconductor's tail kicked the balance.** With the
    fast mode made by 1 uA more tail current, the change of mode moved the
    cell current by 0.2 % (2 LSB at full scale) with a 25 us tail at tt:
    the sink path has one mirror and the source path two, so they let go
    of their charge at different rates when the bias falls. Fix: the
    tail stays at 0.2 uA in both modes and the output units steer: one of
    twelve each way always reaches C_int, the other eleven reach it only
    in fast mode and dump to the rails in slow mode. The step fell to
    under 1e-4 of the cell current.
80. **NMOS steering switches at 1.28 V.** An NMOS pass device with its
    gate at VDD dropped 0.24 V at G2 and its resistance cost the fast
    loop its margin (44 deg). Fix: transmission gates onto C_int, whose
    halves' charges also cancel, and L 0.5 rather than 2 for a quarter
    of the channel charge.
81. **Mirror poles in the fast loop.** Twelve-unit diodes of W 2 L 8 at
    0.1 uA a side put two poles near 190 kHz in the source path: 44 deg at
    69 kHz. Fix: W 1 L 4 units, 61 deg.
82. **The lvt clamp leaked 1 nA at ss_hot.** The start-up clamp on D,
    gated from rb60, conducted 0.98 nA in fast mode at ss_hot, which moved
    the balance by 0.75 mV of D between the modes. Fix: a regular-threshold
    PMOS, gated from rb20 (0.4 pA), and a switch that cuts it in slow
    mode.
83. **Degeneration multiplied the mirrors' offset.** A 548 kohm
    degeneration (for a wider linear range and faster slewing near the
    end of start-up) raised D's systematic offset from 2.3 to 9.4 mV at
    ss_hot and the change of mode to 2.4 mV, because each mirror's
    imbalance now divides by the smaller gm. Reverted.
84. **The level shift outweighed everything on VB_SRC.** With G2 quiet,
    VB_SRC carried 35.7 nV/rtHz at 100 kHz at tt, 88 % of it from the
    level shift that biases the PMOS half (the sink 25 nV, the IBIAS
    diode 21 nV, the replica follower and diodes 13 nV), which reaches
    VB_SRC half and half with the NMOS half. 40 pF from G2 to G2P left its
    pole near 330 kHz. Fix: 2 Mohm between the shift's output and G2P,
    with the 40 pF to G2, a 2 kHz pole; fast mode shorts the resistor so
    that G2P starts with G2, and a half-size dummy takes back the switch's
    charge. VB_SRC then carries 4.3 nV/rtHz at tt and 4.7 at ss_hot.
85. **The level shift's sink in triode at ss_cold, attempts 1 to 3.** G2P
    sits near 0.15 V at ss_cold, and the sink at IBIAS's density
    (attempt 1) kept -30 mV above its Vdsat (bias). Attempt 2, its own
    diode at an eighth of IBIAS's density: 84 mV. Attempt 3, kept: a
    32nd of IBIAS's density, 97.6 mV, still short of the 100 mV target
    at ss_cold (pending, bias_loop_margin). In weak inversion the sink's
    Vdsat no longer falls with its density; a wider PMOS half would lower
    G2P's need but was not tried.
86. **A change of mode at the first clock left a tail.** settle, glitch,
    ramp and power left reset into a preset copy of the logic in the
    d_cosim wrapper, whose count started at its end, so FAST fell at the
    first clock edge and the change's charge left VB_SRC
    13 uV off 3 us after a full-scale step at ss_hot and the rise at
    402 ns (settle). Fix: with fast_fixed the fixture holds FAST at the
    bench's parameter from the operating point on, so these benches never
    change mode, and the preset copy left the wrapper, with the logic's
    count-start parameter. The rise then takes 381 ns and VB_SRC is
    within 0.3 uV at 3 us.
87. **Power-up, attempts 1 to 4: the slew path.** Near the end of
    start-up the transconductor's 0.2 uA, with C_int of about 105 pF,
    moves G2 at about 2 mV/us, so the last tens of mV of G2 set the
    start-up time, in both directions: the clamp's slew overshoots at the
    fast corners and stops early at ss_cold. Attempt 1 (lvt clamp on rb60,
    2:3 mirror): about 23 us at tt, but the 1 nA leakage of note 82.
    Attempt 2 (regular clamp on rb60): 36.1 us at ss_hot and 69.1 us at
    ss_cold, whose clamp barely opens with D at 1.47 V. Attempt 3 (rb40):
    31.7, 54.4 and 30.0 us at ss_hot, ss_cold and ff_cold. Attempt 4
    (rb20, 1:3 mirror, kept): 23.6, 34.2 and 23.4 us, with overshoots of
    15 to 23 % of the cell current at ss_hot and ff_cold. Each time is the
    last exit from 1/512 of the end current in the scratch supply ramp.
    The 25 us target is missed at ss_cold (pending, power_up_target); a
    wider linear range needs cascoded mirrors first (note 83). On the
    tree of note 88 the power_up bench, with the logic's whole count,
    gives 21.6, 35.6, 17.6 and 28.0 us at tt, ss_cold, ss_hot and ff_cold
    and 20.5 us at the fast, hot, low-supply crossing, and the change of
    mode moves VOUT by 0.003 to 0.018 LSB.
88. **R_D into R_bias closed a second V-to-I path.** With R_D returning to
    rb82, the copy's current into D flowed through R_D into R_bias above
    the VB_SRC loop's crossover, so R_bias carried two mirror groups'
    signal and the V-to-I's loop gain doubled: 47.1 deg at ss_cold and
    60.5 at ss_passives_low (stability), against 80.9 and 69.9 before.
    Eight PMOS units of gate load on PG, in place of those that left,
    made it 46.4 and 53.8. Fix: R_D and the transconductor's reference go
    to rr82, the 82/85 tap of a copy of R_bias fed by its own five mirror
    units, so no loop current reaches R_bias. The copy matches R_bias in
    units and current, so the balance is unchanged (bias). Without the
    V-to-I's correction the VB_SRC loop's gain rose by about 1.8 (slow
    crossover 12.6 kHz, fast 125 kHz with 35.5 deg at ss_cold), so R_D
    went from 0.5 to 0.28 Mohm, and the replica's gate filter from 44 to
    29 kohm for the fast mode's margin (52.5 to 58.7 deg at ss_cold); the
    rise at ss_hot still settles in 383.6 ns with VB_SRC 0.1 uV off at
    3 us (settle).

## Settling at the fast, hot, high-supply crossing

Figures from the settle bench at ff_cold with 85 C (ff, 1.89 V, res and cap
low: the project row settling_ff_hot_high), and from a scratch copy of it that
also records VB_CAS and SUM: before the fix on the tree of 11708ec, after it
on the commit that makes it.

89. **The full-scale rise missed 400 ns at ff, 1.89 V, 85 C.** The settle
    bench's 2 ns maximum step read the rise short: 397.9 ns, then 398.7 at 1
    ns, 400.2 at 0.5 ns and 403.0 at 0.25 ns. The slow tail crossed the band's
    edge at a shallow slope, so small errors in the waveform moved the time.
    On the rising step the 63 cascodes' drains fall from the dump level
    towards SUM, which the cells pull down to 0.195 V, and their gate-drain
    charge kicked VB_CAS down 24.0 mV, 41.5 ns after the clock edge. The
    VB_CAS buffer, a five-transistor amplifier on a 4 uA tail, brought it back
    on a time constant of about 400 ns (2.1 mV low at 400 ns and 0.45 mV at 1
    us, at a 1 ns step), and VOUT's tail followed it. The rows at the four
    corners had only the high supply or the high temperature, and the
    crossings outside CI held ff at 85 C at 1.71 V alone. Fix: the buffer at
    four times the tail current and width, at the same densities (16 uA, pair
    W 16 L 2, load W 32 L 2), so VB_CAS keeps its level, and the tail keeps
    0.105 V of headroom at ss_hot against 0.118 (stability, sign-off run of
    1dd964c). The kick is 20.3 mV at 29.5 ns and decays on about 90 ns, 0.24
    mV at 400 ns. At 0.5 ns the rise takes 328.2 ns at the crossing (328.7 at
    0.25 ns, so the bench keeps 0.5 ns) and 308.6, 300.8, 326.3 and 299.0 ns
    at tt, ss_cold, ss_hot and ff_cold, and VB_SRC is within 5 uV at 400 ns.
    The VB_CAS loop keeps 87.0 deg at ff_cold with a 2.25 MHz crossover
    (stability), power at tt is 1.340 mW (power), power-up, the mode step and
    the carries are unchanged (power_up, ss_cold and ff_cold; carries, ss_hot,
    least carry 0.953 LSB), and the carry glitch at ss_cold is 0.181 LSB
    against 0.174 (glitch). Each device keeps its instance, so the mismatch
    draws keep their order (cells, ss_hot: unit sigma 0.194 to 0.250 %, Ro 176
    to 237 Mohm).

## The CI time

The figures below come from `signoff sim` runs of the benches named, on the
commits that make each change, against the sign-off run of 1dd964c.

90. **CI ran past its two hours: operating points solved cold.** The clean-clone
    CI of dc2a842 did not finish within 7200 s; that of 1dd964c took 127 min 46 s
    on this 8-core machine, the spec check 6150 s of it. Three causes, each found
    in scratch copies of the decks with the sign-off run's start-up file:
    - The carries bench's seeds held the 30 loop nodes alone. At ss_cold every
      code 16j-1 fell back to gmin stepping, even seeded from its own solution:
      138 of 256 operating points. A nodeset of the solution on every node solved
      code 15 directly, and so did the seeds with the 126 driver outputs (ON,
      ONB), the string-mux lines (SB, SD) or VP and its filter nodes added. So
      the drivers' cross-coupled nand2 latches and the mux lines, left to the
      direct solve's first guess, are the likely stall; it was not traced
      further.
    - Under the kit's hspice compatibility (`ngbehavior=hsa`, which the sign-off
      start-up file sets), a dc sweep solves every point as a cold operating
      point; without it a sweep of the amplifier with an ideal bias current
      continues from point to point. So each of the amplifier block's 162 points took gmin
      stepping: 299 s at ss_cold, run three times a corner (model_check and both
      model_mc draws).
    - Each ac and noise run starts with its own operating point: sixteen gmin
      steppings a stability run, four a noise run, two an offset draw.

    A reset with its seeds takes about 2 s and a seeded operating point 1.3 to
    2 s, against 12 to 24 s for gmin stepping. Fix:
    `benches/common/seed_code.inc`, written by the logic-io generator, seeds each
    driver's TB, ON and ONB and each mux line at the code of the next solve; the
    carries, stability, noise and offset benches set it before each reset, and
    the last three seed each run from an operating point at its code. The
    amplifier block's sweep becomes 81 seeded operating points a level, the first
    straight to gmin stepping and the rest at reltol 1e-6 (70 nV of input error
    short at the default reltol, 0.2 nV from the cold sweep at 1e-6). The settle
    and glitch benches step the code 2.5 us sooner, since the core sits at its
    operating point from time 0. Figures: the carries at tt, ss_cold and ff_cold
    give the same 63 steps to 1e-6 LSB with 1, 1 and 10 gmin steppings (18, 138
    and 45 before); stability at ss_cold, noise at ss_cold, offset draws 1 and 2
    at ss_cold and settle at tt and at ff, 1.89 V, 85 C repeat every printed
    figure of that run. The carry glitch moves within 0.0007 LSB (0.1808 against
    0.1814 LSB at ss_cold, 0.0718 against 0.0717 at tt); the cause of that
    small move was not traced. The clean-clone CI of bf1617d took 99 min 11
    s (spec 4368 s, faults 1452 s), with the same two rows open and the four
    faults caught; carries and model_check at ff_cold (2302 and 1677 s) are the
    longest benches left.
