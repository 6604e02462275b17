GOURI noise: output noise at codes 512 and 1023, small-signal estimate from .noise
* the drives are held static and every device of the core is a source; ngspice has
* no periodic noise analysis, so the clocked circuit's noise is this .noise estimate
.include benches/common/dut.inc
.include benches/common/static.inc
.include spice/gouri_core.spice
Vdd VDD 0 {vdd}
Vcode CODE 0 0
Vclk CLK 0 0
Vrst RST_N 0 0
Vstatic STATIC 0 {vdd}
* a cold direct newton solve of the whole core fails (design notes, 74), so code 512's
* operating point goes straight to gmin stepping. Each code's noise runs then start
* from its solution on the loops' nodes with the logic's levels at the code, held in
* parameters, and code 1023's operating point from code 512's (design notes, 90).
.include benches/common/seed.inc
.include benches/common/seed_code.inc
.control
set num_threads=1
foreach code 512 1023
  alterparam seed_code = $code
  reset
  if $code = 512
    option noopiter
  end
  alter vcode dc = $code
  set prev = "$curplot"
  op
  strcmp same "$curplot" "$prev"
  if $same ne 0
    set index = 0
    foreach node $seed_nodes
      let t = v($node)
      alterparam seed$index = $&t
      let next = $index + 1
      set index = "$&next"
    end
  end
  destroy all
  * the deck's options return with the reset
  reset
  alter @vref[acmag] = 1
  alter vcode dc = $code
  * density at 100 khz
  noise v(vout) vref lin 3 99k 101k
  setplot noise1
  let density = onoise_spectrum[1] * 1e9
  let frequency_hz = frequency[1]
  if frequency_hz gt 99.9k & frequency_hz lt 100.1k
    echo "density_nv_code$code = $&density"
    echo "density_nv = $&density"
  else
    echo "density_nv = nan"
  end
  destroy all

  * integral over 1 khz to 1 mhz, from the second noise plot
  noise v(vout) vref dec 20 1k 1meg
  setplot noise2
  let total = onoise_total * 1e6
  echo "total_uv_code$code = $&total"
  echo "total_uv = $&total"
  destroy all
end
.endc
.end
