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
* a cold direct newton solve of the whole core fails (design notes, 74), so each
* operating point goes straight to gmin stepping
.option noopiter
.control
set num_threads=1
alter @vref[acmag] = 1
foreach code 512 1023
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
