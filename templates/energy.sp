* {{ cell }} {{ related }} to {{ pin }} internal energy, side state {{ state }}, {{ corner }}
{% for line in models %}{{ line }}
{% endfor %}.include "{{ netlist }}"
.option {{ options }} noinit
.temp {{ temp }}

Vvdd vdd 0 {{ vdd }}
X1 {{ ports }} {{ cell }}
* seeds of the final state's operating point, set from a run's last point
{% for node in nodes %}.param {{ node.param }}=0
.nodeset v({{ node.name }})={ {{- node.param -}} }
{% endfor %}{% for tie in ties %}V{{ tie.pin }} {{ tie.node }} 0 {% if tie.pwl %}pwl({{ tie.pwl }}){% else %}{{ tie.level }}{% endif %}
{% endfor %}Vin in 0 pwl({{ first_pwl }})
Cload out 0 1f
{% for node in history %}.ic v({{ node.name }})={{ node.value }}
{% endfor %}
.control
set num_threads=1
{% for vector in vectors %}compose p_{{ vector.name }} values {{ vector.values }}
{% endfor %}
* made in the constant plot, so that every tran's and op's plot sees them
let f_step = 0
let f_stop = 0
let last = 0
let t_end = 0
let r_window = 0
let r_charge = 0
let r_current = 0
let r_start = 0
let r_end = 0
let r_leak = 0
let r_held = 0
let o_up = -1
let o_leak = 0
let o_held = 0
{% for node in nodes %}let s_{{ node.param }} = 0
{% endfor %}
foreach i {{ indices }}
{% for vector in vectors %}  let a_{{ vector.name }} = p_{{ vector.name }}[$i]
{% endfor %}
  alter cload = $&a_cl
  alter @vin[pwl] = [ 0 $&a_v0{{ preamble }}{% for k in levels %} $&a_tw{{ loop.index0 }} $&a_lv{{ loop.index0 }}{% endfor %} ]
{% for tie in ties %}{% if tie.pwl %}  alter @v{{ tie.pin }}[pwl] = [ {{ tie.pwl }} ]
{% endif %}{% endfor %}  if a_up > 0
    set out_edge = rise
  else
    set out_edge = fall
  end
  echo "POINT $i"
{% if fixed_step %}
  * reference run over the whole window at a fixed step
  let f_stop = a_cstop + {{ energy_window }}
  tran {{ fixed_step }} $&f_stop 0 {{ fixed_step }}
  meas tran c_out when v(out)=$&a_vout $out_edge=1 td={{ lead }}
  let t_end = c_out + {{ energy_window }}
  let last = length(time) - 1
  if t_end > time[last]
    let t_end = time[last]
  end
  let r_window = t_end - c_out
  meas tran q_window integ i(vvdd) from={{ lead }} to=$&t_end
  let r_charge = -q_window
{% else %}
  * The coarse run covers the edge and the window. Its tail past the fine
  * run is integrated here, and its last point seeds the operating point.
  let f_stop = a_cstop + {{ energy_window }}
  let f_step = f_stop / {{ window_steps }}
  tran $&f_step $&f_stop 0 $&f_step
  meas tran c_out when v(out)=$&a_vout $out_edge=1 td={{ lead }}
  meas tran c_lo when v(out)=$&a_vlo $out_edge=1 td={{ lead }}
  meas tran c_hi when v(out)=$&a_vhi $out_edge=1 td={{ lead }}
  let t_end = c_out + {{ energy_window }}
  let last = length(time) - 1
  if t_end > time[last]
    let t_end = time[last]
  end
  let r_window = t_end - c_out
  let f_tr = abs(c_hi - c_lo)
  let f_step = f_tr / {{ step_divisor }}
  let f_stop = c_out + {{ energy_settle }} * f_tr
  if f_stop < a_end
    let f_stop = a_end
  end
  if f_stop > t_end
    let f_stop = t_end
  end
  let r_charge = 0
  if f_stop < t_end
    meas tran q_tail integ i(vvdd) from=$&f_stop to=$&t_end
    let r_charge = -q_tail
  end
{% endif %}
  meas tran i_end find i(vvdd) at=$&t_end
  let r_current = -i_end
  meas tran v_end find v(out) at=$&t_end
  let r_end = v_end
{% for node in nodes %}  let s_{{ node.param }} = v({{ node.name }})[last]
{% endfor %}
{% if not fixed_step %}
  * one edge, maximum step a fraction of the output transition
  tran $&f_step $&f_stop 0 $&f_step
  meas tran q_edge integ i(vvdd) from={{ lead }} to=$&f_stop
  let r_charge = r_charge - q_edge
{% endif %}
  meas tran v_start find v(out) at={{ lead }}
  let r_start = v_start

  * The final state's own leakage, at an operating point with the inputs
  * at their final levels, seeded by the last point of the first run of
  * each output edge. A reset drops every alter, and each point sets its
  * own again.
  if o_up ne a_up
{% for node in nodes %}    alterparam {{ node.param }} = $&s_{{ node.param }}
{% endfor %}    reset
    alter @vin[pwl] = [ 0 $&a_lv{{ levels | length - 1 }} 1 $&a_lv{{ levels | length - 1 }} ]
{% for tie in ties %}{% if tie.pwl %}    alter @v{{ tie.pin }}[pwl] = [ 0 {{ tie.level }} 1 {{ tie.level }} ]
{% endif %}{% endfor %}    op
    let o_leak = -i(vvdd)
    let o_held = v(out)
    let o_up = a_up

    * The seeds also set a transient's initial operating point, so they go
    * back to zero to leave the next point's start as the first point's.
{% for node in nodes %}    alterparam {{ node.param }} = 0
{% endfor %}    reset
  end
  let r_leak = o_leak
  let r_held = o_held

  * the supply energy over the window, less the final leakage and the load's CV^2
  let e_leak = {{ vdd }} * r_leak * (t_end - {{ lead }})
  let r_energy = ({{ vdd }} * r_charge - e_leak - a_cv) * 1e12
  echo "RESULT $i $&r_energy $&r_start $&r_end $&r_held $&r_charge $&r_current $&r_leak $&r_window"
end
quit
.endc
.end
