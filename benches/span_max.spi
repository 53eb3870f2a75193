* Largest span so far
* Control lines, included after each run once span_now holds its largest VDD - VSSL.
if $?span_max = 0
  set span_max = -1
end
if span_now > $span_max
  set span_max = $&span_now
end
