* Reset with the CPU time kept
* Control lines, in place of reset. ngspice clears its analysis time at each
* reset, so the time so far is printed first and measure.cost adds it up.
rusage time
reset
