* RUN UNTIL TWO WINDOW ENDS HAVE KEPT THE CODE
* Included inside the .control block of a whole-converter deck that measures over a settled
* code. The run pauses at t_check and then every t_every. It ends at the first pause where two
* rises of WEND come after t_meas and after the code's last change, the later one at least
* t_after before the pause, so that the code update after it and the fires that close the
* post's span are in the data. When that has not happened by t_stop the run ends there and the
* post fails. The deck sets t_meas, t_after, t_check, t_every, t_stop and code_level with
* .csparam, and saves v(xdut.wend).
stop when time > $&t_check
run
let held = 0
while held = 0
  delete all
  let n = length(time)
  let t_now = time[n-1]
  let t_change = t_meas
  foreach node xdut.psm xdut.code0 xdut.code1 xdut.code2
    let high = v($node) gt code_level
    let flips = (high[1,n-1] ne high[0,n-2]) * time[1,n-1]
    if vecmax(flips) gt t_change
      let t_change = vecmax(flips)
    end
  end
  let rises = (v(xdut.wend)[1,n-1] gt code_level) * (v(xdut.wend)[0,n-2] le code_level)
  let counted = rises * (time[1,n-1] gt t_change) * (time[1,n-1] le (t_now - t_after))
  let kept = mean(counted) * (n - 1)
  if kept ge 2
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
