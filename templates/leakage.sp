* {{ cell }} leakage in {{ count }} states, {{ corner }}
{% for line in models %}{{ line }}
{% endfor %}.include "{{ netlist }}"
.option {{ options }} noinit
* The default gmin of 1e-12 S across every junction adds picoamperes, fifty
* times the leakage of nand2_1 with A high and B low, so it is lowered here.
.option gmin={{ gmin }}
.temp {{ temp }}

Vpwr vpwr 0 {{ vdd }}
Vpb vpb 0 {{ vdd }}
Vgnd vgnd 0 0
Vnb vnb 0 0
X1 {{ ports }} {{ cell }}
{% for input in inputs %}V{{ input.pin }} {{ input.node }} 0 pwl({{ input.first_pwl }})
{% endfor %}
.control
set num_threads=1
{% for vector in vectors %}compose p_{{ vector.name }} values {{ vector.values }}
{% endfor %}
foreach i {{ indices }}
{% for vector in vectors %}  let a_{{ vector.name }} = p_{{ vector.name }}[$i]
{% endfor %}
  * flop load, clock pulse, then the state
{% for input in inputs %}  alter @v{{ input.pin }}[pwl] = [ 0 $&a_{{ input.pin }}0{% for time in times %} {{ time.from }} $&a_{{ input.pin }}{{ loop.index0 }} {{ time.to }} $&a_{{ input.pin }}{{ loop.index }}{% endfor %} ]
{% endfor %}  echo "POINT $i"

  * Single points of the supply current scatter by about 1e-17 A, near 1%
  * of the smallest nand2_1 state, so we average over the hold.
  tran {{ step }} {{ stop }} 0 {{ step }}
  meas tran m_pwr avg i(vpwr) from={{ half }} to={{ stop }}
  meas tran m_pb avg i(vpb) from={{ half }} to={{ stop }}
  meas tran m_gnd avg i(vgnd) from={{ half }} to={{ stop }}
  meas tran m_nb avg i(vnb) from={{ half }} to={{ stop }}
  meas tran e_pwr avg i(vpwr) from={{ quarter }} to={{ half }}
  meas tran e_pb avg i(vpb) from={{ quarter }} to={{ half }}
  let r_power = -(m_pwr + m_pb) * {{ vdd }} * 1e9
  let r_return = (m_gnd + m_nb) * {{ vdd }} * 1e9
  let r_early = -(e_pwr + e_pb) * {{ vdd }} * 1e9
  let last = length(time) - 1
{% for output in outputs %}  let r_{{ output }} = v({{ output }})[last]
{% endfor %}  echo "RESULT $i $&r_power $&r_return $&r_early{% for output in outputs %} $&r_{{ output }}{% endfor %}"
end
quit
.endc
.end
