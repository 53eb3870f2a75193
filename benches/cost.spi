* Run cost
* Control lines, included at the end of every deck. A deck without a
* transient simulates no span. measure.cost turns the analysis times into
* cpu_s.
if $?sim_span_ns = 0
  set sim_span_ns = 0
end
echo "sim_span_ns = $sim_span_ns"
rusage time
