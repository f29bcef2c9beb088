* {{ cell }} {{ related }} to {{ pin }} internal energy, side state {{ state }}, {{ corner }}
{% for line in models %}{{ line }}
{% endfor %}.include "{{ netlist }}"
.option {{ options }} noinit
.temp {{ temp }}

Vvdd vdd 0 {{ vdd }}
X1 {{ ports }} {{ cell }}
{% for tie in ties %}V{{ tie.pin }} {{ tie.node }} 0 {% if tie.pwl %}pwl({{ tie.pwl }}){% else %}{{ tie.level }}{% endif %}
{% endfor %}Vin in 0 pwl({{ first_pwl }})
Cload out 0 1f
{% for node in history %}.ic v({{ node.name }})={{ node.value }}
{% endfor %}
.control
set num_threads=1
{% for vector in vectors %}compose p_{{ vector.name }} values {{ vector.values }}
{% endfor %}
* made in the constant plot, so that every tran's plot sees them
let f_step = 0
let f_stop = 0
let f_tries = 0
let last = 0
let t_last = 0
let r_run = 0
let r_charge = 0
let r_current = 0
let r_peak = 0
foreach i {{ indices }}
{% for vector in vectors %}  let a_{{ vector.name }} = p_{{ vector.name }}[$i]
{% endfor %}
  alter cload = $&a_cl
  alter @vin[pwl] = [ 0 $&a_v0{{ preamble }}{% for k in levels %} $&a_tw{{ loop.index0 }} $&a_lv{{ loop.index0 }}{% endfor %} ]
  if a_up > 0
    set out_edge = rise
  else
    set out_edge = fall
  end
  echo "POINT $i"
{% if fixed_step %}
  tran {{ fixed_step }} $&a_cstop 0 {{ fixed_step }}
{% else %}
  * coarse run for the window and the step
  tran $&a_cstep $&a_cstop 0 $&a_cstep
  meas tran c_out when v(out)=$&a_vout $out_edge=1 td={{ lead }}
  meas tran c_lo when v(out)=$&a_vlo $out_edge=1 td={{ lead }}
  meas tran c_hi when v(out)=$&a_vhi $out_edge=1 td={{ lead }}
  let f_tr = abs(c_hi - c_lo)
  let f_step = f_tr / {{ step_divisor }}
  let f_stop = c_out + {{ energy_settle }} * f_tr
  if f_stop < a_end
    let f_stop = a_end
  end

  * one edge, run on until the supply current has settled
  tran $&f_step $&f_stop 0 $&f_step
{% endif %}
  let last = length(time) - 1
  let t_last = time[last]
  let r_run = t_last - {{ lead }}
  meas tran q_vdd integ i(vvdd) from={{ lead }} to=$&t_last
  let r_charge = -q_vdd
  let r_current = -i(vvdd)[last]
  let p_abs = abs(i(vvdd))
  let r_peak = vecmax(p_abs)
{% if not fixed_step %}
  * After the edge, internal nodes can draw a small current for tens of ns,
  * so the run is doubled until the current is a small share of its peak.
  * The step grows with the run, and truncation error control keeps the
  * edge itself fine.
  let f_tries = 0
  while abs(r_current) > {{ peak_share }} * r_peak & f_tries < {{ retries }}
    let f_stop = f_stop + r_run
    if f_step < r_run / {{ tail_steps }}
      let f_step = r_run / {{ tail_steps }}
    end
    tran $&f_step $&f_stop 0 $&f_step
    let last = length(time) - 1
    let t_last = time[last]
    let r_run = t_last - {{ lead }}
    meas tran q_vdd integ i(vvdd) from={{ lead }} to=$&t_last
    let r_charge = -q_vdd
    let r_current = -i(vvdd)[last]
    let p_abs = abs(i(vvdd))
    let r_peak = vecmax(p_abs)
    let f_tries = f_tries + 1
  end
{% else %}
  let f_tries = 0
{% endif %}
  meas tran i_lead find i(vvdd) at={{ lead }}

  * leakage is the mean static power before and after the edge, over the run
  let e_leak = {{ vdd }} * (-i_lead + r_current) / 2 * r_run
  let r_energy = ({{ vdd }} * r_charge - e_leak - a_cv) * 1e12

  meas tran r_start find v(out) at={{ lead }}
  let r_end = v(out)[last]
  echo "RESULT $i $&r_energy $&r_start $&r_end $&r_charge $&r_current $&r_run $&r_peak $&f_tries"
end
quit
.endc
.end
