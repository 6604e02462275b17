GOURI model block: every unit of the string and of the feedback resistor
* the string carries about one unit current from VREF; R_FB spans 0.400 V to mid-scale
.include spice/gouri_rstring.spice
.include spice/gouri_rfb.spice

Vtop TOP 0 0.41565
Istring BOT 0 dc 2.3u
XSTR TOP BOT TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10
+ TAP11 TAP12 TAP13 TAP14 TAP15 0 gouri_rstring

Vout OUT 0 0.9
Vsum SUM 0 0.4
XRFB OUT SUM 0 gouri_rfb

.control
set num_threads=1
set numdgt=10
set prev = "$curplot"
op
strcmp same "$curplot" "$prev"
if $same ne 0
  let string_current_a = -i(vtop)
  let feedback_current_a = -i(vout)
  print string_current_a feedback_current_a
  let string_node = vector(17)
  let feedback_node = vector(17)
  let string_node[0] = v(bot)
  let feedback_node[0] = v(out)
  let index = 1
  dowhile index lt 16
    set name = "$&index"
    let string_node[index] = v(tap$name)
    let feedback_node[index] = v(xrfb.n$name)
    let index = index + 1
  end
  let string_node[16] = v(top)
  let feedback_node[16] = v(sum)
  let index = 0
  dowhile index lt 16
    set name = "$&index"
    let string_ohm_$name = (string_node[index + 1] - string_node[index]) / string_current_a
    let feedback_ohm_$name = (feedback_node[index] - feedback_node[index + 1]) / feedback_current_a
    print string_ohm_$name feedback_ohm_$name
    let index = index + 1
  end
else
  echo "op failed"
end
.endc
.end
