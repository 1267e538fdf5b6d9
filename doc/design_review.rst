BOAS design review
==================

Before design work started the architecture was read against the specification case by case (rows
R1 to R8 and 1 to 3), and rows 4 and 5 came from a long run of one sign and a power-up from 0 V on
the finished circuit. The first circuit was then read as netlists and waveforms and tried from a clean
clone (rows C1 to C9), and the revised architecture was read once more (rows P1 to P6). Each row
below is a failing case, what was changed, and the bench or run that covers it now, with what its
last run gave. The runs are named in the README's table of results.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 27 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - R1
     - A full-scale N > P difference drives X past 0.65 V about 255 ns into a low-range window.
       Clamp N's cascode leaves saturation, COLN rises 0.15 to 0.22 V, and the slow recovery
       costs 6 nA (low) to 120 nA (high) against a following 3% case of the same sign.
     - critical
     - Catches hold X between 0.3 and 0.65 V with matched copies on Y. The column rows are
       measured over the integration windows of full-scale conversions, and the sign benches run
       every case after full-scale conversions of both signs.
     - column_low, column_high, sign_low, sign_high, make overload_record: column_low 5.7 to 6.6 mV
       over the corners; column_high 23.5 to 27.6 mV against 15, pending after three recorded
       attempts (design note "Column voltage in the high range misses 15 mV"); both sign rows and the
       overload record without a wrong decision at tt, ss and ff
   * - R2
     - A mirror matched for the sign budget has a gate time constant of 12 to 24 ns at the bottom
       of the high range against a 30 ns RST, leaving 60 to 450 nA of error against a 300 nA step.
     - critical
     - Separate gate-selected pairs for the two ranges share the cascodes, idle gates parked at
       VSS. Each pair settles in under a fifth of RST at the lowest current of its range
       (block deck: 47 and 5.2 ns at tt), which set the pedestals at 1.5 and 8 uA.
     - sign_high at every corner, both histories: bench exists; no wrong decision at tt, ss and ff without mismatch
   * - R3
     - A simple mirror sees D at 0.55 to 0.6 V and X at 0.4 V. The Early effect gives a gain error
       that leaves 199 nA after trim against a 300 nA step, and D's drift adds 8 nA (low).
     - major
     - Low-voltage cascode mirror holding both drains at one voltage (0.10 to 0.16 V in the block
       deck, gain error under 0.35% over V(X) from 0.3 to 0.65 V).
     - sign_high; offset_low at 0 and 70 C: sign_high has no wrong decision at tt, ss and ff;
       offset_low is met at every corner, condition and mismatch sample (README)
   * - R4
     - The sign budget had no line for the mirror's gain error, which alone takes the 30 nA step.
     - major
     - Gain-error lines in the sign budget and a line for the clamp OTA offset. The mirror as built
       reaches 2.7% (low) and 4.7% (high) at 3 sigma in a 20-sample block run, above the 2% and
       3% of the sign budget (design note "Mirror: matching against gate settling").
     - make sign_mismatch_record, sign_low and sign_high on six mismatch samples at tt: recorded in
       the README
   * - R5
     - At ss, 1.62 V, 0 C and 15.6 uA a cascode with its n-well at VDD needs its gate below 0.1 V,
       and the OTA load leaves saturation.
     - major
     - pfet_01v8_lvt cascode in its own n-well tied to its column.
     - column_high and loop_high at ss: loop_high gives 73.7 deg at ss and column_high 23.9 mV, see R1
   * - R6
     - A RANGE edge 300 ns into a low-range window puts 45 fC of high-range charge on X and the
       wrong decision leaves with VALID high.
     - major
     - The sequencer registers RANGE and the code at the start of RST only, holds VALID low for the
       conversion under way and the next (after a range change also for at least 2 us, case 3
       below), and holds RST while
       RST_N is low.
     - function (RANGE edge 37 CLK after a load edge); sequencer testbench tb_seq; logic_bench
       (RANGE changed at every CLK of a conversion in both ranges, trim pins moved mid-conversion,
       RST_N asserted at every phase): all pass (function at tt: no wrong decision, 18 sign cases of
       64 valid decisions; logic_bench: no failure)
   * - R7
     - The sequencer's power (about 70 uW at 100 MHz) was left out of the power rows.
     - major
     - The power rows count the transistor circuit, as the specification's "(schematic
       transistors)" says; the sequencer's power comes from the flow and stands beside them in
       the datasheet. A ripple prescaler keeps 100 MHz on one flip-flop in the low range, and CLK
       gets no clock tree.
     - logic_flow: 57.8 uW in the low range and 216.7 uW in the high range at 100 MHz, from a
       simulation of the routed netlist (design note "Sequencer through the stock OpenROAD flow")
   * - R8
     - After a 9.8 uA N > P conversion, X and Y share to about 0.71 V and a class-A VRST replica
       brings them back only to 0.57 V in 30 ns, so MN2 sinks 17 nA extra.
     - major
     - Catches bound the excursion, S_EQ zeroes X - Y, VRST is a symmetrical OTA buffer with a
       class-AB output and 40 pF of MIM decoupling, and the cascoded mirror makes MN2 insensitive
       to the common mode left over.
     - sign_high, both histories: no wrong decision at tt, ss and ff without mismatch
   * - 1
     - No pin tells the array when RST starts, so benches that watch the internal RST pass while a
       real array could apply its currents late and get the old sign with VALID high.
     - major
     - LOAD is an IP output, high exactly while RST is high. DOUT and VALID change together at
       the edge at which LOAD rises, so at LOAD's rising edge they hold the previous conversion's
       result. The bench stimulus applies new currents at LOAD's rising edge and watches nothing
       inside the IP.
     - every channel bench; tb_seq checks LOAD against RST and the DOUT/VALID edge: passes
   * - 2
     - A sign bench that searches the code at its own corner hides the drift, and sign_high can pass
       at ss, 1.62 V, 0 C with 340 nA of real error.
     - major
     - Both sign benches search the code at 27 C and 1.8 V for the same process corner and die,
       then hold it while the cases run at the corner's supply and temperature, as the offset
       benches do.
     - sign_low, sign_high (bench/lib/trim_search.sp): no wrong decision at tt, ss and ff
   * - 3
     - After a change to the high range VALID returns in 100 to 200 ns, before the pedestal and
       DAC references settle (a 0.5 us time constant, 1.6 us to settle).
     - major
     - The mask is counted from the registered RANGE change and lasts at least 200 CLK (2 us).
       The pedestal was split so that its large low-range gate line never moves (design note
       "Pedestal: split by range"). The DAC still needs 1.3 to 1.9 us in its block deck.
     - function at typical; make first_valid_after_range (the function sequence at ss on three
       mismatch samples): recorded in the README. A release with RANGE high is now masked as a range
       change (design note "VALID after a reset release in the high range"), checked by tb_seq
   * - 4
     - 200 full-scale high-range conversions of one sign left VRST at 0.11 or 1.03 V, and 3% cases
       failed.
     - critical
     - Class-AB VRST buffer, 40 pF of decoupling.
     - sign_run_high, sign_run_low, integrator_run rows, vrst_loop: met
   * - 5
     - RST_N released 0.3 us after power-up gave valid decisions while the low pedestal line settled,
       nearly a 3% step off at tt.
     - major
     - RST_N low for 20 us after power-up (datasheet, Timing).
     - power_up_low rows at tt, ss and ff: met
   * - C1
     - With mismatch on, each bench column's sixteen cells followed a replica within 5 to 15%, so two
       columns commanded to 5.1 uA differed by 0.5 to 1.25 uA, beyond the trim span. The offset rows
       measured the test array.
     - critical
     - The column servo senses the sum of the cells' drain currents, and the offset figure is the
       measured I_P - I_N over a whole period at the trip point (design note "Bench columns: the servo regulates the cells' own current").
     - column_servo in blocks.toml (0.1 LSB on three mismatch samples at tt and nominal at ss, ff):
       met, 0.013 LSB; offset_low, offset_high: met (README)
   * - C2
     - An untrimmed sigma of 21.5 nA (low) and 214 nA (high) put the trim spans of 56 and 555 nA at
       2.6 sigma.
     - major
     - The untrimmed offset is measured on 20 samples with exact currents: 23.7 nA (low) and 262 nA
       (high), and 25.3 nA and 258 nA on the final circuit. The LSB is now 6.1 nA and 66 nA, whose
       spans reach 3.58 and 3.74 sigma of the final figures about the mean, and the search ends
       within 3.06 nA and 37 nA (P1). The low sigma stays above 20 nA,
       and the design note "Untrimmed offset and the trim span" shows why no size of the mirror or
       pedestal brings it much lower within the mirror's 60 ns time constant, and what that leaves
       of the after-trim budget.
     - make untrimmed_record (recorded in the README); trimdac_codes rows in blocks.toml; offset
       rows on the six samples of the lock (README)
   * - C3
     - The clamp OTA tail ran in triode (0.33 V against 0.41 V of V_DSAT at tt, 0.11 V at ss), which
       made the loop 40% slower at ss.
     - major
     - Tail and its bias diode W=40 L=1, input pair 16/2 of the same area, compensation raised to
       0.25 pF by the measured gm ratio (design note "Clamp OTA tail ran in triode").
     - clamp_tail_margin in blocks.toml (at least 50 mV at every corner and range): met, 70.6 mV at
       ss; loop_high at ff and at the crossed corners: met
   * - C4
     - Column charge still settling when integration starts lands on X: X - Y at the strobe for equal
       inputs after a full-scale conversion was +6.4 and -1.9 mV in the high range, and VRST moved
       by 77 mV.
     - major
     - The clamp fix of C3, VRST decoupling of 40 pF, and the reset checked at its end (design note
       "Reset of X, Y and VRST").
     - integrator_reset rows in blocks.toml (X - Y below 0.1 mV, VRST within 20 mV): met; X - Y at
       the strobe for equal inputs is printed by column_low and column_high at every corner
       (README); in the high range it is still 6.6 mV at tt, because column_high misses
   * - C5
     - column_high's window opened at LOAD's fall, 4 ns before the core's switches opened.
     - minor
     - LOAD and RST come from one register, and in the benches the core's switches open 0.12 ns
       after LOAD falls. The README gives the delay.
     - column_high; README, Timing
   * - C6
     - Copies made with m share one mismatch draw, so the DAC diode and the bias ratios matched like
       one unit.
     - minor
     - Every unit that must mismatch on its own is a separate instance, in the DAC, the bias and the
       split devices of the drawn blocks.
     - trimdac_lsb_spread rows in blocks.toml (20 samples): met, 3.6% and 3.5% at tt
   * - C7
     - The README's counts did not say what they counted.
     - major
     - function, sign_low and sign_high print errors, sign_cases (the judged 3% cases) and decisions
       (all valid decisions) apart.
     - README, Results
   * - C8
     - The block decks printed PASS unconditionally, copied themselves with sed and wrote fixed /tmp
       files.
     - major
     - The block decks became benches of signoff/blocks.toml with the project's own limits, and
       signoff runs their corners.
     - signoff run on blocks.toml in CI
   * - C9
     - The documents referred to documents outside the project, and the README had no timing
       table, pin ranges or setup rule for TRIM.
     - minor
     - README, Pins and Timing.
     - README
   * - P1
     - A search that stops at the first code at which DOUT falls leaves 0 to +1 LSB, 16 nA after trim
       against 15.
     - major
     - The trim search runs with I_P about half an LSB below I_N (3.0 nA and 30 nA), so it ends
       within 3.06 nA of 6.1 nA and 37 nA of 66 nA.
     - tb_stim checks the search currents and codes; offset_low, offset_high at every corner and
       sample: met
   * - P2
     - Bringing VRST within 1 mV after a reset needs 2.8 uW more, against 0.4 uW left.
     - major
     - X - Y below 0.1 mV and VRST within 20 mV at the end of RST, at the same quiescent current.
     - integrator_reset rows in blocks.toml: met; power_low: met
   * - P3
     - A wider input pair gains 15% of gm, which takes loop_high at ff below 50 degrees unless the
       compensation follows.
     - major
     - Cc raised by the measured gm ratio of 1.68.
     - loop_high at ff: met (README); at the crossed corners: met (README, Records)
   * - P4
     - X alone carried the drains of two cascodes, so the latch's kick left 1 to 1.5 mV between X
       and Y.
     - minor
     - Off devices of the same sizes on Y, drawn in the integrator; the estimated loads between
       blocks stay.
     - offset rows over corners; integrator_layout_reset on the extracted integrator: met
   * - P5
     - VRST came from a current into poly, which moves 15.6% between resistor corners and pushed the
       catch levels out of their window.
     - major
     - VRST is 9/16 of VREF from sixteen equal poly units (design note "VRST from VREF by a ratio").
     - bias_vrst rows in blocks.toml: met at every corner; catch benches at the crossed corners
       (make crossed_corners): met, after the low catch's threshold was raised by 10 mV (design note
       "Overflow catches")
   * - P6
     - The first circuit's CI took 32 to 34 minutes, and extracted netlists, three drawn blocks,
       block benches and faults all add to it.
     - major
     - Faults are aimed at block benches and layouts, crossed corners and mismatch sweeps are make
       targets, and no own test repeats a signoff run. The trim, threshold and sign transients stop
       when the stimulus reports its search done (ngspice's stop when), so a run no longer simulates
       the margin that a fixed end time kept for the slowest search.
     - the whole CI in a clean clone, timed: 27 min 4 s on 8 cores for commit f3f0000 (README)
