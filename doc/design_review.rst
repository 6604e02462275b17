GOURI: cases of the second review of the plan
==============================================

The second review read the plan (the architecture: blocks and ports, budgets,
benches) and the specification; it simulated nothing. Each case below held for
the plan as it then stood. Each entry says what was wrong, what GOURI does now,
and which run shows it. Figures are quoted only from the runs named.

1. Thermometer decoding after the register
------------------------------------------

The plan registered D[9:0] and decoded after the register. At the major carry
(code 511 to 512) D[9] and the lower bits reach the decoder at different
times, so up to 31 cells may switch to DUMP and back; each drain node's charge
then returns through R_FB, about 3 LSB averaged over a 500 ns sample. The
co-simulated logic has no gate delays, the carries are measured statically,
and no row looked at the output just after a clock edge.

Now: ``rtl/gouri_logic.sv`` decodes ahead of the register, so T[62:0] and
S[3:0] leave straight from flip-flops on one clock edge; reset still clears to
code 0. The project's own row ``carry_glitch`` (bench ``glitch``) holds the
error against the new static level, averaged over the 500 ns sample after the
edge, within 0.25 LSB on the major carry both ways, through the logic and the
transistor drivers, at every corner.

2. The VB_SRC buffer's offset moves full scale
----------------------------------------------

The plan copied the replica cell's gate voltage to the array through a buffer
outside the replica's loop. The buffer's offset then moves every unit current
by gm/I times the offset (about 2.7 % at 2 mV and 0.15 V overdrive), so full
scale moves by tens of LSB while linearity and code 0 hardly change; only code
0 was measured under mismatch.

Now: the replica cells' gates sit on the buffered VB_SRC line itself, inside
the replica's loop, so the buffer's offset is removed by the loop
(``spice/gouri_bias.spice``). The offset bench takes every mismatch draw at
code 1023 as well as at code 0; the project's own row ``full_scale_span``
holds VOUT(1023) - VOUT(0) within 20 LSB of 1023 VREF / 425, and a draw that
misses it gives no zero-code offset figure. The new row found more than the
case named: with the follower's offset inside the loop, the span still had a
sigma of 13.7 LSB at tt, from the V-to-I pair's offset and the PMOS mirror's
mismatch; both were enlarged (111 um^2 a pair device, W 16 L 8 mirror units).

3. The bias-line buffers are feedback loops
-------------------------------------------

The plan's stability bench covered the output amplifier and the V-to-I loop
only, while VB_SRC and VB_CAS are driven by buffers that are themselves loops,
with about 80 pF of array gate load; a buffer with little margin could ring
and still settle, and the bias phase-margin row would not see it.

Now: every loop of ``gouri_bias`` carries its own loop-gain probe, and the
stability bench prints ``bias_pm_deg`` once for each loop (the V-to-I loop,
the VB_SRC replica loop and the VB_CAS buffer's loop), each with the whole
core as its load at code 1023, so the row ``bias_phase_margin`` binds on the
lowest.
