GOURI noise plot: output noise density from 1 kHz to 10 MHz at codes 512 and 1023
* the fixture of benches/noise.sp, drives held static and every device of the core a
* source. noise_512.txt and noise_1023.txt hold frequency and density_nv in nV/rtHz.
.include benches/common/dut.inc
.include benches/common/static.inc
.include spice/gouri_core.spice
Vdd VDD 0 {vdd}
Vcode CODE 0 0
Vclk CLK 0 0
Vrst RST_N 0 0
Vstatic STATIC 0 {vdd}
.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames
alter @vref[acmag] = 1
foreach code 512 1023
  alter vcode dc = $code
  noise v(vout) vref dec 20 1k 10meg
  setplot noise1
  let density_nv = onoise_spectrum * 1e9
  wrdata noise_{$code}.txt density_nv

  * 100 khz is the 41st point of the sweep
  let f100k = frequency[40]
  let d100k = density_nv[40]
  if f100k gt 99.9k & f100k lt 100.1k
    echo "density_nv_code{$code} = $&d100k"
  else
    echo "density_nv_code{$code} = nan"
  end
  destroy all
end
.endc
.end
