* seeds for the operating-point benches: a nodeset on each loop's nodes, held in
* parameters that a bench overwrites with its last solution before the next reset.
* the defaults are the tt solution at code 512; the first point of a run may still
* need gmin stepping, the later ones start from their neighbour and solve directly

* v-to-i loop
.param seed0=0.5989
.nodeset v(xcore.xbias.pg)={seed0}
.param seed1=0.7191
.nodeset v(xcore.xbias.ov)={seed1}
.param seed2=0.7186
.nodeset v(xcore.xbias.ova)={seed2}
.param seed3=0.7815
.nodeset v(xcore.xbias.tv)={seed3}
.param seed4=0.4155
.nodeset v(xcore.xbias.rb)={seed4}

* vb_src loop
.param seed5=0.4029
.nodeset v(xcore.xbias.d)={seed5}
.param seed6=0.2687
.nodeset v(xcore.xbias.qs)={seed6}
.param seed7=0.6696
.nodeset v(xcore.xbias.vbr)={seed7}
.param seed8=0.7444
.nodeset v(xcore.xbias.tg)={seed8}
.param seed9=0.4538
.nodeset v(xcore.xbias.ga)={seed9}
.param seed10=0.4555
.nodeset v(xcore.xbias.gb)={seed10}
.param seed11=1.2500
.nodeset v(xcore.xbias.gp)={seed11}
.param seed12=1.2817
.nodeset v(xcore.xbias.g2)={seed12}
.param seed13=0.2823
.nodeset v(xcore.xbias.g2l)={seed13}
.param seed14=0.2823
.nodeset v(xcore.xbias.g2p)={seed14}
.param seed15=0.6908
.nodeset v(xcore.xbias.x)={seed15}
.param seed16=1.0179
.nodeset v(xcore.xbias.gsp)={seed16}

* bias lines
.param seed17=0.6696
.nodeset v(xcore.vb_src)={seed17}
.param seed18=0.9074
.nodeset v(xcore.vb_cas)={seed18}
.param seed19=0.5639
.nodeset v(xcore.ib_amp)={seed19}

* output amplifier loop
.param seed20=1.0998
.nodeset v(xcore.xamp.tail)={seed20}
.param seed21=0.7973
.nodeset v(xcore.xamp.c1)={seed21}
.param seed22=0.7968
.nodeset v(xcore.xamp.c2)={seed22}
.param seed23=0.5164
.nodeset v(xcore.xamp.d2)={seed23}
.param seed24=0.5292
.nodeset v(xcore.xamp.x)={seed24}
.param seed25=0.1623
.nodeset v(xcore.xamp.m3)={seed25}
.param seed26=0.1624
.nodeset v(xcore.xamp.m4)={seed26}
.param seed27=0.4000
.nodeset v(xcore.sum)={seed27}
.param seed28=0.4000
.nodeset v(xcore.vpf)={seed28}
.param seed29=0.9007
.nodeset v(vout)={seed29}

* the same nodes in seed order, for the benches' control blocks
.control
set seed_nodes = ( xcore.xbias.pg xcore.xbias.ov xcore.xbias.ova xcore.xbias.tv xcore.xbias.rb xcore.xbias.d xcore.xbias.qs xcore.xbias.vbr xcore.xbias.tg xcore.xbias.ga xcore.xbias.gb xcore.xbias.gp xcore.xbias.g2 xcore.xbias.g2l xcore.xbias.g2p xcore.xbias.x xcore.xbias.gsp xcore.vb_src xcore.vb_cas xcore.ib_amp xcore.xamp.tail xcore.xamp.c1 xcore.xamp.c2 xcore.xamp.d2 xcore.xamp.x xcore.xamp.m3 xcore.xamp.m4 xcore.sum xcore.vpf vout )
.endc
