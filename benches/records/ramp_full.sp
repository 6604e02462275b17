GOURI full ramp: every code from 0 to 1023, through the logic, at 2 MS/s
* same fixture and sampling as the 128-code ramp. The 1024 levels go to levels.txt
* in the run's folder, written only when the transient and every sample succeeded.
.include benches/common/dut.inc
.include benches/common/logic.inc
.include spice/gouri_core.spice
Vdd VDD 0 {vdd}
.param t0=1u tclk=500n nwarm=8
.option reltol=1e-4 klu
* code 0 for the first nwarm edges, then code k - nwarm at edge k
Vclk CLK 0 PULSE(0 {vdd} {t0} 50p 50p {tclk/2} {tclk})
Vrst RST_N 0 PWL(0 0 200n 0 210n {vdd})
Vstatic STATIC 0 0
Bcode CODE 0 V = min(1023, max(0, floor((time - {t0} + {tclk/2}) / {tclk}) - {nwarm}))
.control
set num_threads=1
save vout
* a failed tran makes no new plot and a failed meas keeps its old value, so each
* meas starts from a marker that no level can take
set prev = "$curplot"
tran 5n 518u 0 10n
strcmp same "$curplot" "$prev"
let vout_v = vector(1024)
let ok = 1
if $same = 0
  let ok = 0
end
let m = 0
while m lt 1024 & ok = 1
  let ts = 1u + (8 + m) * 500n + 490n
  let vs = -1e9
  meas tran vs find v(vout) at=$&ts
  if vs gt -1
    let vout_v[m] = vs
  else
    let ok = 0
  end
  let m = m + 1
end
if ok = 0
  echo "v0_v = nan"
  echo "v1023_v = nan"
  echo "slope_mv = nan"
else
  let code = vector(1024)
  let xm = mean(code)
  let ym = mean(vout_v)
  let b = mean((code - xm) * (vout_v - ym)) / mean((code - xm) * (code - xm))
  let slope_mv = b * 1000
  let v0_v = vout_v[0]
  let v1023_v = vout_v[1023]
  let span_lsb = (v1023_v - v0_v) / b
  print v0_v v1023_v slope_mv span_lsb

  * the level table, code against vout
  setscale code
  set wr_vecnames
  set wr_singlescale
  wrdata levels.txt vout_v
end
.endc
.end
