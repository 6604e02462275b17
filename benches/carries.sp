GOURI carries: the 63 MSB carries, code 16j-1 to 16j, codes held static
* Row carry_step: each carry steps between 0.5 and 1.5 LSB, at every corner.
* The drives are held static (STATIC high, RST_N low: T and S follow the code),
* and each code is an operating point of the whole core. LSB is taken from the
* end points, (VOUT(1023) - VOUT(0)) / 1023.
* Prints carries.step_lsb once a carry (63 lines), carries.lsb_mv, and the end
* points carries.vout0_v and carries.vout1023_v. A failed point prints nan.
* Beside them, at code 1023, cell 0's headroom: carries.src_headroom_v and
* carries.cas_headroom_v (Vds - Vdsat) and carries.switch_drop_mv.
.include benches/common/dut.inc
Vdd VDD 0 {vdd}
Vcode CODE 0 0
Vclk CLK 0 0
Vrst RST_N 0 0
Vstatic STATIC 0 {vdd}
.control
set num_threads=1
save vout
* each operating point leaves its VOUT in a variable, or "nan" if it failed
* (a failed op makes no new plot, so the plot name tells)
set v0 = nan
alter vcode dc = 0
set prev = "$curplot"
op
strcmp same "$curplot" "$prev"
if $same ne 0
  let t = v(vout)
  set v0 = "$&t"
end
set v1023 = nan
alter vcode dc = 1023
set prev = "$curplot"
op
strcmp same "$curplot" "$prev"
if $same ne 0
  let t = v(vout)
  set v1023 = "$&t"
  * cell 0's headroom at code 1023 (every cell on, SUM at 0.4 V): Vds - Vdsat of
  * a source unit and of the cascode, and the switch's drop (error budget)
  let hd = @m.xcore.xarr.xs0_0.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xarr.xs0_0.msky130_fd_pr__nfet_01v8[vdsat]
  echo "src_headroom_v = $&hd"
  let hd = @m.xcore.xarr.xc0.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xarr.xc0.msky130_fd_pr__nfet_01v8[vdsat]
  echo "cas_headroom_v = $&hd"
  let hd = @m.xcore.xs0.xon.msky130_fd_pr__nfet_01v8[vds] * 1000
  echo "switch_drop_mv = $&hd"
end
strcmp bad0 "$v0" "nan"
strcmp bad1 "$v1023" "nan"
if $bad0 = 0 or $bad1 = 0
  echo "lsb_mv = nan"
  let j = 1
  while j lt 64
    echo "step_lsb = nan"
    let j = j + 1
  end
else
  let lsb = ($v1023 - $v0) / 1023
  set lsb = "$&lsb"
  let lsb_mv = $lsb * 1000
  echo "vout0_v = $v0"
  echo "vout1023_v = $v1023"
  echo "lsb_mv = $&lsb_mv"
  set j = 1
  repeat 63
    let c = 16 * $j - 1
    set c_lo = "$&c"
    let c = 16 * $j
    set c_hi = "$&c"
    set vlo = nan
    alter vcode dc = $c_lo
    set prev = "$curplot"
    op
    strcmp same "$curplot" "$prev"
    if $same ne 0
      let t = v(vout)
      set vlo = "$&t"
    end
    set vhi = nan
    alter vcode dc = $c_hi
    set prev = "$curplot"
    op
    strcmp same "$curplot" "$prev"
    if $same ne 0
      let t = v(vout)
      set vhi = "$&t"
    end
    strcmp blo "$vlo" "nan"
    strcmp bhi "$vhi" "nan"
    if $blo = 0 or $bhi = 0
      echo "step_lsb = nan"
    else
      let step = ($vhi - $vlo) / $lsb
      echo "step_lsb = $&step"
    end
    destroy all
    let jn = $j + 1
    set j = "$&jn"
  end
end
.endc
.end
