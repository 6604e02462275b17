GOURI model block: the output amplifier's input error over its output range
* the cells are a current sink on SUM, swept past VOUT 1.5 V at every corner, at the
* two ends of the common-mode range; R_FB and the load are the core's
.include spice/gouri_bias.spice
.include spice/gouri_amp.spice
.include spice/gouri_rfb.spice

Vdd VDD 0 {vdd}
Vref VREF 0 0.41565
Iibias VDD IBIAS dc 10u
* the vb_src loop in its slow mode, as in operation
Xbias VDD 0 VREF IBIAS 0 VDD VB_SRC VB_CAS IB_AMP gouri_bias
Vcm VP 0 dc 0.4
XAMP VDD 0 VP SUM VOUT IB_AMP gouri_amp
XRFB VOUT SUM 0 gouri_rfb
Isum SUM 0 dc 0
Rload VOUT 0 10k

* each point is an operating point seeded with the previous point's solution on the
* loops' nodes, held in parameters and reset between points: a dc sweep under the
* kit's hspice compatibility starts every point cold, and each then took gmin
* stepping (design notes, 90). The first point of each level goes straight to gmin
* stepping; the others solve at reltol 1e-6, because a seeded point stops short on its
* seed's side by up to the tolerance (70 nV of input error at the default). The
* seeds start at 0 V.
.param seed0=0
.nodeset v(xbias.pg)={seed0}
.param seed1=0
.nodeset v(xbias.ov)={seed1}
.param seed2=0
.nodeset v(xbias.ova)={seed2}
.param seed3=0
.nodeset v(xbias.tv)={seed3}
.param seed4=0
.nodeset v(xbias.rb)={seed4}
.param seed5=0
.nodeset v(xbias.d)={seed5}
.param seed6=0
.nodeset v(xbias.qs)={seed6}
.param seed7=0
.nodeset v(xbias.vbr)={seed7}
.param seed8=0
.nodeset v(xbias.tg)={seed8}
.param seed9=0
.nodeset v(xbias.ga)={seed9}
.param seed10=0
.nodeset v(xbias.gb)={seed10}
.param seed11=0
.nodeset v(xbias.gp)={seed11}
.param seed12=0
.nodeset v(xbias.g2)={seed12}
.param seed13=0
.nodeset v(xbias.g2l)={seed13}
.param seed14=0
.nodeset v(xbias.g2p)={seed14}
.param seed15=0
.nodeset v(xbias.x)={seed15}
.param seed16=0
.nodeset v(xbias.gsp)={seed16}
.param seed17=0
.nodeset v(vb_src)={seed17}
.param seed18=0
.nodeset v(vb_cas)={seed18}
.param seed19=0
.nodeset v(ib_amp)={seed19}
.param seed20=0
.nodeset v(xamp.tail)={seed20}
.param seed21=0
.nodeset v(xamp.c1)={seed21}
.param seed22=0
.nodeset v(xamp.c2)={seed22}
.param seed23=0
.nodeset v(xamp.d2)={seed23}
.param seed24=0
.nodeset v(xamp.x)={seed24}
.param seed25=0
.nodeset v(xamp.m3)={seed25}
.param seed26=0
.nodeset v(xamp.m4)={seed26}
.param seed27=0
.nodeset v(sum)={seed27}
.param seed28=0
.nodeset v(vout)={seed28}

.control
set num_threads=1
set numdgt=10
set seed_nodes = ( xbias.pg xbias.ov xbias.ova xbias.tv xbias.rb xbias.d xbias.qs xbias.vbr xbias.tg xbias.ga xbias.gb xbias.gp xbias.g2 xbias.g2l xbias.g2p xbias.x xbias.gsp vb_src vb_cas ib_amp xamp.tail xamp.c1 xamp.c2 xamp.d2 xamp.x xamp.m3 xamp.m4 sum vout )
foreach level 0.4 0.4147
  echo "common_v = $level"
  echo "points = 81"
  * the sink current is 2.5u times the point index, up to 200u
  let index = 0
  let failed = 0
  dowhile index lt 81
    let sink = 2.5u * index
    alter vcm dc = $level
    alter isum dc = $&sink
    if index eq 0
      option noopiter
    else
      option reltol=1e-6
    end
    set prev = "$curplot"
    op
    strcmp same "$curplot" "$prev"
    if $same = 0
      let failed = 1
      let index = 81
    else
      let sink_a = sink
      let vout_v = v(vout)
      let error_v = $level - v(sum)
      let feedback_ohm = 0
      if index gt 0
        let feedback_ohm = (v(vout) - v(sum)) / sink_a
      end
      print sink_a vout_v error_v feedback_ohm
      * seeds for the next point
      set k = 0
      foreach node $seed_nodes
        let t = v($node)
        alterparam seed$k = $&t
        let next = $k + 1
        set k = "$&next"
      end
      setplot const
      destroy all
      reset
      let index = index + 1
    end
  end
  if failed
    echo "sweep failed at $level"
  end
end
.endc
.end
