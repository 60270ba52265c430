* overshoot.inc  overshoot of a loop's node after small steps of its input
* ------------------------------------------------------------------------------
* Needs the string list overshoot_of, names of vectors that each hold one node;
* the vector steps, the times at which the input's edges start; run_end; and
* level_span. Each step's window runs to the next step or to run_end. The
* level before a step is the node's mean over level_span before it, the final
* level its mean over the window's last level_span, and the overshoot the
* farthest excursion past the final level, away from the level before, in
* percent of the step. NAME_overshoot_pct is the worst over the steps. A node
* that is not within 1% of its step of the final level over that last span has
* not settled, or has not stepped, and gets no figure.
.control
if run_end gt vecmax(time)
  echo "Error: the measure window ends after the run"
end
if vecmin(steps) - level_span lt vecmin(time)
  echo "Error: the first step comes before a level can be taken"
end
let last_step = length(steps) - 1
foreach name $overshoot_of
  let sig = 0
  let sig = {$name}
  let worst_pct = 0
  let good = 1
  let k = 0
  if length(sig) ne length(time)
    echo "Error: $name: no waveform"
    let good = 0
    let k = last_step + 1
  end
  while k le last_step
    * a single step is a scalar, which ngspice cannot index
    let t0 = vecmax(steps)
    if last_step gt 0
      let t0 = steps[k]
    end
    let t1 = run_end
    if k lt last_step
      let t1 = steps[k + 1]
    end
    let before_from = t0 - level_span
    let final_from = t1 - level_span
    if final_from le t0
      echo "Error: $name: a step's window is shorter than level_span"
      let good = 0
    end
    let v_before = 1e30
    let v_final = 1e30
    meas tran v_before avg sig from=$&before_from to=$&t0
    meas tran v_final avg sig from=$&final_from to=$&t1
    if v_before gt 1e29 or v_final gt 1e29
      echo "Error: $name: no level before or after a step"
      let good = 0
    end
    let step_v = v_final - v_before
    let direction = 1
    if step_v lt 0
      let direction = -1
    end
    let in_window = (time ge t0) and (time le t1)
    let in_final = (time ge final_from) and (time le t1)
    let wander = vecmax(in_final*abs(sig - v_final))
    if wander ge 0.01*abs(step_v)
      echo "Error: $name: not within 1% of its step of the final level at the window end: no step, or not settled"
      let good = 0
    end
    let past_v = vecmax(in_window*direction*(sig - v_final))
    if abs(step_v) gt 0
      let pct = 100*past_v/abs(step_v)
      if pct gt worst_pct
        let worst_pct = pct
      end
    end
    let k = k + 1
  end
  if good gt 0
    let {$name}_overshoot_pct = worst_pct
    print {$name}_overshoot_pct
  end
end
.endc
