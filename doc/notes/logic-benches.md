# Sequencer benches around the channel model

Two Icarus benches judge the sequencer at its pins. `logic_bench` runs boas_seq inside the channel's
real-number model and checks every conversion against the sequencer's rules and the model's own decision.
`logic_reset` starts boas_seq with every flip-flop unknown and counts unknown output bits once RST_N has
been asserted. Both are command benches of the model configuration, with no corners, and each takes a few
seconds.

## logic_bench

The testbench (bench/logic/tb_logic.sv) keeps a record of the conversion under way. It looks at the
outputs 1 ps after every CLK rising edge. A conversion starts where LOAD rises, or at the third CLK edge
after a release, where RST is already high. At each start the record of the conversion that just ended
is judged, and a new record takes the registered range and code, the conversion's place since the last
range change or release, and the column currents that the bench applies there.

| Check | Rule |
|---|---|
| `rst_length`, `integrate_length`, `latch_length`, `period` | 3, 6 and 1 ticks, 10 ticks a conversion. A tick is 1 CLK in the high range and 10 CLK in the low range. |
| `phase_pulses`, `latch_end` | one RST fall and one LATCH pulse a conversion. LATCH falls at the edge where LOAD rises. |
| `load_is_rst` | LOAD equals RST at every edge. |
| `change_off_edge` | every output moves only at a CLK rising edge, or at once when RST_N falls. |
| `change_between_starts` | DOUT, VALID and the registered range and code move only at a start. |
| `range_registered` | the range taken at a start is RANGE as sampled two CLK edges earlier (see below). |
| `trim_registered` | the code taken at a start is that range's own trim pins at the start edge. |
| `decision` | DOUT at the next start equals the model's decision for the currents, range and code of the conversion. |
| `valid`, `mask_time` | the settling mask's rule, and no clean result earlier than 200 CLK after a range change. |
| `reset_assert`, `reset_hold` | 1 ps after RST_N falls, and at every edge while it is low, RST and LOAD are high and every other output is 0. |
| `first_start_result` | DOUT and VALID stay low at the first start after a release. |

The settling mask's rule is the sequencer's own. The conversion that starts with a range change or a
release is number 0, and the mask is loaded with 200 CLK there, except at a release into the low range.
Conversion k is clean when k is at least 2 and its 10 k ticks, weighted 1 CLK each in the high range and
10 CLK each in the low range, cover the mask. VALID at the end of a conversion must equal its clean flag,
so VALID is held low exactly as long as the rule says, in both directions of change.

The first RST in a new range is stretched by the clock handover, and the bench holds the exact figures.
Into the high range (and at a release with RANGE high) RST lasts 5 CLK, because the fast clock takes over
3 CLK after the slow tick that starts the conversion. Into the low range it lasts 38 CLK, because the slow
clock's first tick comes 18 CLK after the fast start. Integration and LATCH keep their lengths.

### Stimulus

The bench releases RST_N into the low range for 310 conversions, then changes RANGE at 16 offsets across a
low conversion (three of them in its last 3 CLK) and back at every offset of a high conversion, waiting
each time until VALID has returned. It then changes the range again while the mask is still running in
each range, and sends short RANGE pulses that must or must not be registered. Next comes the RST_N sweep
described below, and last a release into the high range for 330 conversions. Throughout, the trim pins
change every 1 to 30 CLK, at random 2, 4, 6 or 8 ns after a CLK edge, and the two codes always differ, so
a code taken mid-conversion or from the wrong range shows in both `trim_registered` and `decision`.

In the RST_N sweep, RST_N falls 2 ns (CLK high) and 7 ns (CLK low) after every CLK edge of six kinds of
conversion: a steady one in each range, the first after a release into each range (from the release to
its end), and the first after a change into each range. After each assertion RST_N is held for 4 CLK and
released, and the conversion that follows is judged like any other. That makes 704 assertions.

### Decisions and guard band

The truth is the model's equation: X integrates I_N − I_P (1 + gain error) plus the DAC current of the
registered code, the DAC's zero current and the front end's offset over c_int for the nominal 6 ticks
(60 ns or 600 ns), bounded by the catches, and CMP is high when X − Y is below the latch offset. The bench
reads the figures from the model instance, so a plusarg moves the truth with the model. The script sets
X − Y after RST to +2 mV and the latch offset to −1.5 mV, far above what the block runs give, so that the
threshold (X moving by −3.5 mV, that is a net current of −5.8 nA in the low range and −58 nA in the high
range) depends on the length of the window. It also sets the front-end offsets (9 nA low, −20 nA high)
and the DAC's zero currents (−1 nA low, 5 nA high) so that their signs are tested. The other figures keep
their typical defaults.

I_P is drawn between 45% and 95% of the range's full scale, and I_N around the threshold at the registered
code: a quarter of the draws within 0.25 LSB, a quarter within 1 LSB, a quarter within 4 LSB and the rest
within 40 LSB. The seeds are fixed. A conversion whose X − Y lies within 10 uV of the latch offset is left
unjudged. That guard band is 17 pA of input current in the low range and 170 pA in the high range, under
1/350 of an LSB in either range. The bench fails if fewer than 300 decisions were judged in either range,
if the guard band held more than 2% as many conversions as were judged, or if fewer than 100 clean results
were seen in either range.

The truth has its own known answers, run at the start of the bench (`truth_self_test`): 10 nA of
difference moves X by 6 mV in 600 ns and by 0.6 mV in 60 ns, code +3 and −3 add and remove 18 nA, and the
gain error, offset, DAC zero current, reset step, latch offset, both catches and a decision slower than
LATCH each move the answer by a figure that a factor of 2 or a swapped sign would miss by far.

### RANGE sampling in the low range

In the high range a start samples RANGE two edges before it, as the two synchronizer flip-flops give. In
the low range the start comes on the divided clock, whose edge in zero-delay simulation follows the
update of CLK's own flip-flops within the same time step. There the start takes the synchronizer's new
output, which is RANGE one edge before the start. The bench therefore accepts either sample at a start on
the slow clock, and counts the cases in which the two differ (`range_either_edge`, 1 in the run below).
In silicon this is a path from a CLK flip-flop to the phase clock at the same edge, and which sample is
taken depends on the clock tree's delay and hold fixing. Either is safe, because the range and the code
are taken together at the start.

## logic_reset

The testbench (bench/logic/tb_reset.sv) holds two boas_seq instances that share every pin but RANGE. Its
premise is checked first: after 3 CLK with RST_N high and every input unknown, all 22 output bits must be
unknown, or an initial value would hide what the reset does, and the run stops without a figure. RST_N is
then asserted with CLK running, for 10 CLK with the inputs unknown and 10 CLK with them known. The release
takes one instance into each range for 1000 CLK, past the first valid results, and a second reset in
mid-conversion swaps the ranges for 600 CLK more. Every output bit is looked at 1 ps after every CLK edge,
rising and falling, and at each assertion. `unknown_outputs` is the number of output bits found X or Z
over all these looks. The counting function is checked against known vectors before the run.

## Scripts

bench/logic/logic_bench.sh and bench/logic/logic_reset.sh compile with `iverilog -g2012` and run `vvp`
in `$SIGNOFF_DIR`, or in build/logic_bench and build/logic_reset by hand. A figure is passed on only
when the run printed its closing line and exactly one well-formed `failures = N` or
`unknown_outputs = N`. A failed compilation, a failed or hung simulation (the bench stops itself at
5 ms of simulated time) or a broken report makes the script exit with 1 and print no figure. The shared
part, bench/logic/icarus.sh, has its own tests: `bash bench/logic/icarus_test.sh` (13 cases: reports that
finished, failed, were cut short, garbled, negative or doubled, a missing log, and runs that finish, stop
with `$fatal` or fail to compile).

## Results

| Run | Figures |
|---|---|
| `signoff sim signoff/boas.toml logic_bench --corner tt --out build/helper_logic/run1` | failures = 0, checks = 254071, decisions_low = 666, decisions_high = 1262, guarded = 3, 5.2 s |
| `signoff sim signoff/boas.toml logic_reset --corner tt --out build/helper_logic/run2` | unknown_outputs = 0, checks = 3261, 1.2 s |
| the same logic_bench run in a copy of the tree with tests/faults/mask_weight_swapped.patch applied (`patch -p1`) | failures = 410, all of them `valid` |

The planted fault swaps the mask's tick weights between the ranges. By the rule above, VALID then returns
32 CLK (320 ns) after a change into the high range instead of 212 CLK, before the references have had
their 2 us, and 2108 CLK (21 us) after a change into the low range instead of 308 CLK. The failure lines
of the run show the first case, with VALID high from the third conversion after the change.

### Other slips tried

Each was a one-line edit of rtl/boas_seq.sv in a copy of the tree, where `bash bench/logic/logic_bench.sh`
and `bash bench/logic/logic_reset.sh` were run. None of them is kept as a patch.

| Slip | logic_bench failures | unknown_outputs |
|---|---|---|
| code of the other range registered | 3361 (`trim_registered`, `decision`) | 0 |
| code picked by the old registered range | 665 (`trim_registered`, `decision`) | 0 |
| integration from tick 4, or from tick 2 | 4095, 3999 (`rst_length`, `integrate_length`, `decision`) | 0 |
| last tick 10 | 4017 (`integrate_length`, `period`, `decision`, `valid`) | 0 |
| LATCH a tick early | 4095 (`integrate_length`, `latch_length`, `decision`) | 0 |
| mask not loaded at a release with RANGE high | 18 (`valid`) | 0 |
| first two conversions not both masked | 27 (`valid`) | 0 |
| mask loaded with 190 CLK | 19 (`valid`) | 0 |
| one synchronizer flip-flop | 4 (`range_registered`) | 0 |
| synchronizer input stuck | 1390 (`range_registered` and others) | 0 |
| VALID not reset | 22 (`reset_assert`, `reset_hold`) | 92 |
| code register not reset | 4132 (`reset_assert`, `reset_hold`) | 460 |
| slow clock enable not reset | 241 | 0 |
| LOAD also high during LATCH | 18194 | 0 |
| DOUT at the first start not gated by `started` | 0 | 0 |

The last slip cannot be seen at the pins, because the model's CMP is low at the first start after every
release. The unreset clock enable leaves no unknown output in Icarus, because a rise of the phase clock
from 0 to X still clocks the counter, which then loads known values. logic_bench sees it after resets from the
high range, where the held enable delays the first start (`rst_length`, `range_registered` and others).

## Problems on the way

- Icarus 13 has no unpacked structs and no output arguments on functions, and it crashes on a class
  whose properties are declared in one list. The model figures are a class with one property a line, and
  the truth is a task.
- In the first version the high range's decisions were counted from the start of the run, so the closing
  high-range run ended at once, after the reset sweep had judged 916 high-range decisions. Only 90 clean
  high-range results were seen and `valid_count` failed (a run of the testbench by hand with `vvp`). Each range now runs a fixed number of conversions.
- The first version of the stimulus waited without a limit for a range change to be registered, so a
  sequencer whose synchronizer never passes RANGE hung the run until the bench's time-out. The wait is now
  bounded and counts a failure (`range_change`).
