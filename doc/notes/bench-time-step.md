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
