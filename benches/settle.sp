GOURI settle: full-scale step, rising and falling, through the logic
* the band is 0.5 LSB about operating points at 1023 and 0 with the drives held
* static, the LSB being their difference over 1023. A window that ends outside the
* band gives its whole 4 us, and one that never enters it gives nan.
.include benches/common/dut.inc
.include benches/common/logic.inc
.include spice/gouri_core.spice
Vdd VDD 0 {vdd}
.param t0=1u tclk=500n
Vclk CLK 0 PULSE(0 {vdd} {t0} 50p 50p {tclk/2} {tclk})
Vrst RST_N 0 PWL(0 0 200n 0 210n {vdd})
Vstatic STATIC 0 {vdd}
* static code plus sequence
Vcode_dc CODE cseq dc 1023
Vcode_seq cseq 0 PWL(0 0 1.25u 0 1.2501u 1023 5.25u 1023 5.2501u 0)
.option klu
.control
set num_threads=1
save vout xcore.vb_src
set v1023 = nan
set v0 = nan
set vb1023 = nan
alter vcode_dc dc = 1023
set prev = "$curplot"
op
strcmp same "$curplot" "$prev"
if $same ne 0
  let t = v(vout)
  set v1023 = "$&t"
  let t = v(xcore.vb_src)
  set vb1023 = "$&t"
end
alter vcode_dc dc = 0
set prev = "$curplot"
op
strcmp same "$curplot" "$prev"
if $same ne 0
  let t = v(vout)
  set v0 = "$&t"
end
alter vstatic dc = 0
set prev = "$curplot"
* 0.5 ns maximum step: at ff, 1.89 v, 85 c the rise moves by 0.5 ns when it
* is halved
tran 1n 9.5u 0 0.5n
strcmp same "$curplot" "$prev"
strcmp b1 "$v1023" "nan"
strcmp b0 "$v0" "nan"
if $same = 0 | $b1 = 0 | $b0 = 0
  echo "time_ns = nan"
  echo "time_ns = nan"
else
  let lsb = ($v1023 - $v0) / 1023
  set lsb = "$&lsb"
  * rise and fall windows
  foreach w rise fall
    strcmp isrise "$w" "rise"
    if $isrise = 0
      set lev = "$v1023"
      set te = 1.5e-6
      set tw = 5.5e-6
      set fig = rise_ns
    else
      set lev = "$v0"
      set te = 5.5e-6
      set tw = 9.5e-6
      set fig = fall_ns
    end
    let hi = $lev + 0.5 * $lsb
    let lo = $lev - 0.5 * $lsb
    let tend = $tw - 1n
    * a failed meas keeps its old value, so each starts from a marker
    let vend = -1e9
    let thi = -1
    let tlo = -1
    meas tran vend find v(vout) at=$&tend
    meas tran thi when v(vout)=$&hi cross=LAST from=$te to=$tw
    meas tran tlo when v(vout)=$&lo cross=LAST from=$te to=$tw
    let tl = -1
    if thi gt 0
      let tl = thi
    end
    if tlo gt tl
      let tl = tlo
    end
    if vend = -1e9
      echo "time_ns = nan"
      echo "$fig = nan"
    else
      if vend gt hi | vend lt lo
        let ts = ($tw - $te) * 1e9
        echo "time_ns = $&ts"
        echo "$fig = $&ts"
        echo "the $w window ends outside the band"
      else
        if tl lt 0
          echo "time_ns = nan"
          echo "$fig = nan"
        else
          let ts = (tl - $te) * 1e9
          echo "time_ns = $&ts"
          echo "$fig = $&ts"
        end
      end
    end
  end
  * VB_SRC after the rising edge
  strcmp bb "$vb1023" "nan"
  if $bb ne 0
    let vb400 = -1e9
    meas tran vb400 find v(xcore.vb_src) at=1.9u
    if vb400 = -1e9
      echo "vbsrc_err_uv = nan"
    else
      let err = (vb400 - $vb1023) * 1e6
      echo "vbsrc_err_uv = $&err"
    end
    let vb3u = -1e9
    meas tran vb3u find v(xcore.vb_src) at=4.5u
    if vb3u = -1e9
      echo "vbsrc_err_3us_uv = nan"
    else
      let err = (vb3u - $vb1023) * 1e6
      echo "vbsrc_err_3us_uv = $&err"
    end
  end
end
.endc
.end
