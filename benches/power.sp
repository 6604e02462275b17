GOURI power: supply, reference and bias power at mid-scale, through the logic
* the 10 uA bias current is drawn from VDD, so VDD's power includes it
.include benches/common/dut.inc
.include benches/common/logic.inc
.include spice/gouri_core.spice
Vdd VDD 0 {vdd}
.param t0=1u tclk=500n
Vclk CLK 0 PULSE(0 {vdd} {t0} 50p 50p {tclk/2} {tclk})
Vrst RST_N 0 PWL(0 0 200n 0 210n {vdd})
Vstatic STATIC 0 0
Vcode CODE 0 512
.option klu
.control
set num_threads=1
save vout vdd vref i(vdd) i(vref)
set prev = "$curplot"
tran 1n 4u 0 2n
strcmp same "$curplot" "$prev"
if $same = 0
  echo "total_mw = nan"
else
  let p = -v(vdd) * i(vdd) - v(vref) * i(vref)
  let pavg = -1
  let iavg = -1
  let vo = -1
  meas tran pavg avg p from=2u to=4u
  meas tran iavg avg i(vdd) from=2u to=4u
  meas tran vo find v(vout) at=4u
  if pavg gt 0
    let pmw = pavg * 1000
    let iua = -iavg * 1e6
    echo "total_mw = $&pmw"
    echo "vdd_ua = $&iua"
    echo "vout_v = $&vo"
  else
    echo "total_mw = nan"
  end
end
.endc
.end
