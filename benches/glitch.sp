GOURI glitch: the major carry 511 to 512 and back, through the logic
* the error is taken against operating points at 511 and 512 with the drives held
* static, and averaged over the 500 ns after each clock edge
.include benches/common/dut.inc
.include benches/common/logic.inc
.include spice/gouri_core.spice
Vdd VDD 0 {vdd}
.param t0=1u tclk=500n
Vclk CLK 0 PULSE(0 {vdd} {t0} 50p 50p {tclk/2} {tclk})
Vrst RST_N 0 PWL(0 0 200n 0 210n {vdd})
Vstatic STATIC 0 {vdd}
* static code plus sequence
Vcode_dc CODE cseq dc 511
Vcode_seq cseq 0 PWL(0 0 1.25u 0 1.2501u 1 5.25u 1 5.2501u 0)
.option klu
.control
set num_threads=1
save vout
set v511 = nan
set v512 = nan
alter vcode_dc dc = 512
set prev = "$curplot"
op
strcmp same "$curplot" "$prev"
if $same ne 0
  let t = v(vout)
  set v512 = "$&t"
end
alter vcode_dc dc = 511
set prev = "$curplot"
op
strcmp same "$curplot" "$prev"
if $same ne 0
  let t = v(vout)
  set v511 = "$&t"
end
alter vstatic dc = 0
set prev = "$curplot"
tran 0.1n 6.1u 0 0.5n
strcmp same "$curplot" "$prev"
strcmp b1 "$v511" "nan"
strcmp b2 "$v512" "nan"
if $same = 0 | $b1 = 0 | $b2 = 0
  echo "mean_err_lsb = nan"
  echo "mean_err_lsb = nan"
else
  let lsb = 0.41565 / 425
  let eup = v(vout) - $v512
  let edn = v(vout) - $v511
  let aup = -1e9
  let adn = -1e9
  meas tran aup integ eup from=1.5u to=2u
  meas tran adn integ edn from=5.5u to=6u
  if aup = -1e9 | adn = -1e9
    echo "mean_err_lsb = nan"
    echo "mean_err_lsb = nan"
  else
    let mup = abs(aup) / 500n / lsb
    let mdn = abs(adn) / 500n / lsb
    let areaup = aup / lsb * 1e9
    echo "mean_err_lsb = $&mup"
    echo "mean_err_lsb = $&mdn"
    echo "area_lsb_ns = $&areaup"
  end
end
.endc
.end
