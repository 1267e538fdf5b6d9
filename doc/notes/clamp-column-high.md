# Column voltage in the high range misses 15 mV

The column_high bench steps each column between 0.2 and 10 uA at the start of RST and takes the
column voltage over the integration windows that follow. The clamp holds the column within 2 mV
in steady state at either current, but after a step it has only the 30 ns of RST to recover, and
the row takes the spread over every window. Three attempts, each a tt run of column_high and both
loop benches (`signoff sim signoff/boas.toml column_high loop_low loop_high --corner tt`):

| Attempt | Clamp | column_high | loop_low | loop_high |
|---|---|---|---|---|
| 1 | Cc 0.2 pF, high-range tail 2.5 uA, load L=4 | 76.0 mV | 68.4 deg | 66.1 deg |
| 2 | Cc 0.1 pF, tail 4.5 uA, load L=4 | 28.1 mV | 50.6 deg | 38.5 deg |
| 3 | Cc 0.15 pF, tail 4.5 uA, load L=1 | 33.7 mV | 67.6 deg | 60.6 deg |

Cause: a 10 uA step first moves the column by about ΔI/gm of the cascode (40 to 50 mV), and the
loop then pulls it back with its own time constant, 11 ns at 14 MHz. When the current falls, the
cascode's gm falls with it and the OTA has to slew the gate up, so that direction overshoots and is
still about 20 mV off when RST ends. A faster loop than attempt 3 runs into the second pole (the
column itself and the OTA's mirror) and loses the 50 degrees of the loop rows, as attempt 2 shows.

Attempt 3 is kept: it meets both loop rows and the low range (4.2 mV). The high-range row stays
open in signoff/pending with its best figure. Ways left to try: a larger high-range pedestal (more
cascode gm at 0.2 uA, less gate movement), a range-switched compensation capacitor, or a slew boost
on the OTA output during RST.

## After the tail fix

A later change took the clamp tail out of triode (design note "Clamp OTA tail ran in triode") and
raised the compensation capacitor by the pair's gm ratio. It was not an attempt at this row, but it
moved it:
`signoff sim signoff/boas.toml column_high --corner C --samples 0` now gives 23.4 mV at tt, 23.8 mV
at ss and 27.8 mV at ff. The high-range loop keeps 65 degrees at ff, so some of that margin could be
traded for speed in a further attempt.
