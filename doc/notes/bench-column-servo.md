# Bench columns: the servo regulates the cells' own current

Each channel bench drives COLP and COLN from an array column of sixteen pfet_01v8 cells (W=2, L=1)
whose gates are driven through 10 kOhm, with 0.3 pF on the column. The array is the bench's, not
BOAS's, and its job is to deliver the current that the stimulus commands.

## What went wrong

The first column servo regulated a replica cell and let the sixteen cells follow its gate voltage.
With mismatch on, the cells follow a 2 um2 replica only within 5 to 15%, so two columns commanded to
5.1 uA differed by 0.5 to 1.25 uA (seeds 1 to 3, tt). That is more than the whole trim span, and the
offset rows measured the test array rather than BOAS.

## Fix

The servo now senses the sum of the sixteen drain currents through a 0 V source between the cells and
the column wire, and integrates the error onto the gate line, as an array programs its cells against a
target. The error is divided by the target plus 0.48 uA, which keeps the loop between about 40 ns at
20 nA and a few ns at 10 uA and keeps the cells' gate-drain capacitance from turning it unstable. The
offset benches no longer trust the command either. The stimulus keeps the threshold pair on the
columns once the search has ended, and the figure is the mean of the measured I_P - I_N over the
following whole period (bench/lib/trip_current.sp).

## Check

bench/blocks/column_servo.sp steps both columns through the bottom, middle and top of each range,
each level right after a full-scale step, and compares the mean current over each integration window
with its command. The row column_servo in signoff/blocks.toml holds the worst error to 0.1 LSB
(0.5 nA low, 5 nA high) on three mismatch samples at tt and on nominal devices at ss and ff.
`signoff sim signoff/blocks.toml column_servo --corner tt --samples 3` gave 0.013 LSB on every
sample, where the replica servo had been off by tens of LSB.

The servo is an ideal integrator in the bench, outside the IP. It keeps the loop's speed from the
replica version, so the channel benches run as fast as before.
