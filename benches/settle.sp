GOURI settle: full-scale step, rising and falling, through the logic
* Row settling: from the clock edge to the last exit from 0.5 LSB about the
* code's static level, within 400 ns, at every corner.
* Static levels: operating points at codes 1023 and 0 with the drives held
* static (STATIC high, RST_N low); LSB = (VOUT(1023) - VOUT(0)) / 1023.
* Transient: the logic (d_cosim) on a 2 MHz clock registers 1023 at 4 us and 0
* at 8 us; each window is 4 us long. The time is the last crossing of either
* band edge in the window, less the clock edge; a run that ends its window
* outside the band prints the whole window (4000 ns), one that never enters it
* prints nan. Beside it (R1), settle.vbsrc_err_uv: VB_SRC 400 ns after the
* rising edge less its static value at code 1023.
* Prints settle.time_ns twice (rise, then fall), settle.rise_ns, settle.fall_ns,
* settle.vbsrc_err_uv.
.include benches/common/dut.inc
Vdd VDD 0 {vdd}
.param t0=1u tclk=500n
Vclk CLK 0 PULSE(0 {vdd} {t0} 50p 50p {tclk/2} {tclk})
Vrst RST_N 0 PWL(0 0 200n 0 210n {vdd})
Vstatic STATIC 0 {vdd}
* code = static part (operating points) + sequence (zero at t = 0)
Vcode_dc CODE cseq dc 1023
Vcode_seq cseq 0 PWL(0 0 3.75u 0 3.7501u 1023 7.75u 1023 7.7501u 0)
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
tran 1n 12u 0 2n
strcmp same "$curplot" "$prev"
strcmp b1 "$v1023" "nan"
strcmp b0 "$v0" "nan"
if $same = 0 | $b1 = 0 | $b0 = 0
  echo "time_ns = nan"
  echo "time_ns = nan"
else
  let lsb = ($v1023 - $v0) / 1023
  set lsb = "$&lsb"
  * one window: level, edge time, window end
  foreach w rise fall
    strcmp isrise "$w" "rise"
    if $isrise = 0
      set lev = "$v1023"
      set te = 4e-6
      set tw = 8e-6
      set fig = rise_ns
    else
      set lev = "$v0"
      set te = 8e-6
      set tw = 12e-6
      set fig = fall_ns
    end
    let hi = $lev + 0.5 * $lsb
    let lo = $lev - 0.5 * $lsb
    let tend = $tw - 1n
    * a failed measure keeps its old value: start each from a marker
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
  strcmp bb "$vb1023" "nan"
  if $bb ne 0
    let vb400 = -1e9
    meas tran vb400 find v(xcore.vb_src) at=4.4u
    if vb400 = -1e9
      echo "vbsrc_err_uv = nan"
    else
      let err = (vb400 - $vb1023) * 1e6
      echo "vbsrc_err_uv = $&err"
    end
  end
end
.endc
.end
