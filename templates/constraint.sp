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
{% for vector in vectors %}compose list_{{ vector.name }} values {{ vector.values }}
{% endfor %}
* A vector first made after a tran lives in that run's plot and is gone
* after the next tran, so every name the loop sets is made here first.
{% for vector in vectors %}let probe_{{ vector.name }} = 0
{% endfor %}{% for source in sources %}{% for knot in source.knots %}let moved_{{ knot.time }} = 0
{% endfor %}{% endfor %}{% for name in ["offset", "passing", "failing", "widening", "settled_delay", "to_rail", "passing_checked", "failing_checked", "stage", "next_stage", "status", "fine_runs", "coarse_runs", "fine", "max_step", "tail", "stop_time", "later_stop", "reference_time", "before_time", "output_start", "output_end", "at_old", "at_new", "delay", "ratio", "passed", "keep", "seen_offset", "seen_ratio", "seen_delay", "seen_start", "seen_end", "result_passing", "result_width", "result_settled", "result_offset", "result_delay"] %}let {{ name }} = 0
{% endfor %}
foreach point {{ indices }}
{% for vector in vectors %}  let probe_{{ vector.name }} = list_{{ vector.name }}[$point]
{% endfor %}
  if probe_output_rises > 0
    set output_edge = rise
  else
    set output_edge = fall
  end
  echo "POINT $point"
  let passing = probe_passing_offset
  let failing = probe_failing_offset
  let widening = {{ coarse_width }}
  let settled_delay = 0
  let to_rail = 0
  let passing_checked = 0
  let failing_checked = 0
  let stage = 0
  let status = 0
  let fine_runs = 0
  let coarse_runs = 0
  let seen_offset = 0
  let seen_ratio = 0
  let seen_delay = 0
  let seen_start = 0
  let seen_end = 0

  * Stages: 0 settled run at the largest coarse step, for the run lengths,
  * 1 fine settled run, 2 and 3 coarse passing and failing ends, 4 coarse
  * bisection, 7 fine bisection, then 5 and 6 fine runs at an end that no
  * fine run has decided yet, 9 done. A fine run that contradicts the coarse
  * bracket widens it away from the other end, never past the first ends.
  while stage < 9
    let offset = floor((passing + failing) / (2 * {{ grid }}) + 0.5) * {{ grid }}
    if stage < 2
      let offset = probe_settled_offset
    end
    if stage = 2
      let offset = passing
    end
    if stage = 5
      let offset = passing
    end
    if stage = 3
      let offset = failing
    end
    if stage = 6
      let offset = failing
    end

    * step of this run
    let fine = 0
    if stage = 1
      let fine = 1
    end
    if stage > 4
      let fine = 1
    end
    * coarse steps shrink with the bracket
    let max_step = (passing - failing) / 8
    if max_step > {{ coarse_step_max }}
      let max_step = {{ coarse_step_max }}
    end
    if max_step < {{ coarse_step }}
      let max_step = {{ coarse_step }}
    end
    if stage < 4
      let max_step = {{ coarse_step_max }}
    end
    if fine > 0
      let max_step = {{ fine_step }}
    end

    * a run after the rough one ends once a passing output is well on its rail
    let tail = {{ limit }} * settled_delay + 3 * to_rail
    if stage = 0
      let tail = {{ window }}
    end

    * stimulus at this offset
{% for source in sources %}{% for knot in source.knots %}    let moved_{{ knot.time }} = probe_{{ knot.time }}{{ knot.shift }}
{% endfor %}    alter @v{{ source.name }}[pwl] = [{% for knot in source.knots %} $&moved_{{ knot.time }} $&probe_{{ knot.volts }}{% endfor %} ]
{% endfor %}
    let stop_time = probe_first_stop{{ shift_stop_a }}
    let later_stop = probe_second_stop{{ shift_stop_b }}
    if later_stop > stop_time
      let stop_time = later_stop
    end
    let stop_time = stop_time + tail
    * a settled run ends before its far edge, which only has to come late enough
    if stage < 2
      let stop_time = probe_reference{{ shift_reference }} + tail
    end
    tran $&max_step $&stop_time 0 $&max_step
    if fine > 0
      let fine_runs = fine_runs + 1
    else
      let coarse_runs = coarse_runs + 1
    end

    * output before the capturing edge and at the end of the run
    let reference_time = probe_reference{{ shift_reference }}
    let before_time = probe_before{{ shift_before }}
    meas tran start_level find v({{ output }}) at=$&before_time
    let output_start = start_level
    let output_end = v({{ output }})[length(v({{ output }})) - 1]
    let at_old = 0
    if abs(output_start - probe_output_old) <= {{ rail }}
      let at_old = 1
    end
    let at_new = 0
    if abs(output_end - probe_output_new) <= {{ rail }}
      let at_new = 1
    end
    let delay = 0
    let ratio = 0
    let passed = 0
    if at_old > 0
      if at_new > 0
        * the last crossing, so that an output that dips back is timed from its final edge
        meas tran crossing when v({{ output }})=$&probe_output_threshold $output_edge=last td=$&before_time
        let delay = crossing - reference_time
        if settled_delay > 0
          let ratio = delay / settled_delay
          if ratio <= {{ limit }}
            let passed = 1
          end
        end
      end
    end

    * verdict
    let next_stage = stage
    if at_old = 0
      let status = 4
    end
    if at_old > 0
      if stage < 2
        if at_new > 0
          let settled_delay = delay
          meas tran rail_crossing when v({{ output }})=$&probe_output_rail $output_edge=last td=$&before_time
          let to_rail = rail_crossing - crossing
          let next_stage = stage + 1
        else
          let status = 1
        end
      end
      if stage = 2
        if passed > 0
          let next_stage = 3
        else
          let status = 2
        end
      end
      if stage = 3
        if passed > 0
          let status = 3
        else
          let next_stage = 4
        end
      end
      if stage = 4
        if passed > 0
          let passing = offset
        else
          let failing = offset
        end
      end
      if stage = 5
        if passed > 0
          let passing_checked = 1
        else
          if passing < probe_passing_offset
            let failing = passing
            let failing_checked = 1
            let passing = passing + widening
            let widening = 2 * widening
            if passing > probe_passing_offset
              let passing = probe_passing_offset
            end
          else
            let status = 2
          end
        end
      end
      if stage = 6
        if passed > 0
          if failing > probe_failing_offset
            let passing = failing
            let passing_checked = 1
            let failing = failing - widening
            let widening = 2 * widening
            if failing < probe_failing_offset
              let failing = probe_failing_offset
            end
          else
            let status = 3
          end
        else
          let failing_checked = 1
        end
      end
      if stage = 7
        if passed > 0
          let passing = offset
          let passing_checked = 1
        else
          let failing = offset
          let failing_checked = 1
        end
      end
    end

    * next stage
    if next_stage = 4
      if passing - failing <= {{ coarse_width }}
        let next_stage = 7
      end
    end
    if next_stage > 4
      if next_stage < 9
        let next_stage = 9
        if failing_checked = 0
          let next_stage = 6
        end
        if passing_checked = 0
          let next_stage = 5
        end
        if passing - failing > {{ resolution }}
          let next_stage = 7
        end
      end
    end
    if status > 0
      let next_stage = 9
    end
    if next_stage < 9
      if fine_runs + coarse_runs >= {{ max_runs }}
        let status = 5
        let next_stage = 9
      end
    end

    * a fine pass and every verdict that ends the point are reported
    let keep = 0
    if stage > 4
      if passed > 0
        let keep = 1
      end
    end
    if status > 0
      let keep = 1
    end
    if keep > 0
      let seen_offset = offset
      let seen_ratio = ratio
      let seen_delay = delay
      let seen_start = output_start
      let seen_end = output_end
    end
    let stage = next_stage
  end

  let result_passing = passing * 1e12
  let result_width = (passing - failing) * 1e12
  let result_settled = settled_delay * 1e12
  let result_offset = seen_offset * 1e12
  let result_delay = seen_delay * 1e12
  echo "RESULT $point $&status $&result_passing $&result_width $&result_settled $&result_offset $&seen_ratio $&result_delay $&seen_start $&seen_end $&fine_runs $&coarse_runs"
end
quit
.endc
.end
