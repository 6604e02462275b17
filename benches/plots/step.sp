GOURI step plot: full-scale step, rising and falling, through the logic at 2 MS/s
* the fixture and code sequence of settle.sp, with the clock edges at 4 us and 8 us.
* step.txt holds vout from 0.3 us before the rising edge to 1.3 us after the falling
* one, and levels.txt the static levels at codes 0 and 1023 that the band is drawn
* about. Each settling time is to 0.5 LSB, within 1.25 us of its edge.
.include benches/common/dut.inc
.include benches/common/logic.inc
.include spice/gouri_core.spice
Vdd VDD 0 {vdd}
.param t0=1u tclk=500n
Vclk CLK 0 PULSE(0 {vdd} {t0} 50p 50p {tclk/2} {tclk})
Vrst RST_N 0 PWL(0 0 200n 0 210n {vdd})
Vstatic STATIC 0 {vdd}
Vcode_dc CODE cseq dc 1023
Vcode_seq cseq 0 PWL(0 0 3.75u 0 3.7501u 1023 7.75u 1023 7.7501u 0)
.option klu
.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames
save vout

* static levels
set top = nan
set bottom = nan
alter vcode_dc dc = 1023
set prev = "$curplot"
op
strcmp same "$curplot" "$prev"
if $same ne 0
  set top = "$curplot"
end
alter vcode_dc dc = 0
set prev = "$curplot"
op
strcmp same "$curplot" "$prev"
if $same ne 0
  set bottom = "$curplot"
end

* the step through the logic
alter vstatic dc = 0
set prev = "$curplot"
* the settle bench's maximum step
tran 1n 9.3u 3.7u 0.5n
strcmp same "$curplot" "$prev"
strcmp b1 "$top" "nan"
strcmp b0 "$bottom" "nan"
if $same = 0 | $b1 = 0 | $b0 = 0
  echo "rise_ns = nan"
  echo "fall_ns = nan"
else
  set step = "$curplot"
  wrdata step.txt v(vout)
  let lsb = ({$top}.vout - {$bottom}.vout) / 1023
  foreach w rise fall
    strcmp isrise "$w" "rise"
    if $isrise = 0
      let lev = {$top}.vout
      set te = 4e-6
    else
      let lev = {$bottom}.vout
      set te = 8e-6
    end
    let hi = lev + 0.5 * lsb
    let lo = lev - 0.5 * lsb
    let tw = $te + 1.25e-6
    * a failed meas keeps its old value, so each starts from a marker
    let vend = -1e9
    let thi = -1
    let tlo = -1
    meas tran vend find v(vout) at=$&tw
    meas tran thi when v(vout)=$&hi cross=LAST from=$te to=$&tw
    meas tran tlo when v(vout)=$&lo cross=LAST from=$te to=$&tw
    let tl = thi
    if tlo gt tl
      let tl = tlo
    end
    if vend = -1e9 | vend gt hi | vend lt lo | tl lt 0
      echo "{$w}_ns = nan"
    else
      let ts = (tl - $te) * 1e9
      echo "{$w}_ns = $&ts"
    end
  end

  * static levels for the band
  setplot new
  let code = vector(2)
  let code[1] = 1023
  let vout_v = vector(2)
  let vout_v[0] = {$bottom}.vout
  let vout_v[1] = {$top}.vout
  setscale code
  wrdata levels.txt vout_v
end
.endc
.end
