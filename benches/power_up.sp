GOURI power_up: supply ramped from 0 V in 1 us, code 512 held
* the bias current follows the supply (dut.inc), and the logic leaves reset at 2 us.
* The logic runs its whole count, so FAST falls on the 128th clock edge near 66 us
* and the run ends over 100 us after it.
* An end level more than 20 LSB from 0.400 V + 512 VREF / 425 gives no time, so a
* stuck circuit cannot pass by settling somewhere else.
.include benches/common/dut.inc
.include benches/common/logic.inc
.include spice/gouri_core.spice
.param fast_fixed=0
Vdd VDD 0 PWL(0 0 1u {vdd})
.param t0=2.5u tclk=500n
Vclk CLK 0 PULSE(0 {vdd} {t0} 50p 50p {tclk/2} {tclk})
Vrst RST_N 0 PWL(0 0 2u 0 2.01u {vdd})
Vstatic STATIC 0 0
Vcode CODE 0 512
.option klu
.control
set num_threads=1
save vout fast vdd
set prev = "$curplot"
tran 10n 170u 0 20n
strcmp same "$curplot" "$prev"
if $same = 0
  echo "time_us = nan"
else
  * fast mode's end, at half the supply
  let vdd_end = -1e9
  let tfast = -1
  meas tran vdd_end find v(vdd) at=170u
  let half = vdd_end / 2
  meas tran tfast when v(fast)=$&half fall=1
  if tfast lt 0
    echo "fast_off_us = nan"
  else
    let fast_off = tfast * 1e6
    echo "fast_off_us = $&fast_off"
  end
  let lsb = 0.41565 / 425
  let ideal = 0.400 + 512 * lsb
  let vend = -1e9
  meas tran vend find v(vout) at=170u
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
      meas tran thi when v(vout)=$&hi cross=LAST from=0 to=170u
      meas tran tlo when v(vout)=$&lo cross=LAST from=0 to=170u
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

      * the change of mode: the level 1 us before FAST falls against the end level
      if tfast gt 0
        let tpre = tfast - 1u
        let vpre = -1e9
        meas tran vpre find v(vout) at=$&tpre
        let step = (vend - vpre) / lsb
        echo "mode_step_lsb = $&step"
      else
        echo "mode_step_lsb = nan"
      end
    end
  end
end
.endc
.end
