* RUN UNTIL THE CODE HAS HELD
* Included inside the .control block of a whole-converter deck that measures over a settled
* code. The run pauses at t_check and then every t_every, and ends at the first pause where
* the controller's code has not changed for t_hold and t_hold has passed since t_meas. The
* post needs exactly that, so the rest of the run to t_stop is only simulated when the code
* has not held by then. The deck sets t_meas, t_hold, t_check, t_every, t_stop and code_level
* with .csparam.
stop when time > $&t_check
run
let held = 0
while held = 0
  delete all
  let n = length(time)
  let t_now = time[n-1]
  let inside = time ge (t_now - t_hold)
  let steady = (t_now - t_meas) ge t_hold
  foreach node xdut.psm xdut.code0 xdut.code1 xdut.code2
    let high = v($node) gt code_level
    if vecmax(high * inside) ne vecmin(high + 2 * (1 - inside))
      let steady = 0
    end
  end
  if steady
    let held = 1
  else
    let t_check = t_check + t_every
    if t_check lt t_stop
      stop when time > $&t_check
      resume
    else
      resume
      let held = 2
    end
  end
end
let n = length(time)
let sim_us = 1e6 * time[n-1]
print sim_us
