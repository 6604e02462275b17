GOURI cells draw: the 64 unit currents of gouri_iarray into 0.400 V, one mismatch draw
* as the cells bench without the output-resistance sweep. The currents go to
* currents.txt in the run's folder, written only when the op converged to a sane point.
.include spice/gouri_bias.spice
.include spice/gouri_iarray.spice

Vdd VDD 0 {vdd}
Vref VREF 0 0.41565
Iibias VDD IBIAS dc 10u
* the output amplifier's bias diode sits near 0.6 v
Vibamp IB_AMP 0 dc 0.6
* the vb_src loop in its slow mode, as in operation
Xbias VDD 0 VREF IBIAS 0 VDD VB_SRC VB_CAS IB_AMP gouri_bias

XARR 0 VB_SRC VB_CAS
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31
+ c32 c33 c34 c35 c36 c37 c38 c39 c40 c41 c42 c43 c44 c45 c46 c47
+ c48 c49 c50 c51 c52 c53 c54 c55 c56 c57 c58 c59 c60 c61 c62 c63
+ gouri_iarray
VC0 c0 0 dc 0.4
VC1 c1 0 dc 0.4
VC2 c2 0 dc 0.4
VC3 c3 0 dc 0.4
VC4 c4 0 dc 0.4
VC5 c5 0 dc 0.4
VC6 c6 0 dc 0.4
VC7 c7 0 dc 0.4
VC8 c8 0 dc 0.4
VC9 c9 0 dc 0.4
VC10 c10 0 dc 0.4
VC11 c11 0 dc 0.4
VC12 c12 0 dc 0.4
VC13 c13 0 dc 0.4
VC14 c14 0 dc 0.4
VC15 c15 0 dc 0.4
VC16 c16 0 dc 0.4
VC17 c17 0 dc 0.4
VC18 c18 0 dc 0.4
VC19 c19 0 dc 0.4
VC20 c20 0 dc 0.4
VC21 c21 0 dc 0.4
VC22 c22 0 dc 0.4
VC23 c23 0 dc 0.4
VC24 c24 0 dc 0.4
VC25 c25 0 dc 0.4
VC26 c26 0 dc 0.4
VC27 c27 0 dc 0.4
VC28 c28 0 dc 0.4
VC29 c29 0 dc 0.4
VC30 c30 0 dc 0.4
VC31 c31 0 dc 0.4
VC32 c32 0 dc 0.4
VC33 c33 0 dc 0.4
VC34 c34 0 dc 0.4
VC35 c35 0 dc 0.4
VC36 c36 0 dc 0.4
VC37 c37 0 dc 0.4
VC38 c38 0 dc 0.4
VC39 c39 0 dc 0.4
VC40 c40 0 dc 0.4
VC41 c41 0 dc 0.4
VC42 c42 0 dc 0.4
VC43 c43 0 dc 0.4
VC44 c44 0 dc 0.4
VC45 c45 0 dc 0.4
VC46 c46 0 dc 0.4
VC47 c47 0 dc 0.4
VC48 c48 0 dc 0.4
VC49 c49 0 dc 0.4
VC50 c50 0 dc 0.4
VC51 c51 0 dc 0.4
VC52 c52 0 dc 0.4
VC53 c53 0 dc 0.4
VC54 c54 0 dc 0.4
VC55 c55 0 dc 0.4
VC56 c56 0 dc 0.4
VC57 c57 0 dc 0.4
VC58 c58 0 dc 0.4
VC59 c59 0 dc 0.4
VC60 c60 0 dc 0.4
VC61 c61 0 dc 0.4
VC62 c62 0 dc 0.4
VC63 c63 0 dc 0.4

.control
set num_threads=1

* a failed op leaves the const plot current, and a fallen-back op can be nonsense
set sig = nan
set vb = nan
op
strcmp noop $curplot const
if $noop ne 0
  let current_a = vector(64)
  let index = 0
  dowhile index lt 64
    set name = "$&index"
    let current_a[index] = -i(vc$name)
    let index = index + 1
  end
  let count = length(current_a)
  let average = mean(current_a)
  let deviation = sqrt(mean((current_a - average)^2) * count / (count - 1))
  let ok = (vecmin(current_a) gt 1u) and (vecmax(current_a) lt 4u) and (v(vb_src) gt 0.3) and (v(vb_src) lt 1.3)
  if ok
    let sigpct = 100 * deviation / average
    let vb_src_v = v(vb_src)
    set sig = "$&sigpct"
    print vb_src_v

    * the current table, cell against current
    let cell = vector(64)
    setscale cell
    set wr_vecnames
    set wr_singlescale
    wrdata currents.txt current_a
  end
end
echo "sigma_pct = $sig"
.endc
.end
