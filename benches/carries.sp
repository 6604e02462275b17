GOURI carries: the 63 MSB carries, code 16j-1 to 16j, codes held static
* every code is an operating point of the whole core with the drives held static;
* a failed point prints nan, because a failed op leaves the previous plot current
.include benches/common/dut.inc
.include benches/common/static.inc
.include spice/gouri_core.spice
Vdd VDD 0 {vdd}
Vcode CODE 0 0
Vclk CLK 0 0
Vrst RST_N 0 0
Vstatic STATIC 0 {vdd}
* a cold direct newton solve of the whole core fails (design notes, 74), so each point
* is seeded with the previous point's solution; the first takes gmin stepping.
* A seeded point stops short on its seed's side by up to the tolerance (0.006 lsb a
* step at the default reltol), so each point is solved again from its own solution at
* reltol 1e-6. Solving at 1e-6 from the start stalled gmin stepping at ff_cold.
* The logic-level nodes are seeded at the code of each solve itself (design notes, 90).
.include benches/common/seed.inc
.include benches/common/seed_code.inc
.option klu
.control
set num_threads=1

* codes: 0 and 1023 for the end-point lsb, then 16j-1 and 16j for j = 1..63
let codes = vector(128)
let codes[1] = 1023
let carry = 1
while carry lt 64
  let codes[2 * carry] = 16 * carry - 1
  let codes[2 * carry + 1] = 16 * carry
  let carry = carry + 1
end
let vout_v = vector(128)
let error_v = vector(128)
let common_v = vector(128)
set failed = 0

set k = 0
repeat 128
  let code_value = codes[$k]
  set code = "$&code_value"
  foreach pass coarse fine
    strcmp coarse "$pass" "coarse"
    if $coarse ne 0
      option reltol=1e-6
    end
    alter vcode dc = $code
    set prev = "$curplot"
    op
    strcmp same "$curplot" "$prev"
    if $same = 0
      set failed = 1
    else
      set point = "$curplot"
      let code1023 = code_value eq 1023
      if $coarse ne 0 & code1023
        * cell 0 with every cell on: source vds, cascode vds, switch drop
        let t = v(xcore.xarr.cs0)
        echo "src_vds_v = $&t"
        let t = v(xcore.c0) - v(xcore.xarr.cs0)
        echo "cas_vds_v = $&t"
        let t = (v(xcore.sum) - v(xcore.c0)) * 1000
        echo "switch_drop_mv = $&t"
      end

      * seeds for the next solve: the logic's at its code, the loops' from this one
      let next_code = code_value
      if ($coarse ne 0) & ($k lt 127)
        let kn = $k + 1
        let next_code = codes[kn]
      end
      alterparam seed_code = $&next_code
      set index = 0
      foreach node $seed_nodes
        let t = v($node)
        alterparam seed$index = $&t
        let next = $index + 1
        set index = "$&next"
      end

      * copied plot to plot: a printed value keeps only six digits
      let point_vout = v(vout)
      let point_error = v(xcore.vpf) - v(xcore.sum)
      let point_common = v(xcore.vpf)
      setplot const
      let vout_v[$k] = {$point}.point_vout
      let error_v[$k] = {$point}.point_error
      let common_v[$k] = {$point}.point_common
      destroy all

      * the deck's options, and the seeds, return with the reset
      reset
    end
  end
  let kn = $k + 1
  set k = "$&kn"
end

if $failed ne 0
  echo "a point failed"
  echo "lsb_mv = nan"
  repeat 63
    echo "step_lsb = nan"
  end
  echo "inl_bow_lsb = nan"
  echo "cmrr_db = nan"
else
  let lsb = (vout_v[1] - vout_v[0]) / 1023
  let lsb_mv = lsb * 1000
  let t = vout_v[0]
  echo "vout0_v = $&t"
  let t = vout_v[1]
  echo "vout1023_v = $&t"
  echo "lsb_mv = $&lsb_mv"

  * steps, and the amplifier's input error against its common mode at each carry
  let steps = vector(64) * 0
  let cmrr_min = 1e9
  let carry = 1
  while carry lt 64
    let step = (vout_v[2 * carry + 1] - vout_v[2 * carry]) / lsb
    let steps[carry] = step - 1
    echo "step_lsb = $&step"
    let dcm = abs(common_v[2 * carry + 1] - common_v[2 * carry])
    let derr = abs(error_v[2 * carry + 1] - error_v[2 * carry])
    if derr lt 1e-9
      let derr = 1e-9
    end
    let cmrr = 20 * log10(dcm / derr)
    if cmrr lt cmrr_min
      let cmrr_min = cmrr
    end
    if carry eq 63
      let t = -(error_v[2 * carry + 1] - error_v[2 * carry]) / lsb
      echo "cmrr_term_lsb_j63 = $&t"
      let t = (common_v[2 * carry + 1] - common_v[2 * carry]) * 1000
      echo "common_step_mv_j63 = $&t"
    end
    let carry = carry + 1
  end
  echo "cmrr_db = $&cmrr_min"

  * inl that the carries imply with uniform string steps, end-point lsb:
  * inl(16j + b) = sum(e_1..e_j) - (15j + b) total / 960, total the sum of the 63 carry errors
  let total_error = 0
  let carry = 1
  while carry lt 64
    let total_error = total_error + steps[carry]
    let carry = carry + 1
  end
  let bow = 0
  let partial = 0
  let carry = 0
  while carry lt 64
    let partial = partial + steps[carry]
    let inl = partial - 15 * carry * total_error / 960
    if abs(inl) gt bow
      let bow = abs(inl)
    end
    let inl = inl - 15 * total_error / 960
    if abs(inl) gt bow
      let bow = abs(inl)
    end
    let carry = carry + 1
  end
  echo "inl_bow_lsb = $&bow"
  echo "carry_error_sum_lsb = $&total_error"
end
.endc
.end
