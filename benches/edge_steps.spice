* blom-ladder benches: time-step breakpoints through each code's edge, for the whole-macro
* benches whose code changes every 100 ns (dnl, model). A pulse's corners are breakpoints: at
* each one ngspice restarts at first order with a tenth of the gap to the next, so these five
* (0.5, 1.5, 2.0, 2.5 and 3.0 ns after every code edge, while the input ramp runs and the
* drivers switch) keep the time step short through the edge; the other corners fall on 3.0 ns
* or on the next code's edge (100 ns), breakpoints already. Without them (trtol 600..1000) one
* step could span the whole 1 ns input ramp or a driver's output edge, and a Newton iterate
* from such a step went to NaN, from which no shorter step recovered ('timestep too small',
* docs/failures.md F59). Each source drives only its own resistor.
vbpa bpa 0 pulse(0 1 0.5n 1.5n 1n 97n 100n)
rbpa bpa 0 1meg
vbpb bpb 0 pulse(0 1 1.5n 1n 0.5n 97n 100n)
rbpb bpb 0 1meg
