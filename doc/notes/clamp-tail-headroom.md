# Clamp OTA tail ran in triode

Each clamp's OTA tail sits between VDD and the tail node, which is one input-pair V_SG above VREF.
The first tail was a W=2 L=4 pfet_01v8 that needs about 0.44 V of V_DSAT at its 4.5 uA high-range
current. Under a tail node of 1.47 V at tt it had 0.33 V, and at ss (1.62 V, 0 C) it had almost
nothing, so it ran in triode and the OTA lost current and gm where the loop needed them most.

## Fix

| Device | Before | After | Why |
|---|---|---|---|
| Tail (XTAIL) and its bias diode (XPTL in boas_bias) | W=2 L=4 | W=40 L=1 | V_DSAT 0.07 to 0.08 V at 4.5 uA |
| Input pair (XINR, XINS) | W=8 L=4 | W=16 L=2 | same 32 um^2, lower V_SG |
| Compensation (XCC) | 0.15 pF | 0.25 pF | raised with the pair's gm |

The tail currents are unchanged (0.5 uA low, 4.5 uA high). The pair keeps its area, so its offset
stays near 2.7 mV at one sigma. A shorter channel gains no threshold in this kit (the lvt threshold
rises slightly from L=4 to L=2), so the width alone lowers V_SG: at 2.25 uA and ss it falls from
0.79 to 0.68 V, which leaves the tail 0.14 V. The wider pair has 1.68 times the old pair's gm in the
high range at ff, the corner with the least phase margin, and the compensation capacitor grew by the
same factor (MIM side from 8.7 to 11.3 um).

## Results

The tail row is `clamp_tail_margin` of signoff/blocks.toml, the least V_DS - V_DSAT of both clamps
over both ranges and each range's column currents (`signoff sim signoff/blocks.toml clamp_tail
--corner C`). The "before" column ran the same bench with the first clamp and its W=2 L=4 bias diode
put back.

| Corner | Tail margin before (mV) | Tail margin after (mV) |
|---|---|---|
| tt | -113 | 373 |
| ss | -298 | 71 |
| ff | 162 | 700 |

The channel rows, from `signoff sim signoff/boas.toml loop_low loop_high column_low column_high
--corner C --samples 0`, before and after the change:

| Row | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| loop_low (deg) | 67.6 | 76.4 | 71.4 | 79.0 | 62.8 | 73.2 |
| loop_high (deg) | 60.6 | 69.3 | 74.4 | 73.7 | 52.9 | 65.0 |
| column_low (mV) | 5.4 | 6.0 | 5.5 | 5.9 | 6.7 | 6.7 |
| column_high (mV) | 33.5 | 23.4 | 59.8 | 23.8 | 35.9 | 27.8 |

The high-range loop now keeps its speed at ss, where the old tail had lost most of its current, and
column_high falls from 60 to 24 mV there. It still misses its 15 mV (design note "Column voltage in
the high range misses 15 mV"). The low-range loop is about 25% slower because the capacitor grew more
than the low-range gm did, and column_low stays near 6 mV.

Both tails now carry their full 4.5 uA in the high range, which costs about 2.5 uW there:
`signoff sim signoff/boas.toml power_high --corner tt --samples 0` gives 93.2 uW against 110, and
90.9 uW with the first clamp and bias diode put back.
