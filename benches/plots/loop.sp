GOURI loop plot: loop gains of the output amplifier at code 512 and of the V-to-I loop
* tian's probes and formula as in stability.sp, the V-to-I loop at code 1023 as there.
* loop_amp.txt and loop_vi.txt hold frequency, gain_db and phase_deg; the phase
* starts near 0 deg, so the margin is 180 deg plus the phase at the crossover.
.include benches/common/dut.inc
.include benches/common/static.inc
.include build/probed/gouri_core.spice
Vdd VDD 0 {vdd}
Vcode CODE 0 0
Vclk CLK 0 0
Vrst RST_N 0 0
Vstatic STATIC 0 {vdd}
.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames

foreach lp amp vi
  strcmp isamp "$lp" "amp"
  if $isamp = 0
    alter vcode dc = 512
    set probe = v.xcore.vstb_amp
    set source = i.xcore.istb_amp
    set xn = xcore.sum
    set fstart = 1
  else
    alter vcode dc = 1023
    set probe = v.xcore.xbias.vstb_vi
    set source = i.xcore.xbias.istb_vi
    set xn = xcore.xbias.rb
    set fstart = 10
  end

  * voltage injection, then current injection
  alter @{$probe}[acmag] = 1
  alter @{$source}[acmag] = 0
  ac dec 40 $fstart 1g
  set p1 = "$curplot"
  let vx = v($xn)
  let ii = i($probe)
  alter @{$probe}[acmag] = 0
  alter @{$source}[acmag] = 1
  ac dec 40 $fstart 1g
  let vx2 = v($xn)
  let ii2 = i($probe)
  let tl = -1 / (1 - 1 / (2 * ({$p1}.ii * vx2 - {$p1}.vx * ii2) + {$p1}.vx + ii2))
  let gain_db = db(tl)
  let phase_deg = cph(tl) * 180 / pi
  wrdata loop_{$lp}.txt gain_db phase_deg

  * crossover and margin
  let fu = -1
  let ph = -1e9
  meas ac fu when gain_db=0 fall=1
  meas ac ph find phase_deg at=fu
  if fu gt 0 & ph gt -1e8
    let pm = 180 + ph
    let fumhz = fu / 1e6
    echo "{$lp}_pm_deg = $&pm"
    echo "{$lp}_crossover_mhz = $&fumhz"
  else
    echo "{$lp}_pm_deg = nan"
    echo "{$lp}_crossover_mhz = nan"
  end
  alter @{$source}[acmag] = 0
  destroy all
end
.endc
.end
