GOURI offset: zero-code offset, untrimmed, under mismatch
* each draw takes two operating points with the drives held static (STATIC high,
* RST_N low). A draw whose span misses 1023 VREF / 425 by more than 20 LSB gives no
* offset, so a bias buffer offset that moves the span cannot pass.
.include benches/common/dut.inc
.include benches/common/static.inc
.include spice/gouri_core.spice
Vdd VDD 0 {vdd}
Vcode CODE 0 0
Vclk CLK 0 0
Vrst RST_N 0 0
Vstatic STATIC 0 {vdd}
* a cold direct newton solve of the whole core fails (design notes, 74), so each
* point goes straight to gmin stepping
.option noopiter klu
.control
set num_threads=1
save vout
set v0 = nan
set v1023 = nan
alter vcode dc = 0
set prev = "$curplot"
op
strcmp same "$curplot" "$prev"
if $same ne 0
  let t = v(vout)
  set v0 = "$&t"
end
alter vcode dc = 1023
set prev = "$curplot"
op
strcmp same "$curplot" "$prev"
if $same ne 0
  let t = v(vout)
  set v1023 = "$&t"
end
strcmp b0 "$v0" "nan"
strcmp b1 "$v1023" "nan"
if $b0 = 0 | $b1 = 0
  echo "zero_mv = nan"
else
  let lsb = 0.41565 / 425
  let span = ($v1023 - $v0 - 1023 * lsb) / lsb
  echo "span_err_lsb = $&span"
  if abs(span) gt 20
    echo "zero_mv = nan"
    echo "the span misses 1023 VREF / 425 by more than 20 LSB"
  else
    let off = ($v0 - 0.400) * 1000
    echo "zero_mv = $&off"
  end
end
.endc
.end
