* {{ cell }} {{ related }} to {{ pin }}, side state {{ state }}, {{ corner }}
{% for line in models %}{{ line }}
{% endfor %}.include "{{ netlist }}"
.option {{ options }} noinit
.temp {{ temp }}

Vvdd vdd 0 {{ vdd }}
X1 {{ ports }} {{ cell }}
{% for tie in ties %}V{{ tie.pin }} {{ tie.node }} 0 {% if tie.pwl %}pwl({{ tie.pwl }}){% else %}{{ tie.level }}{% endif %}
{% endfor %}Vin in 0 pwl({{ first_pwl }})
Cload out 0 1f
{% if hold %}* The output is held just inside its driven rail, so that its load takes
* no current and the held source carries the driver's own current.
Vhold out 0 {{ hold }}
{% endif %}{% if history %}* the output floats before the enable edge, so every node starts where the hold left it
{% for node in history %}.ic v({{ node.name }})={{ node.value }}
{% endfor %}{% endif %}
.control
set num_threads=1
{% for vector in vectors %}compose p_{{ vector.name }} values {{ vector.values }}
{% endfor %}
foreach i {{ indices }}
{% for vector in vectors %}  let a_{{ vector.name }} = p_{{ vector.name }}[$i]
{% endfor %}
  * the load and the input edge are device parameters, so alter needs no reset
  alter cload = $&a_cl
  alter @vin[pwl] = [ 0 $&a_v0{{ preamble }}{% for k in levels %} $&a_tw{{ loop.index0 }} $&a_lv{{ loop.index0 }}{% endfor %} ]
  * the edges that the function and sense give
  if a_inup > 0
    set in_edge = rise
  else
    set in_edge = fall
  end
  if a_up > 0
    set out_edge = rise
  else
    set out_edge = fall
  end
  echo "POINT $i"
{% if fixed_step %}
  * reference run with a fixed maximum step
  tran {{ fixed_step }} $&a_cstop 0 {{ fixed_step }}
{% elif disable %}
  * coarse run for the window and the step
  tran $&a_cstep $&a_cstop 0 $&a_cstep
  meas tran c_held find i(vhold) at={{ lead }}
  let c_current = i(vhold)
  let c_end = c_current[length(c_current) - 1]
  let c_low = {{ release }} * c_held
  * a driver that never lets go is left to the point's check
  if abs(c_end) < abs(c_low)
    let c_high = (1 - {{ release }}) * c_held
    meas tran c_out when i(vhold)=$&c_low cross=last td={{ lead }}
    meas tran c_top when i(vhold)=$&c_high cross=last td={{ lead }}
    * The held current dies away in tens of ps at a fast TE_B edge, often
    * well after TE_B's 50% point, so the step is a share of its fall from
    * 90% to 10%. The share is a quarter of an edge's, because a tenth lies
    * in the current's tail, where an edge's share let ebufn_2 go 0.9 ps late
    * at the slowest TE_B edge.
    let f_fall = abs(c_out - c_top)
    let f_step = f_fall / ({{ step_divisor }} * {{ disable_refine }})
    let f_stop = c_out + {{ settle }} * f_fall
    if f_stop < a_end
      let f_stop = a_end
    end

    * the driver lets go of the held output
    tran $&f_step $&f_stop 0 $&f_step
  end
{% else %}
  * coarse run for the window and the step
  tran $&a_cstep $&a_cstop 0 $&a_cstep
  meas tran c_out when v(out)=$&a_vout $out_edge=1 td={{ lead }}
  meas tran c_lo when v(out)=$&a_vlo $out_edge=1 td={{ lead }}
  meas tran c_hi when v(out)=$&a_vhi $out_edge=1 td={{ lead }}
  let f_tr = abs(c_hi - c_lo)
  let f_step = f_tr / {{ step_divisor }}
  let f_stop = c_out + {{ settle }} * f_tr
  if f_stop < a_end
    let f_stop = a_end
  end

  * one edge, maximum step a fraction of the output transition
  tran $&f_step $&f_stop 0 $&f_step
{% endif %}
  meas tran f_in when v(in)=$&a_vin $in_edge=1 td={{ lead }}
  meas tran r_start find v(out) at={{ lead }}
{% if disable %}
  * the held current before the edge, and the last time it falls to its release share
  meas tran r_held find i(vhold) at={{ lead }}
  let p_current = i(vhold)
  let r_end = p_current[length(p_current) - 1]
  let f_mark = {{ release }} * r_held
  let r_delay = 0
  let r_share = 0
  if abs(r_end) < abs(f_mark)
    meas tran f_out when i(vhold)=$&f_mark cross=last td={{ lead }}
    meas tran f_current find i(vhold) when i(vhold)=$&f_mark cross=last td={{ lead }}
    let r_delay = f_out - f_in
    let r_share = f_current / r_held
  end
  echo "RESULT $i $&r_delay $&r_share $&r_start $&r_held $&r_end"
{% else %}
  meas tran f_out when v(out)=$&a_vout $out_edge=1 td={{ lead }}
  meas tran f_lo when v(out)=$&a_vlo $out_edge=1 td={{ lead }}
  meas tran f_hi when v(out)=$&a_vhi $out_edge=1 td={{ lead }}
  let r_delay = f_out - f_in
  let r_slew = abs(f_hi - f_lo) * {{ slew_scale }}

  * output levels before the edge and at the end of the run
  let r_end = v(out)[length(v(out)) - 1]
  echo "RESULT $i $&r_delay $&r_slew $&r_start $&r_end"
{% endif %}
end
quit
.endc
.end
