GOURI model block: the 64 unit currents of gouri_iarray at two drain levels
* a second level 15 LSB up, the summing node's top, gives each cell's output resistance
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
Vdrain drain 0 dc 0.4
VC0 c0 drain 0
VC1 c1 drain 0
VC2 c2 drain 0
VC3 c3 drain 0
VC4 c4 drain 0
VC5 c5 drain 0
VC6 c6 drain 0
VC7 c7 drain 0
VC8 c8 drain 0
VC9 c9 drain 0
VC10 c10 drain 0
VC11 c11 drain 0
VC12 c12 drain 0
VC13 c13 drain 0
VC14 c14 drain 0
VC15 c15 drain 0
VC16 c16 drain 0
VC17 c17 drain 0
VC18 c18 drain 0
VC19 c19 drain 0
VC20 c20 drain 0
VC21 c21 drain 0
VC22 c22 drain 0
VC23 c23 drain 0
VC24 c24 drain 0
VC25 c25 drain 0
VC26 c26 drain 0
VC27 c27 drain 0
VC28 c28 drain 0
VC29 c29 drain 0
VC30 c30 drain 0
VC31 c31 drain 0
VC32 c32 drain 0
VC33 c33 drain 0
VC34 c34 drain 0
VC35 c35 drain 0
VC36 c36 drain 0
VC37 c37 drain 0
VC38 c38 drain 0
VC39 c39 drain 0
VC40 c40 drain 0
VC41 c41 drain 0
VC42 c42 drain 0
VC43 c43 drain 0
VC44 c44 drain 0
VC45 c45 drain 0
VC46 c46 drain 0
VC47 c47 drain 0
VC48 c48 drain 0
VC49 c49 drain 0
VC50 c50 drain 0
VC51 c51 drain 0
VC52 c52 drain 0
VC53 c53 drain 0
VC54 c54 drain 0
VC55 c55 drain 0
VC56 c56 drain 0
VC57 c57 drain 0
VC58 c58 drain 0
VC59 c59 drain 0
VC60 c60 drain 0
VC61 c61 drain 0
VC62 c62 drain 0
VC63 c63 drain 0

.control
set num_threads=1
set numdgt=10
* one sweep holds both levels, so the current differences keep every digit
set prev = "$curplot"
dc vdrain 0.4 0.4147 0.0147
strcmp same "$curplot" "$prev"
if $same ne 0
  let drain_v = v(drain)[0]
  let drain_step_v = v(drain)[1] - v(drain)[0]
  let vb_src_v = v(vb_src)[0]
  print drain_v drain_step_v vb_src_v
  let index = 0
  dowhile index lt 64
    set name = "$&index"
    let current_a_$name = -i(vc$name)[0]
    let current_step_a_$name = i(vc$name)[0] - i(vc$name)[1]
    print current_a_$name current_step_a_$name
    let index = index + 1
  end
else
  echo "sweep failed"
end
.endc
.end
