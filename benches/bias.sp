GOURI bias: R_bias against VREF and the VB_SRC trim's distance from its range ends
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
  echo "o1_low_margin_mv = nan"
  echo "o1_high_margin_mv = nan"
  echo "replica_d_err_mv = nan"
else
  let vr = v(vref)
  let e = (v(xcore.xbias.rb) - vr) * 1000
  echo "rbias_err_mv = $&e"
  let e = (v(xcore.xbias.rb82) - vr * 82 / 85) * 1000
  echo "rb82_err_mv = $&e"

  * low end: o1 on its floor clamp xo1cl, at vb_cas less the clamp's threshold,
  * which o1 meets before the trim's own current stops
  let e = (v(xcore.xbias.o1) - v(xcore.vb_cas) + @m.xcore.xbias.xo1cl.msky130_fd_pr__nfet_01v8_lvt[vth]) * 1000
  echo "o1_low_margin_mv = $&e"

  * high end: the pmos load xa4o leaves saturation at vdd - |vdsat|
  let e = (v(vdd) - abs(@m.xcore.xbias.xa4o_0.msky130_fd_pr__pfet_01v8[vdsat]) - v(xcore.xbias.o1)) * 1000
  echo "o1_high_margin_mv = $&e"

  let e = (v(xcore.xbias.d) - v(xcore.xbias.rb82)) * 1000
  echo "replica_d_err_mv = $&e"
end
.endc
.end
