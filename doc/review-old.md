# GOURI review table

Each finding of the design review of the architecture (R1 to R10), the run or
test that shows it, and its status today. "Sign-off run" is the whole
`signoff run signoff/gouri.toml` made by `.ci/run` (`make test`) on a clean
clone of commit 8a1144b on 2026-12-22; its figures are in that run's
`build/signoff/gouri/spec/values.csv`. Nothing here was simulated outside that
run unless it says so.

| finding | what GOURI does | run or test that shows it | status |
|---|---|---|---|
| R1. A full-scale rising step kicks the cell bias | VB_SRC is driven by a class-AB follower (about 4 mS) inside the replica's loop, VB_CAS by a unity-gain buffer with 12 pF; the string cell shares both lines; the replica's source gates take VB_SRC through a 0.75 us filter and its cascode gates take VC0, the VB_CAS reference, through another, so a kick does not reach the slow loop (design notes 25, 33, 37) | settle at every corner: time_ns (the last exit from 0.5 LSB over a 4 us window) and vbsrc_err_uv, VB_SRC's error 400 ns after the rising edge | closed: rise 217 to 334 ns, fall 153 to 217 ns (row 400 ns); VB_SRC 1.5 to 2.8 uV off at 400 ns (budget 50 uV) |
| R2. The class-A output stage is starved at code 1023 | output source of 500 uA (10 x 10 fingers of regular-Vt PMOS), cascoded lvt pair | stability at codes 0, 512 and 1023, every corner (amp_pm_deg, amp_ugf_mhz_code*, amp_a0_db_code*) | phase margin 64.7 to 92.3 degrees over the corners and codes (row 55, target 60), unity gain 9.0 MHz at ss_hot, code 1023 (target 8); the 74 dB A0 target is missed at ss_hot, 1.4 V (71.8 dB, amp_a0_db_code1023): open, pending amp-gain-target |
| R3. A plain PMOS input pair cannot sit at 0.40 V | pfet_01v8_lvt pairs in the output amplifier and in the V-to-I; the replica amplifier A2 is lvt too, the VB_CAS buffer has an nfet_01v8_lvt pair | stability prints each tail's Vds - Vdsat (tail_headroom_amp_v, _vi_v, _a2_v, _cas_v) at every corner; every row runs at ss_cold | closed: the output amplifier's tail keeps 0.286 V above Vdsat at ss_cold, the V-to-I's 0.512 V; every row holds at ss_cold |
| R4. Current matching sized at the typical overdrive | 224 um^2 of source gate a cell (4 units W 2.8 L 20) | cells, 4 mismatch draws at each of the four corners (unit_sigma); the error budget lists eps per corner | row met: 0.201 to 0.319 % over 16 draws (row 0.4 %); the 0.30 % target is missed by 2 of 4 draws at ss_cold (0.314 %) and ff_cold (0.319 %): the sizing keeps its margin to the row, not to the target (pending eps-target) |
| R5. The power-up row read as an accuracy test | power_up times the last exit from 1 LSB about the run's end level, and prints no figure if the end level is more than 20 LSB from 0.400 V + 512 VREF / 425 | power_up at every corner (time_us, end_err_lsb) | closed: 19.6 to 46.3 us (row 50 us; 46.3 at ss_hot is the thinnest margin), end levels within 1.63 LSB of the ideal |
| R6. The noise budget left out the bias chain | the output noise is taken with every source of the core, bias chain included | stability prints noise_nv_1023, VOUT's noise density at 100 kHz, code 1023, at every corner | open, not met: 1443 to 1817 nV/rtHz against 150 (pending noise-budget; design notes, VB_SRC noise) |
| R7. SUM's capacitance grows with code | a 3 pF lead capacitor across R_FB, sized at code 1023; a tap filter of the same time constant keeps the carries clean (design note 34) | stability at code 1023, every corner; settle and glitch re-check the step response | closed: phase margin at code 1023 is 64.7 (ff_cold) to 84.0 degrees; settling and the carry glitch hold with the 3 pF lead capacitor |
| R8. C-only extraction cannot see rail resistance | not built: the drawn array comes in a later issue | none yet (pending: iarray-layout) | open, not built |
| R9. The sign-off run must fit 30 minutes | offset is two operating points a draw; the Miller-capacitor fault reruns the stability bench, not a transient | `.ci/run` prints its total time | closed: the whole CI run took 21 min 30 s on this machine (8 cores) |
| R10. One known result of the model's tests contradicts the output equation | not built: the model comes in a later issue | none yet (pending: model, model_mc) | open, not built |

The second review of the plan (three cases) is entered in
`doc/design_review.rst`.
