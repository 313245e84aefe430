# Controller co-simulation lost after the first analysis

The first whole-macro bench did the operating-point search and the transient in one ngspice run. From the second analysis on, the log read "This VVP simulation has already run and can not be reused" and "mismatched XSPICE/co-simulator input counts: 4/0", and the controller did nothing.

## Cause

Icarus runs a compiled design once in a process. Every op, and every `reset`, restarts the d_cosim instance.

## Fix

The trim search now alters the code sources in place and never resets, and the system bench is a command bench with two ngspice runs: the operating-point search of the macro, then the transient of the macro with its controller, which is the only analysis of that run.
