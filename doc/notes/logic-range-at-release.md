# VALID after a reset release in the high range

The sequencer resets its registered range to the low range, so the core runs its low-range biases
for as long as RST_N is low. A release with RANGE high therefore switches the pedestals, the tail
line and the DAC's reference at the first conversion, exactly like a range change, and they need up
to 2 us to settle.

## What went wrong

The first sequencer loaded the settling mask only for a range change after the first conversion. A
release with RANGE high gave VALID after two conversions, 200 ns later. The high-range benches start
that way, and an untrimmed offset run on 20 mismatch samples (`signoff sim bench/records.toml
untrimmed_high --corner tt --samples 20`) showed it. X - Y at the first strobes was off by 4 to 5 mV
(about 110 nA referred), the search's first decision followed that error, and 7 of the 20 samples
ended the search at exactly zero, one below and all the others above it.

## Fix

A release with RANGE high now loads the mask as a range change does (rtl/boas_seq.sv), so VALID
rises 2 us after the release in the high range and after two conversions in the low range. The
Icarus bench tests/logic/tb_seq.sv checks both latencies for masks of 200, 35 and 0 cycles. The
high-range channel benches run 2 us longer for it (trim, offset, sign, column and power). With the
fix, the same 20 samples spread evenly from -111 to +330 nA.
