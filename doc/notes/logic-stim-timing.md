# Timing of the stimulus against LOAD

## LOAD and the result
The sequencer updates DOUT and VALID at the same CLK edge at which LOAD rises, and the stimulus reads them
at the rising edge of LOAD. In ngspice the three leave the sequencer's d_cosim in one event and reach the
stimulus together, so the stimulus reads the new result. In Icarus the LOAD process ran between the
sequencer's flip-flop updates and read the previous VALID, which moved every plan by one conversion. The
Icarus testbench now delays LOAD by 0.1 ns on its way to the stimulus, which gives the ngspice order.

## Two conversions a trim step
The sequencer registers the trim code at the edge that starts RST, which is the edge at which the previous
result appears. A new code set at that LOAD edge is therefore used from the conversion after next, and the
trim search takes two conversions a step, while the threshold search, which changes currents, takes one.
From time zero with the 20 CLK reset, the trim search ends about 11.2 us into a low-range run and 3.2 us
into a high-range run. The threshold search ends at about 10.2 us (low) and 3.1 us (high).
