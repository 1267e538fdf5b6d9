# A 5 ns time step was too coarse for the high-range sign bench

To bring the high-range offset run down from 38 s to 31 s of CPU, the high-range channel benches
were moved from a 2 ns to a 5 ns largest time step. A tt sample of offset_high gave the same figure
at both steps, but the whole sign-off then found one wrong decision in 83 in sign_high at ff.

Runs of that ff deck (`signoff sim signoff/boas.toml sign_high --corner ff`, and the same deck by
hand with the step changed): 5 ns, one wrong decision; 2 ns and 1 ns, none. A 60 ns integration
window with 5 ns steps leaves too few points around RST and LATCH for a 3% case that ends within a
few millivolts at ff.

Fix: the high-range benches (offset_high, sign_high) step at 2 ns again; the low-range ones, whose
window is 600 ns, keep 5 ns. The high-range offset run is back near 38 s of CPU, against a budget of
20 s, which is not met. It now takes a median of 87 s, because each high-range transient also waits
the 2 us settling mask after the release.

## Low-range benches at 10 ns

The low-range offset, untrimmed and sign benches now step at 10 ns, 60 points in the 600 ns window.
On one netlist, offset_low at tt on its 24 mismatch runs (`signoff sim signoff/boas.toml offset_low
--corner tt -j 5`, once at each step) found the same trim code in every run, and the figures moved
by 0.08 to 0.82 nA (worst -7.25 and +7.00 nA at 5 ns, -7.63 and +6.90 nA at 10 ns), about one
threshold step of 0.5 nA. The 24 runs took 20.2 CPU-minutes at 5 ns and 15.9 at 10 ns. sign_low at
10 ns made no wrong decision at tt, ss or ff. The high-range benches stay at 2 ns, where a 5 ns step
moved one offset figure at ss by 6.5 nA.

## Runs that stop when the search is done

The trim, threshold and sign transients used to run to a fixed end time that left room for the
slowest search. They now stop when the stimulus raises RES_DONE (ngspice's `stop when`) and run
10 ns on, or two periods on for the threshold search, whose figure is measured in the second period
after it. The fixed times remain as the latest end, so a search that never finishes still ends the
run without a figure. ngspice reports each such stop as "Too many iterations without convergence"
before "tran simulation interrupted", which is its message for a paused analysis and not a failure.
On one ss sample of offset_high run beside the previous commit's bench, the run took 81 s of CPU
against 92 s. In the low range the trim search ends at 11.2 us, close to the old 12 us, so it gained
little there.
