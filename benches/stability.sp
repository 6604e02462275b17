GOURI stability: loop gains of the output amplifier and the bias loops, noise
* tian's method, two ac runs a probe: t = -1 / (1 - 1 / (2 (i1 vx2 - vx1 i2) + vx1 + i2))
* a0 is the loop gain at 1 hz, where r_fb into the high-impedance sum feeds all of vout back
* every bias loop prints bias_pm_deg, so the lowest one binds
.include benches/common/dut.inc
.include benches/common/static.inc
.include build/probed/gouri_core.spice
Vdd VDD 0 {vdd}
Vcode CODE 0 0
Vclk CLK 0 0
Vrst RST_N 0 0
Vstatic STATIC 0 {vdd}
* every ac and noise run starts from an operating point. Each is seeded with an
* earlier solution on the loops' nodes and with the logic's levels at its code,
* held in parameters (design notes, 90): an operating point at each code, then its
* runs from its solution. Without seeds each took gmin stepping.
.include benches/common/seed.inc
.include benches/common/seed_code.inc
.control
set num_threads=1
* output amplifier loop at codes 0, 512 and 1023
foreach code 0 512 1023
  * seeds at this code, from the last code's solution
  alterparam seed_code = $code
  reset
  alter vcode dc = $code
  set prev = "$curplot"
  op
  strcmp same "$curplot" "$prev"
  if $same ne 0
    set index = 0
    foreach node $seed_nodes
      let t = v($node)
      alterparam seed$index = $&t
      let next = $index + 1
      set index = "$&next"
    end
  end
  destroy all
  reset
  alter vcode dc = $code
  alter @v.xcore.vstb_amp[acmag] = 1
  alter @i.xcore.istb_amp[acmag] = 0
  ac dec 40 1 1g
  set p1 = "$curplot"
  let vx = v(xcore.sum)
  let ii = i(v.xcore.vstb_amp)
  alter @v.xcore.vstb_amp[acmag] = 0
  alter @i.xcore.istb_amp[acmag] = 1
  ac dec 40 1 1g
  let vx2 = v(xcore.sum)
  let ii2 = i(v.xcore.vstb_amp)
  let tl = -1 / (1 - 1 / (2 * ({$p1}.ii * vx2 - {$p1}.vx * ii2) + {$p1}.vx + ii2))
  let tdb = db(tl)
  let tph = cph(tl) * 180 / pi
  let fu = -1
  let ph = -1e9
  meas ac fu when tdb=0 fall=1
  meas ac ph find tph at=fu
  let a0 = -1e9
  meas ac a0 find tdb at=1
  if fu gt 0 & ph gt -1e8
    let pm = 180 + ph
    let fumhz = fu / 1e6
    echo "amp_pm_deg = $&pm"
    echo "amp_ugf_mhz_code$code = $&fumhz"
  else
    echo "amp_pm_deg = nan"
  end
  if a0 gt -1e8
    echo "amp_a0_db_code$code = $&a0"
  else
    echo "amp_a0_db_code$code = nan"
  end
  alter @i.xcore.istb_amp[acmag] = 0
  destroy all
end
* bias loops at code 1023, every cell on: the three in operation (slow mode), then the
* vb_src loop in its fast mode; every pass prints bias_pm_deg, so the lowest one binds
alter vcode dc = 1023
set fsrc = 1e30
foreach lp vi src cas fast
  * x, the probe's driving side: RB (V-to-I feedback node), VB_SRC (at the replica's
  * gate filter) or VB_CAS (the buffer's output); both are ports of gouri_bias
  strcmp isvi "$lp" "vi"
  strcmp iscas "$lp" "cas"
  strcmp isfast "$lp" "fast"
  set pr = "$lp"
  if $isvi = 0
    set xn = xcore.xbias.rb
  else
    if $iscas = 0
      set xn = xcore.vb_cas
    else
      set xn = xcore.vb_src
      set pr = "src"
    end
  end
  if $isfast = 0
    alterparam fast = 1
    reset
  end
  alter @v.xcore.xbias.vstb_{$pr}[acmag] = 1
  alter @i.xcore.xbias.istb_{$pr}[acmag] = 0
  ac dec 40 10 1g
  set p1 = "$curplot"
  let vx = v($xn)
  let ii = i(v.xcore.xbias.vstb_{$pr})
  alter @v.xcore.xbias.vstb_{$pr}[acmag] = 0
  alter @i.xcore.xbias.istb_{$pr}[acmag] = 1
  ac dec 40 10 1g
  let vx2 = v($xn)
  let ii2 = i(v.xcore.xbias.vstb_{$pr})
  let tl = -1 / (1 - 1 / (2 * ({$p1}.ii * vx2 - {$p1}.vx * ii2) + {$p1}.vx + ii2))
  let tdb = db(tl)
  let tph = cph(tl) * 180 / pi
  let fu = -1
  let ph = -1e9
  meas ac fu when tdb=0 fall=1
  meas ac ph find tph at=fu
  if fu gt 0 & ph gt -1e8
    let pm = 180 + ph
    let fukhz = fu / 1e3
    echo "bias_pm_deg = $&pm"
    echo "bias_pm_deg_{$lp} = $&pm"
    echo "bias_ugf_khz_{$lp} = $&fukhz"
    strcmp issrc "$lp" "src"
    if $issrc = 0
      set fsrc = "$&fu"
    end
    if $isfast = 0
      let ratio = fu / $fsrc
      echo "bias_fast_ratio = $&ratio"
    end
  else
    echo "bias_pm_deg = nan"
  end
  alter @i.xcore.xbias.istb_{$pr}[acmag] = 0
  destroy all
end
alterparam fast = 0
reset
* output noise density at 100 khz, code 1023
alter vcode dc = 1023
alter @vref[acmag] = 1
noise v(vout) vref lin 3 99k 101k
setplot noise1
let nd = onoise_spectrum[1] * 1e9
let fq = frequency[1]
if fq gt 99.9k & fq lt 100.1k
  echo "noise_nv_1023 = $&nd"
else
  echo "noise_nv_1023 = nan"
end
destroy all
* the logic's seeds at code 0; the loops' stay at code 1023
alterparam seed_code = 0
reset
* tail headroom at code 0
alter vcode dc = 0
set prev = "$curplot"
op
strcmp same "$curplot" "$prev"
if $same = 0
  echo "tail_headroom_amp_v = nan"
else
  let hd = abs(@m.xcore.xamp.xpt1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xamp.xpt1.msky130_fd_pr__pfet_01v8[vdsat])
  echo "tail_headroom_amp_v = $&hd"
  let hd = abs(@m.xcore.xbias.xpt1_0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xbias.xpt1_0.msky130_fd_pr__pfet_01v8[vdsat])
  echo "tail_headroom_vi_v = $&hd"
  let hd = abs(@m.xcore.xbias.xgt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xbias.xgt.msky130_fd_pr__pfet_01v8[vdsat])
  echo "tail_headroom_loop_v = $&hd"
  let hd = abs(@m.xcore.xbias.xnct0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xbias.xnct0.msky130_fd_pr__nfet_01v8[vdsat])
  echo "tail_headroom_cas_v = $&hd"
  let vb = v(xcore.vb_src)
  echo "vb_src_v = $&vb"
  let vb = v(xcore.vb_cas)
  echo "vb_cas_v = $&vb"
end
.endc
.end
