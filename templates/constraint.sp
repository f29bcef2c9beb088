* {{ cell }} {{ table }}, {{ corner }}
{% for line in models %}{{ line }}
{% endfor %}.include "{{ netlist }}"
.option {{ options }} noinit
.temp {{ temp }}

Vvdd vdd 0 {{ vdd }}
X1 {{ ports }} {{ cell }}
{% for source in sources %}V{{ source.name }} {{ source.node }} 0 pwl({{ source.first }})
{% endfor %}{% for join in joins %}B{{ join.name }} {{ join.node }} 0 V = {{ join.expression }}
{% endfor %}Cload {{ output }} 0 {{ load }}

.control
set num_threads=1
{% for vector in vectors %}compose p_{{ vector.name }} values {{ vector.values }}
{% endfor %}
* A vector first made after a tran lives in that run's plot and is gone
* after the next tran, so every name the loop sets is made here first.
{% for vector in vectors %}let a_{{ vector.name }} = 0
{% endfor %}{% for source in sources %}{% for knot in source.knots %}let k_{{ knot.time }} = 0
{% endfor %}{% endfor %}{% for name in ["x", "xp", "xf", "w", "d0", "d_rail", "vp", "vf", "k_stage", "k_next", "k_status", "n_fine", "n_coarse", "m_fine", "m_step", "m_tail", "m_stop", "m_alt", "m_ref", "m_at", "m_qs", "m_qe", "m_old", "m_new", "m_d", "m_r", "m_ok", "m_keep", "e_x", "e_r", "e_d", "e_qs", "e_qe", "r_xp", "r_w", "r_d0", "r_ex", "r_ed"] %}let {{ name }} = 0
{% endfor %}
foreach i {{ indices }}
{% for vector in vectors %}  let a_{{ vector.name }} = p_{{ vector.name }}[$i]
{% endfor %}
  if a_up > 0
    set q_edge = rise
  else
    set q_edge = fall
  end
  echo "POINT $i"
  let xp = a_xp
  let xf = a_xf
  let w = {{ coarse_width }}
  let d0 = 0
  let d_rail = 0
  let vp = 0
  let vf = 0
  let k_stage = 0
  let k_status = 0
  let n_fine = 0
  let n_coarse = 0
  let e_x = 0
  let e_r = 0
  let e_d = 0
  let e_qs = 0
  let e_qe = 0

  * Stages: 0 settled run at the largest coarse step, for the run lengths,
  * 1 fine settled run, 2 and 3 coarse passing and failing ends, 4 coarse
  * bisection, 7 fine bisection, then 5 and 6 fine runs at an end that no
  * fine run has decided yet, 9 done. A fine run that contradicts the coarse
  * bracket widens it away from the other end, never past the first ends.
  while k_stage < 9
    let x = floor((xp + xf) / (2 * {{ grid }}) + 0.5) * {{ grid }}
    if k_stage < 2
      let x = a_xs
    end
    if k_stage = 2
      let x = xp
    end
    if k_stage = 5
      let x = xp
    end
    if k_stage = 3
      let x = xf
    end
    if k_stage = 6
      let x = xf
    end

    * step of this run
    let m_fine = 0
    if k_stage = 1
      let m_fine = 1
    end
    if k_stage > 4
      let m_fine = 1
    end
    * coarse steps shrink with the bracket
    let m_step = (xp - xf) / 8
    if m_step > {{ coarse_step_max }}
      let m_step = {{ coarse_step_max }}
    end
    if m_step < {{ coarse_step }}
      let m_step = {{ coarse_step }}
    end
    if k_stage < 4
      let m_step = {{ coarse_step_max }}
    end
    if m_fine > 0
      let m_step = {{ fine_step }}
    end

    * a run after the rough one ends once a passing output is well on its rail
    let m_tail = {{ limit }} * d0 + 3 * d_rail
    if k_stage = 0
      let m_tail = {{ window }}
    end

    * stimulus at this offset
{% for source in sources %}{% for knot in source.knots %}    let k_{{ knot.time }} = a_{{ knot.time }}{{ knot.shift }}
{% endfor %}    alter @v{{ source.name }}[pwl] = [{% for knot in source.knots %} $&k_{{ knot.time }} $&a_{{ knot.volts }}{% endfor %} ]
{% endfor %}
    let m_stop = a_sa{{ shift_stop_a }}
    let m_alt = a_sb{{ shift_stop_b }}
    if m_alt > m_stop
      let m_stop = m_alt
    end
    let m_stop = m_stop + m_tail
    * a settled run ends before its far edge, which only has to come late enough
    if k_stage < 2
      let m_stop = a_rf{{ shift_reference }} + m_tail
    end
    tran $&m_step $&m_stop 0 $&m_step
    if m_fine > 0
      let n_fine = n_fine + 1
    else
      let n_coarse = n_coarse + 1
    end

    * output before the capturing edge and at the end of the run
    let m_ref = a_rf{{ shift_reference }}
    let m_at = a_bf{{ shift_before }}
    meas tran q_start find v({{ output }}) at=$&m_at
    let m_qs = q_start
    let m_qe = v({{ output }})[length(v({{ output }})) - 1]
    let m_old = 0
    if abs(m_qs - a_qo) <= {{ rail }}
      let m_old = 1
    end
    let m_new = 0
    if abs(m_qe - a_qn) <= {{ rail }}
      let m_new = 1
    end
    let m_d = 0
    let m_r = 0
    let m_ok = 0
    if m_old > 0
      if m_new > 0
        * the last crossing, so that an output that dips back is timed from its final edge
        meas tran q_cross when v({{ output }})=$&a_vq $q_edge=last td=$&m_at
        let m_d = q_cross - m_ref
        if d0 > 0
          let m_r = m_d / d0
          if m_r <= {{ limit }}
            let m_ok = 1
          end
        end
      end
    end

    * verdict
    let k_next = k_stage
    if m_old = 0
      let k_status = 4
    end
    if m_old > 0
      if k_stage < 2
        if m_new > 0
          let d0 = m_d
          meas tran q_rail when v({{ output }})=$&a_vr $q_edge=last td=$&m_at
          let d_rail = q_rail - q_cross
          let k_next = k_stage + 1
        else
          let k_status = 1
        end
      end
      if k_stage = 2
        if m_ok > 0
          let k_next = 3
        else
          let k_status = 2
        end
      end
      if k_stage = 3
        if m_ok > 0
          let k_status = 3
        else
          let k_next = 4
        end
      end
      if k_stage = 4
        if m_ok > 0
          let xp = x
        else
          let xf = x
        end
      end
      if k_stage = 5
        if m_ok > 0
          let vp = 1
        else
          if xp < a_xp
            let xf = xp
            let vf = 1
            let xp = xp + w
            let w = 2 * w
            if xp > a_xp
              let xp = a_xp
            end
          else
            let k_status = 2
          end
        end
      end
      if k_stage = 6
        if m_ok > 0
          if xf > a_xf
            let xp = xf
            let vp = 1
            let xf = xf - w
            let w = 2 * w
            if xf < a_xf
              let xf = a_xf
            end
          else
            let k_status = 3
          end
        else
          let vf = 1
        end
      end
      if k_stage = 7
        if m_ok > 0
          let xp = x
          let vp = 1
        else
          let xf = x
          let vf = 1
        end
      end
    end

    * next stage
    if k_next = 4
      if xp - xf <= {{ coarse_width }}
        let k_next = 7
      end
    end
    if k_next > 4
      if k_next < 9
        let k_next = 9
        if vf = 0
          let k_next = 6
        end
        if vp = 0
          let k_next = 5
        end
        if xp - xf > {{ resolution }}
          let k_next = 7
        end
      end
    end
    if k_status > 0
      let k_next = 9
    end
    if k_next < 9
      if n_fine + n_coarse >= {{ max_runs }}
        let k_status = 5
        let k_next = 9
      end
    end

    * a fine pass and every verdict that ends the point are reported
    let m_keep = 0
    if k_stage > 4
      if m_ok > 0
        let m_keep = 1
      end
    end
    if k_status > 0
      let m_keep = 1
    end
    if m_keep > 0
      let e_x = x
      let e_r = m_r
      let e_d = m_d
      let e_qs = m_qs
      let e_qe = m_qe
    end
    let k_stage = k_next
  end

  let r_xp = xp * 1e12
  let r_w = (xp - xf) * 1e12
  let r_d0 = d0 * 1e12
  let r_ex = e_x * 1e12
  let r_ed = e_d * 1e12
  echo "RESULT $i $&k_status $&r_xp $&r_w $&r_d0 $&r_ex $&e_r $&r_ed $&e_qs $&e_qe $&n_fine $&n_coarse"
end
quit
.endc
.end
