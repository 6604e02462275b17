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
* a cold direct newton solve of the whole core fails (design notes, 74), so code 0
* goes straight to gmin stepping. Code 1023 starts from its solution on the loops'
* nodes with the logic's levels at 1023 (design notes, 90), then again from its own
* solution at reltol 1e-6, because a seeded point stops short on its seed's side by up
* to the tolerance.
.include benches/common/seed.inc
.include benches/common/seed_code.inc
.option klu
.control
set num_threads=1
set v0 = nan
set v1023 = nan
option noopiter
alter vcode dc = 0
foreach pass cold coarse fine
  strcmp fine "$pass" "fine"
  if $fine = 0
    option reltol=1e-6
  end
  strcmp cold "$pass" "cold"
  if $cold ne 0
    alter vcode dc = 1023
  end
  set prev = "$curplot"
  op
  strcmp same "$curplot" "$prev"
  if $same ne 0
    let t = v(vout)
    if $cold = 0
      set v0 = "$&t"
    end
    if $fine = 0
      set v1023 = "$&t"
    else
      * seeds for the next pass: the logic's at 1023, the loops' from this one
      alterparam seed_code = 1023
      set index = 0
      foreach node $seed_nodes
        let t = v($node)
        alterparam seed$index = $&t
        let next = $index + 1
        set index = "$&next"
      end
      setplot const
      destroy all
      * the deck's options return with the reset
      reset
    end
  end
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
