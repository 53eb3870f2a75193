* Largest span so far
* Control lines, included after each transient.
let span_now = vecmax(v(vdd) - v(vssl))
if $?span_max = 0
  set span_max = -1
end
if span_now > $span_max
  set span_max = $&span_now
end
