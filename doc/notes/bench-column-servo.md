# Column replica servo made the channel benches ten times slower

The first column model held its replica's drain on a 5 fF node and drove the sixteen gates from a
gain-200 voltage servo on that node. It settled, but a 2 us run of the function bench took 76 s of
CPU (4,155 accepted and 1,061 rejected timepoints). The same run with ideal current sources in
place of the columns took 5.7 s (1,200 timepoints), and the core alone 3.5 s.

Cause: the servo's pole is its gain times the replica's gm over the node capacitance, which at
600 nA a cell is below 10 ps. ngspice cut its step to follow it at every edge. Two other forms
failed outright: an algebraic servo on the log of the replica current, and a fast diode replica,
both through the replica's gate-drain capacitance, which puts the gate's displacement current into
the sensed current.

Fix: the replica's drain is held at VREF through a current probe, and the servo integrates the
current error, divided by the target, onto a 1 pF gate node. The division keeps the loop between
about 40 ns (1.25 nA a cell) and a few ns (600 nA), and it keeps the gate-drain feedback below the
integrator's own gain. DC currents from 20 nA to 20 uA now land within 0.1% (scratch deck of the
column alone at tt), and the 2 us function run takes 4.8 s of CPU.
