* {{ cell }} pin {{ pin }} capacitance, side state {{ state }}, {{ corner }}
{% for line in models %}{{ line }}
{% endfor %}.include "{{ netlist }}"
.option {{ options }} noinit
.temp {{ temp }}

.param vdd={{ vdd }} v0=0 v1={{ vdd }}
Vvdd vdd 0 'vdd'
X1 {{ ports }} {{ cell }}
{% for tie in ties %}V{{ tie.pin }} {{ tie.node }} 0 {{ tie.level }}
{% endfor %}Vin in 0 pwl(0 'v0' {{ start }} 'v0' {{ start + ramp }} 'v1')

.control
set num_threads=1
compose p_v0 values {{ v0 }}
compose p_v1 values {{ v1 }}

foreach i {{ indices }}
  let a_v0 = p_v0[$i]
  let a_v1 = p_v1[$i]
  alterparam v0 = $&a_v0
  alterparam v1 = $&a_v1
  reset
  echo "POINT $i"

  * charge into the pin over the swing
  tran {{ step }} {{ stop }} 0 {{ step }}
  meas tran q_in integ i(vin) from=0 to={{ stop }}
  let r_cap = -q_in / (a_v1 - a_v0)
  echo "RESULT $i $&r_cap"
end
quit
.endc
.end
