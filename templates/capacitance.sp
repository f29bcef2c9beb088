* {{ cell }} pin {{ pin }} capacitance, side state {{ state }}, slew {{ slew }} ns, load {{ load }} pF, {{ corner }}
{% for line in models %}{{ line }}
{% endfor %}.include "{{ netlist }}"
.option {{ options }} noinit
.temp {{ temp }}

Vvdd vdd 0 {{ vdd }}
X1 {{ ports }} {{ cell }}
{% for tie in ties %}V{{ tie.pin }} {{ tie.node }} 0 {{ tie.level }}
{% endfor %}Vin in 0 pwl({{ first_pwl }})
{% if load_farad %}Cload out 0 {{ load_farad }}
{% endif %}
.control
set num_threads=1
{% for vector in vectors %}compose p_{{ vector.name }} values {{ vector.values }}
{% endfor %}
foreach i 0 1
{% for vector in vectors %}  let a_{{ vector.name }} = p_{{ vector.name }}[$i]
{% endfor %}
  alter @vin[pwl] = [ 0 $&a_v0{% for k in levels %} {{ times[loop.index0] }} $&a_lv{{ loop.index0 }}{% endfor %} ]
  echo "POINT $i"

  * charge into the pin while the input moves, with the output free to follow
  tran {{ step }} {{ end }} 0 {{ step }}
  meas tran q_in integ i(vin) from={{ start }} to={{ end }}
  let r_cap = -q_in / (a_v1 - a_v0)
{% if watch %}  let r_start = v(out)[0]
{% else %}  let r_start = v(in)[0]
{% endif %}  echo "RESULT $i $&r_cap $&r_start"
end
quit
.endc
.end
