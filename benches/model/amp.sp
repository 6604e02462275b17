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

.control
set num_threads=1
set numdgt=10
foreach level 0.4 0.4147
  alter vcm dc = $level
  set prev = "$curplot"
  dc isum 0 200u 2.5u
  strcmp same "$curplot" "$prev"
  if $same ne 0
    let common_v = $level
    let points = length(v(vout))
    print common_v points
    * the sink current is 2.5u times the point index
    let index = 0
    dowhile index lt points
      let sink_a = 2.5u * index
      let vout_v = v(vout)[index]
      let error_v = $level - v(sum)[index]
      let feedback_ohm = 0
      if index gt 0
        let feedback_ohm = (v(vout)[index] - v(sum)[index]) / sink_a
      end
      print sink_a vout_v error_v feedback_ohm
      let index = index + 1
    end
  else
    echo "sweep failed at $level"
  end
  destroy all
end
.endc
.end
