* {{ cell }} {{ related }} to {{ pin }} hold of {{ pin }} before the enable edge, side state {{ state }}, {{ corner }}
{% for line in models %}{{ line }}
{% endfor %}.include "{{ netlist }}"
.option {{ options }} noinit
.temp {{ temp }}

Vvdd vdd 0 {{ vdd }}
X1 {{ ports }} {{ cell }}
{% for tie in ties %}V{{ tie.pin }} {{ tie.node }} 0 {{ tie.level }}
{% endfor %}Vin in 0 {{ disabled }}

* another driver pulls the output from its floating level to the level the
* enable edge starts from, holds it there and lets go
Vdrive drive 0 {{ held }}
Vgate gate 0 pwl(0 0 {{ close }} 0 {{ closed }} 1 {{ open }} 1 {{ release }} 0)
Shold out drive gate 0 holder
.model holder sw vt=0.5 vh=0 ron={{ on_resistance }} roff={{ off_resistance }}

.control
set num_threads=1
tran {{ step }} {{ release }} 0 {{ step }}

* every free node at the release, one point a node
let last = length(time) - 1
{% for node in nodes %}echo "POINT {{ loop.index0 }}"
let r_level = v({{ node }})[last]
echo "RESULT {{ loop.index0 }} $&r_level"
{% endfor %}quit
.endc
.end
