GOURI ramp: 128 codes across eight carries, through the logic, at 2 MS/s
* each code's level is VOUT 490 ns after its clock edge, at the full rate. The
* deviation is from the least-squares line, in LSB of that line's slope.
.include benches/common/dut.inc
.include benches/common/logic.inc
.include spice/gouri_core.spice
Vdd VDD 0 {vdd}
.param t0=1u tclk=500n c0=456 nwarm=8
.option reltol=1e-4 klu
* the code for edge k is set half a period ahead: c0 for the first nwarm edges,
* then c0 + k - nwarm
Vclk CLK 0 PULSE(0 {vdd} {t0} 50p 50p {tclk/2} {tclk})
Vrst RST_N 0 PWL(0 0 200n 0 210n {vdd})
Vstatic STATIC 0 0
Bcode CODE 0 V = {c0} + min(127, max(0, floor((time - {t0} + {tclk/2}) / {tclk}) - {nwarm}))
.control
set num_threads=1
save vout
* a failed tran makes no new plot and a failed meas keeps its old value, so each
* meas starts from a marker that no level can take
set prev = "$curplot"
tran 5n 69u 0 10n
strcmp same "$curplot" "$prev"
let lv = vector(128)
let ok = 1
if $same = 0
  let ok = 0
end
let m = 0
while m lt 128 & ok = 1
  let ts = 1u + (8 + m) * 500n + 490n
  let vs = -1e9
  meas tran vs find v(vout) at=$&ts
  if vs gt -1
    let lv[m] = vs
  else
    let ok = 0
  end
  let m = m + 1
end
if ok = 0
  echo "deviation_lsb = nan"
else
  let x = vector(128)
  let xm = mean(x)
  let ym = mean(lv)
  let b = mean((x - xm) * (lv - ym)) / mean((x - xm) * (x - xm))
  let a = ym - b * xm
  let dev = abs(lv - (a + b * x)) / b
  let worst = vecmax(dev)
  let slope_mv = b * 1000
  echo "deviation_lsb = $&worst"
  echo "slope_mv = $&slope_mv"
  let k = 0
  while k lt 128
    if dev[k] = worst
      let wc = 456 + k
      echo "worst_code = $&wc"
    end
    let k = k + 1
  end
end
.endc
.end
