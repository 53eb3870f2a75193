* Simulated span
* Control lines, included after each transient.
if $?sim_span_ns = 0
  set sim_span_ns = 0
end
let span_run = 1e9*time[length(time) - 1]
let span_sum = span_run + $sim_span_ns
set sim_span_ns = $&span_sum
