# Bench stimulus and its timing against LOAD

## Structure
Every channel bench drives the channel through a stimulus that is cosimulated in Verilator. Each bench has
a short top, bench/lib/stim_NAME.sv, that lists its steps in order, and `make cosim` builds each top into a
d_cosim library of its own, build/cosim/stim_NAME.so. The deck, or the fragment that runs the steps, names
that library in the model STIM_LOGIC, which the subcircuit boas_stim (bench/lib/stim.sp) uses.

| Top | Decks | Steps |
|---|---|---|
| stim_offset | offset_low, offset_high, untrimmed_low, untrimmed_high (through offset_search.sp) | trim search, threshold search |
| stim_sign | sign_low, sign_high (through sign_cases.sp) | trim search, sign cases |
| stim_function | function | trim search, six cases, overload cases, range high, trim search, six cases, overload cases, range low, two cases |
| stim_column | column_low, column_high | column cases |
| stim_power | power_low, power_high | power cases |

Each search, case list and timing rule is a part of its own, a package or a module:

| Part | File | Contents |
|---|---|---|
| trim search | stim_trim_search.sv | bisection of the code from -15 to +15 with I_P 6 codes below mid-scale and I_N 6 above |
| threshold search | stim_threshold_search.sv | bisection of t from -512 to +511 with I_P = 2040 + t and I_N = 2040 - t, ending on the smallest t decided as I_P > I_N |
| sign cases | stim_sign_cases.sv | ten levels from 140 to 3940, +3% and -3% at each, each case after a full-scale conversion of each sign (80 conversions) |
| six, overload and two cases | stim_function_cases.sv | +3% and -3% at 140, 2040 and 3940, each after a full-scale conversion of the other sign; twice full scale on each column, each followed by a 3% case of the other sign; +3% and -3% at 2040 |
| column cases | stim_column_cases.sv | full-scale steps and equal inputs at 80, 2040 and 4000 |
| power cases | stim_power_cases.sv | twelve conversions at mid-scale |
| range changes | stim_range.sv | RST_N release after 20 CLK edges, and the RANGE pin 37 CLK edges after the LOAD edge that asks for it |
| settling watchdog | stim_watchdog.sv | VALID low and then high within the mask plus three conversions after a release or a range change |

Codes are 0.25 nA in the low range and 2.5 nA in the high range. stim_runner.sv joins the parts. At the
first LOAD edge it starts the channel in its range, with the held code on the pins, or code zero when the
first step to run is a trim search. At every later edge it reads the conversion that ends, and the present
step sets the currents of the one that starts. A step that ends at an edge hands the same edge to the next
one. A list starts only once the watchdog is satisfied, and a search uses only valid decisions, made after
the watchdog and with the currents and code that it set. When the last step has ended, RES_DONE rises and
the last currents stay on the columns, so the offset benches measure the threshold pair after the search.

The offset and sign benches search their code at 27 C and 1.8 V and run the threshold search or the sign
cases at the row's supply and temperature, in a second transient, because the temperature cannot change
inside one. Each fragment selects its step by name. trim_search.sp holds VTRIM_SEARCH at 1.8 V for the first
transient, and offset_search.sp and sign_cases.sp raise VTHRESHOLD_SEARCH or VSIGN_CASES for the second.
With a selection input high, only the bench's steps that it names run. With none high, every step runs in
order, as in the function, column and power benches. A selection that names none of the bench's steps
never finishes and counts an error. The inputs are taken at the first LOAD edge of each transient.

| Input | Use |
|---|---|
| TRIM_SEARCH, THRESHOLD_SEARCH, SIGN_CASES | high: run only that step of the bench |
| RSEL | range of the run (stim_function starts low unless a step is selected), and the range whose code RES_TRIM reports |
| PRE4..PRE0 | held trim code, sign (1 adds to COLN) and magnitude, set by trim_preset.sp |

| Result (1 V a unit) | Meaning |
|---|---|
| RES_DONE | 1 once the last step has ended |
| RES_ERRORS | wrong or missing decisions on judged cases, unknown results, watchdog time-outs, searches that waited too long for a usable decision, and a step that no part knows |
| RES_THRESHOLD | t found by the threshold search |
| RES_TRIM | code held on the pins of the range that RSEL names |
| RES_DECISIONS | valid decisions since the first LOAD edge |
| RES_SIGN_CASES | sign cases applied, that is judged cases of 3% of full scale |

The function bench prints every valid decision as a "decision:" line.

## LOAD and the result
The sequencer updates DOUT and VALID at the same CLK edge at which LOAD rises, and the stimulus reads them
at the rising edge of LOAD. In ngspice the three leave the sequencer's d_cosim in one event and reach the
stimulus together, so the stimulus reads the new result. In Icarus the LOAD process ran between the
sequencer's flip-flop updates and read the previous VALID, which moved every step by one conversion. The
Icarus testbench now delays LOAD by 0.1 ns on its way to the stimulus, which gives the ngspice order.

## Two conversions a trim step
The sequencer registers the trim code at the edge that starts RST, which is the edge at which the previous
result appears. A new code set at that LOAD edge is therefore used from the conversion after next, and the
trim search takes two conversions a step, while the threshold search, which changes currents, takes one.
From time zero with the 20 CLK reset, the trim search ends about 11.2 us into a low-range run and 3.2 us
into a high-range run, and the threshold search at about 12.2 us (low) and 3.3 us (high). These are the
RES_DONE times that tb_stim prints in `bash tests/logic/run.sh` (trim_low_plus, trim_high_plus,
offset_low_plus37 and offset_high_plus37).

## Equation order
The three selection sources stand where the three mode sources of the earlier stimulus stood in sources.sp.
A first version of this structure had a single selection source there. Its stimulus applied the same
currents at the same LOAD edges, yet in offset_low at tt
(`signoff sim signoff/boas.toml offset_low --corner tt -j 2`) the offset of 17 of the 18 samples compared
moved, by up to 0.51 nA, two of them ended the threshold search one step away, and the run took 613 s
against 431 s for the earlier tree. Two sources fewer renumber the circuit's equations, so the solver pivots
in another order and rounds differently, which moves the time steps and the latch decisions near the trip
point. With two spare sources added back, the one sample tried (0 C, 1.62 V, sample 6) gave the earlier
figures to the last digit. A bench therefore repeats its figures exactly only on an unchanged netlist, and
differences of this size between two netlists are numerical.
