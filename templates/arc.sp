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
{% if pull %}* the released output is pulled toward the other rail
Rpull out pull {{ pull.ohms }}
Vpull pull 0 {{ pull.level }}
{% endif %}{% if floating %}* the output floats before the enable edge, so its level is set at the operating point
.ic v(out)={{ floating }}
{% endif %}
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
  meas tran c_in when v(in)=$&a_vin $in_edge=1 td={{ lead }}
  meas tran c_start find v(out) at={{ lead }}
  let c_mark = c_start - a_share
  if a_up > 0
    let c_mark = c_start + a_share
  end
  meas tran c_out when v(out)=$&c_mark $out_edge=1 td={{ lead }}
  let f_span = abs(c_out - c_in)
  if f_span < a_edge
    let f_span = a_edge
  end
  * the released output moves slowly, so the driver's turn-off is caught
  * with a finer step than an edge needs
  let f_step = f_span / ({{ step_divisor }} * {{ disable_refine }})
  let f_stop = c_out + {{ settle }} * f_span

  * the driver turns off and the pull moves the output
  tran $&f_step $&f_stop 0 $&f_step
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
  * the time at which the output has moved a tenth of the swing
  let f_mark = r_start - a_share
  if a_up > 0
    let f_mark = r_start + a_share
  end
  meas tran f_out when v(out)=$&f_mark $out_edge=1 td={{ lead }}
  let r_delay = f_out - f_in
  let r_slew = a_share
{% else %}
  meas tran f_out when v(out)=$&a_vout $out_edge=1 td={{ lead }}
  meas tran f_lo when v(out)=$&a_vlo $out_edge=1 td={{ lead }}
  meas tran f_hi when v(out)=$&a_vhi $out_edge=1 td={{ lead }}
  let r_delay = f_out - f_in
  let r_slew = abs(f_hi - f_lo) * {{ slew_scale }}
{% endif %}

  * output levels before the edge and at the end of the run
  let r_end = v(out)[length(v(out)) - 1]
  echo "RESULT $i $&r_delay $&r_slew $&r_start $&r_end"
end
quit
.endc
.end
