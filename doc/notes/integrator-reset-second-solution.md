# Operating points the channel does not power up into

The channel benches start every transient from a DC operating point, computed with RST held high.
At ss and 27 C the solver found a second solution there: X at 1.50 V, Y at 1.06 V and VRST at
1.02 V. At those levels the nfet reset switches are off, clamp N's cascode has its drain above its
column and passes the column current the wrong way, and the first VRST buffer, which could sink four
times its 0.25 uA tail in the low range, dragged 32 pF down at about 0.05 V/us. In a transient from that
state VRST was still at 0.87 V and X - Y at 264 mV after 3.5 us, so the trim search that follows
ended at code -15 and sign_low and sign_high each got 20 of 40 sign cases wrong at ss
(`make test` in a clean clone, before the fix).

A power-up from 0 V does not reach that state, because the buffer brings VRST up from below with
the reset switches on. The power-up bench, power_up_low, starts from 0 V with no initial condition at
tt, ss and ff: its trim search at 27 C and 1.8 V ends at code 0 at each, as in the benches that start at
the reset level, and at the corner's own supply and temperature VRST is at 0.450 to 0.453 V when RST_N
is released. The benches therefore start each transient with X, Y and VRST at the reset
level (`.ic` inside bench/lib/rig.sp). A `.nodeset` at the top level did not reach the nodes inside
the subcircuits and a `.nodeset` inside the rig did not move the solution.

The next clean-clone run found one more: at ff, 70 C, 1.98 V on mismatch sample 1, the offset
search's operating point had COLP at 1.67 V with clamp P out of regulation, and the search ended at
its rail with 54 uA through the columns. Both columns now start at VREF as well, which gave 2.0 nA
for that run.

What is not shown: how long the channel takes to recover if something drives X and VRST that high.
With the first buffer it took several microseconds, set by its sink current and the 32 pF of
decoupling. The present buffer's output is class AB (design note "VRST ran away over a run of
full-scale conversions"), so its sink current is no longer that limit, but no transient from that
state has been run on it.
