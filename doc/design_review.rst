GOURI design review
===================

Each failing case found by the reviews of the architecture, with its severity,
the fix or the reason for none, and the test or run that covers it. R1 to R10
come from the review of the first architecture, D1 to D3 from the review of its
second version, R11 to R21 from the review of the first whole-circuit run, R22
to R30 from the review after every row of the specification was met, and R31
from a settle run at the fast, hot, high-supply crossing.
Severity is high where a row of the specification would fail, medium where a
budget or target would, and low where only the evidence was missing.
"Sign-off run" is ``signoff run signoff/gouri.toml`` made by ``.ci/run`` on a
clean clone of the commit named in the README's results.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - case
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - R1
     - a full-scale rising step drives every cell into triode and kicks VB_SRC
     - high
     - class-AB follower on VB_SRC inside the replica loop, buffered VB_CAS; the replica's gates are filtered from the kick
     - settle at every corner (time_ns, vbsrc_err_uv, vbsrc_err_3us_uv)
   * - R2
     - the class-A output stage is starved at code 1023, ff_cold
     - high
     - 500 uA output source; A0 measured over the span
     - stability at codes 0, 512, 1023 (amp_pm_deg, amp_a0_db_code*)
   * - R3
     - a plain PMOS pair has no tail headroom at a 0.40 V input
     - high
     - pfet_01v8_lvt pairs in the output amplifier and the V-to-I
     - stability (tail_headroom_*), every row at ss_cold
   * - R4
     - current matching sized at the typical overdrive
     - high
     - 320 um^2 of source gate a cell, sized at the cold overdrive
     - cells on the extracted array, four draws a corner (unit_sigma)
   * - R5
     - the power-up row read as an accuracy test
     - medium
     - time to stay within 1 LSB of the end level; no figure if the end level misses by 20 LSB
     - power_up at every corner
   * - R6
     - the noise budget left out the bias chain
     - medium
     - every source of the core counts in .noise
     - noise at codes 512 and 1023 (noise_density, noise_total)
   * - R7
     - the summing node's capacitance grows with code
     - high
     - 3 pF lead capacitor across R_FB, tap filter of the same time constant
     - stability at code 1023; settle; glitch
   * - R8
     - a capacitance-only extraction cannot see source-rail resistance
     - medium
     - met3 VSS plane fed at the array's centroid; the layout script prints the largest rail difference
     - ``make layout`` (rail figure); error budget, rail resistance
   * - R9
     - the sign-off run must fit 30 minutes
     - low
     - offset as operating points, the Miller fault on the stability bench
     - ``.ci/run`` prints its total time
   * - R10
     - the model's third known result contradicts the output equation
     - medium
     - the case is kept as written; it misses as the arithmetic said (1.53 and 1.99 from 2000 draws) and stands as a listed miss, marked as an expected failure (design notes, 71; pending)
     - the model's pytest, ``tests/test_model.py`` (test_rule_sizing_eps_outweighs_delta)
   * - D1
     - decoding after the register lets up to 31 cells glitch at the major carry
     - high
     - the decoders sit ahead of the register
     - glitch at every corner (carry_glitch)
   * - D2
     - the VB_SRC buffer's offset moves the full scale
     - high
     - the replica's gates sit on the buffered line, inside its loop
     - offset with 30 draws a corner (full_scale_span)
   * - D3
     - the bias-line buffers are loops with no margin shown
     - medium
     - a probe in every bias loop
     - stability (bias_pm_deg for each loop)
   * - R11
     - output noise costs about 1.7 effective bits
     - high
     - the class-AB follower's sink branch at a lower gm/I: 1642 to 1160 nV/rtHz at tt, code 1023 (design notes, 49); not met, the noise rows stand in the pending list; the slow trim loop with a counted start-up is not built
     - noise at every corner; power_up
   * - R12
     - every carry is short, most at ss_hot, and bows the INL (by the review's arithmetic, which assumes uniform string steps)
     - high
     - cascoded NMOS mirror in the output amplifier: CMRR 84.6 to 94.5 dB at tt, ss_cold and ff_cold (carries), 76.4 dB at ss_hot (the amplifier's scratch deck of the core); the Ro target stays open (pending ro-target). The carry target is met by the transfer: every carry is within 0.95 to 1.05 LSB, and the bow that the carries bench prints (0.405 LSB at ss_hot, assuming uniform string steps) does not reach the transfer, because the Ro term is paid back inside each segment; the full-code ramps give a peak INL of at most 0.036 LSB (ss_hot) and the model 0.044 LSB at ss_hot (design notes, 70 and 73)
     - carries (step_lsb, cmrr_db, inl_bow_lsb), cells (ro_mohm); model_check at every corner (carry_diff_lsb), whose model takes the cells' Ro from ``benches/model/array.sp`` and the amplifier's gain and CMRR from ``benches/model/amp.sp`` at the same corner; ``make ramps`` for the INL itself (design notes, 70)
   * - R13
     - ideal probe sources inside the product netlists
     - medium
     - probes only in the bench copy ``build/probed/gouri_core.spice``, written by ``benches/common/gen_probed.py``
     - ``make check-netlists`` (no V, I, B, E, F, G or H element in spice/)
   * - R14
     - the drivers see ideal edges from the bridges
     - medium
     - a sky130_fd_sc_hd__buf_1 between each bridge and its driver in the transient benches; the operating-point benches have no logic and no edge
     - glitch and settle
   * - R15
     - three limits within 10 % at ss_hot, crossings not run
     - medium
     - crossings run once (error budget, crossings); fast and hot at low supply fails and stands in the pending list; the carry glitch lies in the tap filter's spread and a longer filter met its target (design notes, 63 and 64); a start-up boost of the V-to-I tail took power_up at ss_hot from 43.5 to 31.6 us (design notes, 60 to 62)
     - crossing table in the error budget; power_up, glitch, offset
   * - R16
     - a resistor between the VB_SRC buffer and the array undoes R1
     - high
     - the buffer stays at the array; filtering goes ahead of it
     - settle (vbsrc_err_uv at 400 ns and at 3 us)
   * - R17
     - a filter pole inside the fast trim loop leaves it no margin
     - high
     - no filter inside the trim loop: the noise change sits in the follower's bias branch; VB_SRC loop margin 69.6 to 74.6 deg
     - stability (bias_pm_deg_src)
   * - R18
     - no detector can tell when a slow loop may take over
     - medium
     - no slow mode is built, so no count is needed yet; it would join the logic with the slow trim loop
     - power_up
   * - R19
     - the carry budget did not add up
     - medium
     - a signed sum a corner in the error budget
     - carries (cmrr_term_lsb_j63, carry_error_sum_lsb)
   * - R20
     - Ro of 250 Mohm has little headroom at ss_hot
     - medium
     - three attempts in the design notes; the folded W 16 L 1 cascode with a lower VB_CAS raised the carry glitch past its row and was taken back; the W 4.0 source unit gives 176 to 236 Mohm at ss_hot (cells, sign-off run of c6769d0), and a lower VB_CAS on it no more; target open (pending ro-target)
     - cells (ro_mohm, cas_vds_v), carries
   * - R21
     - the schematics carry no wire loads
     - medium
     - estimated capacitance on the core's long nets with the route assumed; the array is extracted
     - stability, settle and glitch at every corner
   * - R22
     - at ff, 1.71 V, 85 C with res and cap low the span is 19 LSB short in steady state: R_bias 3.3 mV under VREF and the VB_SRC trim at the end of its range
     - high
     - the V-to-I is mended (R29), and the trim gives way to one integrating loop whose integrator has the whole range (design notes, 78): at the crossing the loop keeps 424 mV from its range ends and the nominal span is -0.70 LSB (sign-off run of b8b68bf)
     - bias at every corner and at the crossing (rbias_err_mv, loop_margin_mv, project rows bias_loop_margin and bias_loop_margin_ff_hot_low); power_up_ff_hot_low and span_ff_hot_low; ``benches/crossings.toml`` for the other crossings
   * - R23
     - output noise of 770 uV rms at ss_hot, code 1023, an 8.4-bit DAC in noise
     - medium
     - one integrating VB_SRC loop crossing over near 6 kHz in operation filters the reference chain, and a 2 kHz filter quiets the level shift after the integrator: 102.9 nV/rtHz and 125.5 uV at ss_hot, code 1023 (noise, sign-off run of b8b68bf), against 1448 and 770
     - noise at codes 512 and 1023, every corner, with the fixture's slow mode (noise_density, noise_total)
   * - R24
     - the period-averaged output of a near-full-scale tone has a second harmonic at -59 dBc, because rising steps drive the cells into triode and falling ones do not
     - medium
     - open: the output amplifier's second version and the model's dynamic term
     - none yet; a transistor sine record and settle's SUM excursion are planned with the amplifier
   * - R25
     - no whole-core operating point converges by a direct solve, so the carries bench set 50 to 62 minutes of CI
     - low
     - the VB_SRC trim loop and the output amplifier's loop each stall Newton (design notes, 74); the carries bench seeds each point with its neighbour's solution through nodesets and solves with KLU at reltol 1e-6, and every bench without ``.noise`` uses KLU
     - carries (3.9 min at tt against 20.0, the same steps to 1e-6 LSB); ``.ci/run`` prints each bench's wall time
   * - R26
     - a 5 kHz loop that integrates straight onto the follower's gate needs nanofarads
     - high
     - R_D on the replica drain gives a flat first stage, and a 0.2 uA weak-inversion transconductor integrates onto about 100 pF; fast mode steers eleven more of its twelve output units onto C_int, so its bias never changes, and a clamp on D slews G2 in fast mode only (design notes, 78 to 82 and 87)
     - stability in both modes (bias_pm_deg_src, bias_pm_deg_fast, bias_fast_ratio); power_up with the whole count (power_up, power_up_target, mode_step)
   * - R27
     - noise entering after the integrator, such as the class-AB follower's other bias, is not filtered
     - medium
     - the level shift that biases the follower's PMOS half reaches its gate through 2 Mohm and 40 pF to G2, shorted in fast mode; VB_SRC's noise is budgeted by source in the error budget, 4.3 nV/rtHz at tt against 10 (design notes, 84)
     - .noise of VB_SRC by device in a copy of the cells bench (error budget, the VB_SRC loop); noise
   * - R28
     - holding SUM within 50 mV by the amplifier alone needs 130 to 156 MHz and about 1.1 mW
     - medium
     - open: the output amplifier's second version keeps the cascodes saturated by other means, or the model carries the triode
     - none yet (settle with SUM's excursion and the cascodes' Vds)
   * - R29
     - the V-to-I holds R_bias 3.3 mV low at the crossing and creeps for tens of us; the start-up boost senses NU, which leaves with the class-AB sink branch
     - high
     - the V-to-I pair's bulk moves to VDD, so it stays saturated when hot, and its nulling resistor grows to 43 um, so the loop's zero leads at every res corner: RB within 0.05 mV of VREF at every corner and crossing, power_up 16.5 us at the crossing against 73.8 (design notes, 75 and 76); the boost now senses VD0, the VB_CAS reference's diode, because NU left with the sink branch
     - bias at every corner (rbias_err_mv); ``benches/crossings.toml`` at four crossings; stability (bias_pm_deg); power_up_ff_hot_low
   * - R30
     - the benches would judge the fast mode of a counted start-up
     - medium
     - the logic drives FAST for 128 CLK periods after RST_N; the static fixture drives FAST from the parameter fast (slow by default, fast in stability's second pass), benches that start from an operating point hold it there (fast_fixed), and power_up alone runs the whole count and ends over 100 us after it (design notes, 77 and 86)
     - noise and stability in their modes; power_up (fast_off_us, mode_step_lsb); logic_tb with the count, its reset state and a reset in the middle of the count; the fault fast_count_short
   * - R31
     - the full-scale rise at ff, 1.89 V, 85 C took 400.2 ns: VB_CAS's kick recovered on about 400 ns
     - high
     - VB_CAS buffer at four times the current and width (design notes, 89)
     - settle at that crossing (settling_ff_hot_high)
