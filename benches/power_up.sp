GOURI power_up: supply ramped from 0 V in 1 us, code 512 held
* Row power_up: the time until the output stays within 1 LSB of its level at
* the end of the run is at most 50 us, at every corner. The end level must lie
* within 20 LSB of 0.400 V + 512 VREF / 425, or no figure is given (nan): a
* stuck or badly biased circuit can't pass by settling somewhere else (R5).
* Supply: 0 to {vdd} in 1 us; the bias current follows it (dut.inc). The logic
* is held in reset until 2 us, then registers code 512 on a 2 MHz clock. The
* run lasts 80 us; the time counts from the start of the supply ramp.
* Prints power_up.time_us, power_up.end_err_lsb.
.include benches/common/dut.inc
Vdd VDD 0 PWL(0 0 1u {vdd})
.param t0=2.5u tclk=500n
Vclk CLK 0 PULSE(0 {vdd} {t0} 50p 50p {tclk/2} {tclk})
Vrst RST_N 0 PWL(0 0 2u 0 2.01u {vdd})
Vstatic STATIC 0 0
Vcode CODE 0 512
.control
set num_threads=1
save vout
set prev = "$curplot"
tran 10n 80u 0 20n
strcmp same "$curplot" "$prev"
if $same = 0
  echo "time_us = nan"
else
  let lsb = 0.41565 / 425
  let ideal = 0.400 + 512 * lsb
  let vend = -1e9
  meas tran vend find v(vout) at=80u
  let err = (vend - ideal) / lsb
  if vend = -1e9
    echo "time_us = nan"
  else
    echo "end_err_lsb = $&err"
    if abs(err) gt 20
      echo "time_us = nan"
      echo "the end level misses 0.400 V + 512 VREF / 425 by more than 20 LSB"
    else
      let hi = vend + lsb
      let lo = vend - lsb
      let thi = -1
      let tlo = -1
      meas tran thi when v(vout)=$&hi cross=LAST from=0 to=80u
      meas tran tlo when v(vout)=$&lo cross=LAST from=0 to=80u
      let tl = thi
      if tlo gt tl
        let tl = tlo
      end
      if tl lt 0
        echo "time_us = nan"
      else
        let tus = tl * 1e6
        echo "time_us = $&tus"
      end
    end
  end
end
.endc
.end
