# VRST from VREF by a ratio

VRST is the level to which RST returns X and Y, and the catches take their thresholds from it. The
first bias made it from a current of about 0.45 uA, a VBP unit from VDD, into 1 MOhm of
res_high_po. That resistor moves about 15.6% between its corners, and the catch window moved with
VRST. An operating point of the first boas_bias alone (a scratch deck in the low range, at the
corners of signoff/blocks.toml) gave 0.466 V at tt, 0.495 V at ss and 0.432 V at ff, a spread of
63 mV.

## Fix

VRST is now 9/16 of VREF, tapped from a divider of sixteen equal res_high_po_0p35 units (L = 125 um,
about 115 kOhm each), seven above the tap and nine below, each its own instance. Both legs are of
one type, so the ratio holds over the resistor corners and over temperature. The VRST buffer and its
quiescent current are unchanged.

| Corner | Idle VRST, low range (V) | Idle VRST, high range (V) |
|---|---|---|
| tt | 0.4517 | 0.4507 |
| ss (high R and C) | 0.4504 | 0.4496 |
| ff (low R and C) | 0.4532 | 0.4520 |

The figures are the rows bias_vrst_low and bias_vrst_high of signoff/blocks.toml, read at the end of
the first reset of the integrator_reset benches (`signoff sim signoff/blocks.toml
integrator_reset_low integrator_reset_high --corner C`). The 1 to 3 mV above 0.45 V is the buffer's
own offset.

## Power

The divider draws about 0.4 uA from the VREF pin and nothing from VDD, while the VDD leg of the
first reference is gone. `signoff sim signoff/boas.toml power_low power_high --corner tt --samples 0`
gives 18.9 and 93.2 uW after the whole change, against 19.6 uW in the low range before. The power
rows count VDD and IBIAS only, so the divider's 0.32 uW from VREF is not in them; the chip reference
has to supply it.
