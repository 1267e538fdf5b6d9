# VRST ran away over a run of full-scale conversions

Every reset returns charge to VRST. X comes back from its catch (about 0.2 pC) and the new column
difference flows through S_R for the whole of RST (about 0.3 pC at 9.8 uA in 30 ns). In a run of
full-scale conversions of one sign that is about 5 uA on average in the high range and 0.5 uA in the
low range. The first VRST buffer was a symmetrical OTA with diode loads and 4x output mirrors, so it
could sink or source at most four times its tail, 5 uA in the high range and 1 uA in the low range.
In the high range the demand matched that limit, and VRST drifted by hundreds of millivolts. The
32 pF of decoupling only slowed the drift.

The sign benches put one full-scale conversion before each 3% case, so none of them built the drift
up. The channel benches sign_run_high and sign_run_low now run 200 full-scale conversions of each
sign and then six 3% cases. On the first buffer (`signoff sim signoff/boas.toml sign_run_high
sign_run_low --corner C`, one corner a run, at commit 00ec7d6):

| Corner | High range, wrong | VRST after the I_N run | VRST after the I_P run | Low range, wrong |
|---|---|---|---|---|
| tt | 4 | 0.953 V | 0.217 V | 0 |
| ss | 32 | 0.736 V | 0.214 V | 0 |
| ff | 1 | 1.032 V | 0.113 V | 0 |

With VRST near 1 V, X ends each window far above Y whatever the input and the columns leave
regulation. Near 0.1 V, X starts each window below the 0.3 V at which the mirror's output cascode keeps
its headroom. The low range levelled off near 0.515 and 0.38 V and decided right.

## Fix

The buffer keeps its topology and its quiescent current, with a class-AB output. The two diode loads
became two nfets with one common gate, BCM, tied to both drains through equal resistors. The loads then
carry only the common-mode current, and the difference current of the input pair flows through the
resistors, so BDR and BDO move apart by I x R. The output units run in weak inversion, and their current
grows exponentially with that swing. The quiescent output current is still four times a load's, but 40
mV of error now drives 32 to 34 uA in the high range and 3.1 to 3.3 uA in the low range, against at most
5 and 1 uA before (a scratch DC sweep of the bias alone at tt, VRST forced 40 mV either side of VREF's
tap).

Sizes and why:

| Device | Before | After | Reason |
|---|---|---|---|
| input pair | lvt W=4 L=1 | lvt W=8 L=1 | weak inversion, the most gm the tail gives |
| loads, output units, source mirror | W=2 L=4 | W=2 L=0.5 | weak inversion, and less gate capacitance on BDR and BDO |
| load resistors | none | 1 MOhm high range, 2.5 MOhm low range | gain before the output units; an nfet switch on RANGE shorts 1.5 MOhm in the high range |
| decoupling | 32 pF | 40 pF | a smaller step a reset, and a lower unity-gain frequency for the phase margin |

The buffer's sense input got its own pin, VRST_SENSE, which the core ties to VRST, so that a bench can
open the loop there. The bench vrst_loop of signoff/blocks.toml gives the phase margin with the 40 pF,
idle and with the average reset current of a full-scale run drawn either way.

## Attempts

Each line is a scratch run of the integrator fixture with 40 or 60 full-scale conversions of each sign in
the high range and 20 in the low range, the error being VRST 1 ns after RST falls, in the steady state of
each run, and a loop run with the sense input opened. All at tt unless named, on the bias alone or the
fixture, schematic.

| Attempt | High range, VRST error | Low range, VRST error | Phase margin, high range |
|---|---|---|---|
| first buffer | +213 mV, still rising / -164 mV | +61 / -64 mV | not measured |
| 250 kOhm loads, first sizes | +59 / -56 mV | +88 mV, still rising | not measured |
| 1 MOhm loads, first sizes | +21 / -19 mV | +25 / -27 mV | not measured |
| 2 MOhm loads, first sizes | +15 / -15 mV, ringing | +16 / -18 mV | not measured |
| 1 MOhm, weak-inversion units, pair 8/1 | +15 / -13 mV | +22 / -24 mV | not measured |
| the same, 2.5 MOhm in the low range | +14 / -11 mV | +12 / -13 mV | 51 deg at tt, 39 deg at ss with 6 uA sunk |
| 650 kOhm in the high range | +18 / -15 mV (ff +22 mV) | +12 / -13 mV | 55 deg at ss |
| two output units instead of four | +21 / -18 mV (ff +26 mV) | +19 / -20 mV | 54 deg at ss |
| 1 MOhm, W=2 L=0.5 units | +15 / -11 mV (ff +19 mV) | +13 / -13 mV | 56 deg at ss |
| the same with 40 pF, kept | +14 / -10 mV (ff +18 mV) | +12 / -12 mV | 60 deg at ss |

A high-range tail raised by 0.5 uA, with 800 kOhm, gave about the same as the fifth plate (58 deg at ss,
+16 mV at ff), but by the buffer's current ratios it draws about 1.75 uA more from VDD, 3 uW, which was
not simulated.

## Runs on the fix

`signoff sim signoff/blocks.toml integrator_run_low integrator_run_high vrst_loop --corner tt,ss,ff`
(the blocks' rows on schematics, 200 conversions of each sign in the high range and 50 in the low range,
every reset judged; the clean-clone CI of f3f0000 gave the same figures):

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| VRST error after every reset, high range | 13.9 mV | 12.6 mV | 17.6 mV | 20 mV |
| VRST error after every reset, low range | 12.4 mV | 11.3 mV | 15.2 mV | 20 mV |
| X - Y after the resets that follow each run, high range | 0.023 mV | 0.026 mV | 0.024 mV | 0.1 mV |
| X - Y after the resets that follow each run, low range | 0.012 mV | 0.010 mV | 0.013 mV | 0.1 mV |
| phase margin, worst of both ranges and loads | 64.3 deg | 60.3 deg | 74.2 deg | 50 deg |

`signoff sim signoff/boas.toml sign_run_high sign_run_low --corner tt,ss,ff -j 6` (extracted mirror,
integrator and latch) gave no wrong decision in either range at any corner, with 12 sign cases and 413
valid decisions in each run. At tt the channel's VRST stayed within 14.1 mV (high range) and 13.7 mV
(low range) of its idle value after every reset of the runs (`signoff sim signoff/boas.toml
sign_run_high --corner tt`, and the same for the low range). power_low and power_high at tt moved from
19.27 to 19.30 uW and from 97.33 to 97.51 uW.

## What the new devices did to the mismatch samples

Every device of a deck draws its mismatch in netlist order, so the devices added to the bias shift the
draws of every block after it. The trim DAC is unchanged, but trimdac_step_mismatch_low of
signoff/blocks.toml now sees a smallest low-range step of 0.498 LSB on its sample 1, against 0.5 LSB,
where the previous draws gave 0.714 at worst. Inert copies of the new devices, tied to VSS in the
first bias, give the same 0.498 LSB, so the figure is the DAC's and comes from the new draw. The row
stands in signoff/pending.
