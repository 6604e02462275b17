GOURI bias: R_bias against VREF, the VB_SRC loop's balance and its distance from its range ends
* one operating point at code 512 with the drives held static (STATIC high, RST_N low)
.include benches/common/dut.inc
.include benches/common/static.inc
.include spice/gouri_core.spice
Vdd VDD 0 {vdd}
Vcode CODE 0 512
Vclk CLK 0 0
Vrst RST_N 0 0
Vstatic STATIC 0 {vdd}
* a cold direct newton solve of the whole core fails (design notes, 74)
.option noopiter klu
.control
set num_threads=1
set prev = "$curplot"
op
strcmp same "$curplot" "$prev"
if $same = 0
  echo "rbias_err_mv = nan"
  echo "rb82_err_mv = nan"
  echo "g2_high_margin_mv = nan"
  echo "g2p_sink_margin_mv = nan"
  echo "tail_margin_mv = nan"
  echo "loop_margin_mv = nan"
  echo "replica_d_err_mv = nan"
else
  let vr = v(vref)
  let e = (v(xcore.xbias.rb) - vr) * 1000
  echo "rbias_err_mv = $&e"
  let e = (v(xcore.xbias.rb82) - vr * 82 / 85) * 1000
  echo "rb82_err_mv = $&e"

  * the integrator's top: its pmos output leaves saturation at vdd - |vdsat|
  let e = (v(vdd) - abs(@m.xcore.xbias.xg4o.msky130_fd_pr__pfet_01v8[vdsat]) - v(xcore.xbias.g2)) * 1000
  echo "g2_high_margin_mv = $&e"

  * the level shift's bottom: the sink under g2l, which g2p follows
  let e = (@m.xcore.xbias.xns0.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xbias.xns0.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
  echo "g2p_sink_margin_mv = $&e"

  * the transconductor's tail under its pair
  let e = (abs(@m.xcore.xbias.xgt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xbias.xgt.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
  echo "tail_margin_mv = $&e"
  let lm = e
  if v(vdd) - abs(@m.xcore.xbias.xg4o.msky130_fd_pr__pfet_01v8[vdsat]) - v(xcore.xbias.g2) lt lm / 1000
    let lm = (v(vdd) - abs(@m.xcore.xbias.xg4o.msky130_fd_pr__pfet_01v8[vdsat]) - v(xcore.xbias.g2)) * 1000
  end
  if @m.xcore.xbias.xns0.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xbias.xns0.msky130_fd_pr__nfet_01v8[vdsat] lt lm / 1000
    let lm = (@m.xcore.xbias.xns0.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xbias.xns0.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
  end
  echo "loop_margin_mv = $&lm"

  * d against rr82 is the loop's balance error: 1 mv is 2 na through r_d
  let e = (v(xcore.xbias.d) - v(xcore.xbias.rr82)) * 1000
  echo "replica_d_err_mv = $&e"
end
.endc
.end
