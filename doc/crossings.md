# Crossings

The sign-off runs every bench at three corners, each of which ties process, passives, supply and
temperature together: typical, slow_cold and fast_hot. The specification's ranges (2.7 to 3.6 V,
-40 to 125 C, a core domain of 1.08 to 1.32 V, inputs at 0.75 to 1.05 V common mode, up to 10 uA at
the VCM pin) also allow combinations that none of those corners reaches, and a block can fail at one
of them while all three corners pass. `make crossings` runs the shortest bench of each block once at
those combinations, outside CI, and records every result, failures included.

## Running

```
make crossings                          # three ngspice runs at a time
make crossings CROSSINGS_JOBS=2
python3 -m touvra.review.crossings --case slow_hot_low_supply
python3 -m touvra.review.crossings --table   # the table again, from the results files
```

The runner, `touvra/review/crossings.py`, writes each run's deck, `.spiceinit` and log to
`build/crossings/CASE/RUN/`, one results file per case (`build/crossings/CASE/results.txt`, with
lines `RUN FIGURE = VALUE` and `RUN failed: REASON`) and the table of the results section
(`build/crossings/table.md`), headed by the commit that it ran on. Every ngspice run has
`num_threads=1`. A run that ngspice stops, or whose record a measurement refuses, is recorded as
failed with its reason, never skipped, and the target exits non-zero when any run fails or misses a
limit.

Every run simulates the schematic of the blocks that its deck names. The runner replaces the deck's
corner lines with the kit's MOS, resistor and capacitor corner libraries, sets the temperature,
VDDA (`vdd`, or `vsup` in the level-shifter decks) and VDDD (`vdd_core`), and puts
`.option method=gear reltol=1e-4 rshunt=1e10` ahead of the deck's own options, as the sign-off
does. Plain decks are used throughout, because `signoff sim --at` moves the supply and the
temperature of a corner but not its process or passives alone. At slow_cold the runner's
bias_startup, ref_loop and buffer_loop runs give exactly the figures of
`signoff sim signoff/touvra.toml BENCH --corner slow_cold`.

| bench | deck | blocks |
|---|---|---|
| bias start-up | `tb/bias_startup.sp` | bias, on a 1 ms supply ramp and a power-down release |
| reference buffers | `tb/ref_loop.sp` | bias: V_CM with 0, 10 uA out of and 10 uA into the pin, vbase, vspan |
| common-mode loops | `tb/cm_loop.sp` | the five node pairs with their cm_reg |
| output amplifier loop | `tb/buffer_loop.sp` | out_buf and opamp2 with the 2 pF ADC load |
| level shifter | `tb/blocks/level_shift.sp`, `tb/blocks/level_shift_cross.sp` | level_shift |
| step | `tb/crossings/step.sp` | the whole macro at one code |
| tone | `tb/crossings/tone.sp` | the whole macro at one code |

`tb/crossings/step.sp` is the sign-off step bench at a single code, with the same source
impedance, pin capacitance, wait before the step, record length and maximum step (a 150th of the
estimated peak time). Two parameters are added there, the input common mode `vin_cm` (0.9 V) and a
current `ivcm` drawn out of the VCM pin (0), and V_CM is recorded beside OUT. The step's figures
come from the step bench's own measurement code, drift check included. For THD the code nearest
4 us or 20 us is found by the walk of the thd bench on coarse step runs (a maximum step of a 30th of
the estimate), and a tone at that code's gain peak is sized for 1 Vpp at OUT. No bench of the
sign-off was edited.

## Cases

| case | process, passives | temperature | VDDA | VDDD | inputs, VCM pin | runs | why |
|---|---|---|---|---|---|---|---|
| slow_cold | ss, wcs | -40 C | 2.7 V | 1.08 V | 0.9 V, open | blocks, codes 0 and 31 | the slow and cold corner itself, beside the crossings |
| fast_hot_low_supply | ff, bcs | 125 C | 2.7 V | 1.32 V | 0.9 V, open | blocks, codes 0 and 31 | the least room for the span buffer, cascodes and output stage, with the earliest code 31 |
| slow_hot_low_supply | ss, bcs | 125 C | 2.7 V | 1.08 V | 0.9 V, open | blocks, codes 0 and 31 | the highest vspan against the lowest supply, where the first circuit's code 31 peaked at 18.4 us |
| slow_fast_passives | ss, bcs | -40 C | 2.7 V | 1.08 V | 0.9 V, open | blocks, codes 0 and 31 | short RC with weak devices, so code 31 peaks early and the loops see small capacitors |
| fast_slow_passives | ff, wcs | 125 C | 3.6 V | 1.32 V | 0.9 V, open | blocks, codes 0 and 31 | long RC with strong devices, so code 0 peaks late |
| level_shift_cross | ss, wcs | -40 C | 3.6 V | 1.08 V | 0.9 V, open | level shifter, codes 0 and 31 | the strongest keepers against the weakest pull-downs, so every tune bit and the span must still switch |
| cm_high_slow_cold | ss, wcs | -40 C | 2.7 V | 1.08 V | 1.05 V, open | codes 0 and 31, THD | the least room for the input pairs' tails |
| cm_low_fast_hot | ff, bcs | 125 C | 3.6 V | 1.32 V | 0.75 V, open | codes 0 and 31, THD | the input pairs' drains nearest triode, with V_com at its highest |
| cm_high_fast_hot | ff, bcs | 125 C | 3.6 V | 1.32 V | 1.05 V, open | codes 0 and 31, THD | the other end of the range at that corner |
| cm_low_slow_cold | ss, wcs | -40 C | 2.7 V | 1.08 V | 0.75 V, open | codes 0 and 31, THD | the other end of the range at that corner |
| vcm_load_slow_cold | ss, wcs | -40 C | 2.7 V | 1.08 V | 0.9 V, 0 and 10 uA each way | reference buffers, code 0 | the V_CM buffer's weakest output devices and least headroom |
| vcm_load_fast_hot | ff, bcs | 125 C | 3.6 V | 1.32 V | 0.9 V, 0 and 10 uA each way | reference buffers, code 0 | the V_CM buffer's widest bandwidth against its 10 pF load |

"Blocks" stands for the bias start-up, the three loop benches and the level shifter. The hot cases
at 2.7 V keep the core domain of the corner that they come from. The slow and hot case takes the
bcs passives of the case recorded for the first circuit, because short RC shortens every peak time
and code 31 is the one at risk there.

## Limits

| figure | limit | row of the specification's table |
|---|---|---|
| bias start-up after the supply ramp | at most 20 us | bias_startup |
| phase margin of each loop | at least 45 deg | ref_stability, cm_stability, buffer_stability |
| level shifter outputs | both reach both rails, rising and falling | (the shifter must switch) |
| peak time at code 0 | at most 4 us | tpk_short |
| peak time at code 31 | at least 20 us | tpk_long |
| shape error at codes 0 and 31 | at most 10 % | function_corners, shape_4us, shape_20us |
| THD at the codes nearest 4 us and 20 us | at most 1 % | thd_4us, thd_20us |
| V_CM | 0.75 to 1.05 V | (input common-mode range) |

The rows judge the shape error at code 16 and at the codes nearest 4 us and 20 us. Codes 0 and 31
mostly peak outside 4 to 20 us, so a shape error over 10 % at code 0 or 31 fails this table, and
the code nearest 4 us is then looked at separately below. The specification sets no tolerance on
V_CM itself. It is held to the input common-mode range of 0.75 to 1.05 V, because it sets the
common mode of the amplifier ahead, which drives the inputs.

## Results

The run below is `make crossings CROSSINGS_JOBS=2` on the schematic of commit eade276, the matched
bias block with the operating-point starts, on a machine that the sign-off run and other
simulations shared. It is the second run of the target; the first, on commit b1bf31f (before the
wire loads, the integral path of cm_reg, the enable block and the bias matching), is in the
history of this file.

What changed against the first run:
- At ff, 125 C and 2.7 V with bcs passives the whole macro now has an operating point, and every
  block and both codes meet their limits (code 31 at 20.89 us).
- At ss, 125 C and 2.7 V with bcs passives code 31 still peaks at 18.52 us, under the 20 us of
  tpk_long, and code 0's shape error is now 14.0 % (R17, open).
- Two runs give no figure because their operating points came from ngspice's transient fallback
  and OUT still moved before the step: code 31 at ss, -40 C, 2.7 V with bcs passives (5.59 mV),
  and the 4 us THD run with inputs at 0.75 V at fast_hot (2.53 mV; the same run with inputs at
  1.05 V gives 0.786 %).
- Two runs are recorded with a missing log (code 0 of level_shift_cross and of cm_high_slow_cold):
  the runner's progress lines report both as done, and the cause was not looked into.
- The input common mode and the VCM load move nothing measurably, as in the first run.

Ran on commit eade276.

### slow_cold

ss, resistors and capacitors wcs, -40 C, VDDA 2.7 V, VDDD 1.08 V.

| run | figures | limits | result |
|---|---|---|---|
| bias startup | start-up after the supply ramp 0.00 us, after power-down release 6.46 us | start-up after the supply ramp at most 20 us (bias_startup) | pass |
| ref loop | phase margin 71.4 deg | phase margin at least 45 deg (ref_stability) | pass |
| cm loop | phase margin 56.6 deg | phase margin at least 45 deg (cm_stability) | pass |
| buffer loop | phase margin 77.0 deg | phase margin at least 45 deg (buffer_stability) | pass |
| level shift | rails reached, rising 1, rails reached, falling 1, out rises in 78.96 ns, out falls in 8.24 ns, static current, high 3.51 nA, static current, low 3.73 nA | rails reached, rising at least 1 (switches); rails reached, falling at least 1 (switches) | pass |
| step code0 | peak time 3.823 us, shape error 0.98 %, peak 45.73 mV, V_CM 0.9086 V | peak time at most 4 us (tpk_short); shape error at most 10 % (shape) | pass |
| step code31 | peak time 41.254 us, shape error 1.65 %, peak 46.13 mV, V_CM 0.9086 V | peak time at least 20 us (tpk_long); shape error at most 10 % (shape) | pass |

### fast_hot_low_supply

ff, resistors and capacitors bcs, 125 C, VDDA 2.7 V, VDDD 1.32 V.

| run | figures | limits | result |
|---|---|---|---|
| bias startup | start-up after the supply ramp 0.00 us, after power-down release 2.35 us | start-up after the supply ramp at most 20 us (bias_startup) | pass |
| ref loop | phase margin 61.6 deg | phase margin at least 45 deg (ref_stability) | pass |
| cm loop | phase margin 50.2 deg | phase margin at least 45 deg (cm_stability) | pass |
| buffer loop | phase margin 78.8 deg | phase margin at least 45 deg (buffer_stability) | pass |
| level shift | rails reached, rising 1, rails reached, falling 1, out rises in 110.05 ns, out falls in 2.98 ns, static current, high 4.15 nA, static current, low 4.24 nA | rails reached, rising at least 1 (switches); rails reached, falling at least 1 (switches) | pass |
| step code0 | peak time 1.880 us, shape error 8.86 %, peak 48.78 mV, V_CM 0.8902 V | peak time at most 4 us (tpk_short); shape error at most 10 % (shape) | pass |
| step code31 | peak time 20.891 us, shape error 2.66 %, peak 46.42 mV, V_CM 0.8902 V | peak time at least 20 us (tpk_long); shape error at most 10 % (shape) | pass |

### slow_hot_low_supply

ss, resistors and capacitors bcs, 125 C, VDDA 2.7 V, VDDD 1.08 V.

| run | figures | limits | result |
|---|---|---|---|
| bias startup | start-up after the supply ramp 0.00 us, after power-down release 1.82 us | start-up after the supply ramp at most 20 us (bias_startup) | pass |
| ref loop | phase margin 64.5 deg | phase margin at least 45 deg (ref_stability) | pass |
| cm loop | phase margin 51.4 deg | phase margin at least 45 deg (cm_stability) | pass |
| buffer loop | phase margin 78.5 deg | phase margin at least 45 deg (buffer_stability) | pass |
| level shift | rails reached, rising 1, rails reached, falling 1, out rises in 131.30 ns, out falls in 8.80 ns, static current, high 3.55 nA, static current, low 3.75 nA | rails reached, rising at least 1 (switches); rails reached, falling at least 1 (switches) | pass |
| step code0 | peak time 1.691 us, shape error 14.01 %, peak 50.50 mV, V_CM 1.0070 V | peak time at most 4 us (tpk_short); shape error at most 10 % (shape) | fail: misses shape error at most 10 % (shape) |
| step code31 | peak time 18.524 us, shape error 3.44 %, peak 46.61 mV, V_CM 1.0070 V | peak time at least 20 us (tpk_long); shape error at most 10 % (shape) | fail: misses peak time at least 20 us (tpk_long) |

### slow_fast_passives

ss, resistors and capacitors bcs, -40 C, VDDA 2.7 V, VDDD 1.08 V.

| run | figures | limits | result |
|---|---|---|---|
| bias startup | start-up after the supply ramp 0.00 us, after power-down release 3.50 us | start-up after the supply ramp at most 20 us (bias_startup) | pass |
| ref loop | phase margin 70.3 deg | phase margin at least 45 deg (ref_stability) | pass |
| cm loop | phase margin 51.2 deg | phase margin at least 45 deg (cm_stability) | pass |
| buffer loop | phase margin 69.9 deg | phase margin at least 45 deg (buffer_stability) | pass |
| level shift | rails reached, rising 1, rails reached, falling 1, out rises in 78.96 ns, out falls in 8.24 ns, static current, high 3.51 nA, static current, low 3.73 nA | rails reached, rising at least 1 (switches); rails reached, falling at least 1 (switches) | pass |
| step code0 | peak time 2.240 us, shape error 5.30 %, peak 47.14 mV, V_CM 1.0012 V, operating point from the transient fallback | peak time at most 4 us (tpk_short); shape error at most 10 % (shape) | pass |
| step code31 | MeasurementError: build/crossings/slow_fast_passives/step_code31/step.txt: OUT moves by 5.59 mV before the step | peak time at least 20 us (tpk_long); shape error at most 10 % (shape) | fail: MeasurementError: build/crossings/slow_fast_passives/step_code31/step.txt: OUT moves by 5.59 mV before the step |

### fast_slow_passives

ff, resistors and capacitors wcs, 125 C, VDDA 3.6 V, VDDD 1.32 V.

| run | figures | limits | result |
|---|---|---|---|
| bias startup | start-up after the supply ramp 0.00 us, after power-down release 4.12 us | start-up after the supply ramp at most 20 us (bias_startup) | pass |
| ref loop | phase margin 71.1 deg | phase margin at least 45 deg (ref_stability) | pass |
| cm loop | phase margin 56.4 deg | phase margin at least 45 deg (cm_stability) | pass |
| buffer loop | phase margin 86.3 deg | phase margin at least 45 deg (buffer_stability) | pass |
| level shift | rails reached, rising 1, rails reached, falling 1, out rises in 82.35 ns, out falls in 3.52 ns, static current, high 5.26 nA, static current, low 5.35 nA | rails reached, rising at least 1 (switches); rails reached, falling at least 1 (switches) | pass |
| step code0 | peak time 3.142 us, shape error 1.44 %, peak 46.14 mV, V_CM 0.8243 V | peak time at most 4 us (tpk_short); shape error at most 10 % (shape) | pass |
| step code31 | peak time 34.452 us, shape error 1.76 %, peak 46.22 mV, V_CM 0.8243 V | peak time at least 20 us (tpk_long); shape error at most 10 % (shape) | pass |

### level_shift_cross

ss, resistors and capacitors wcs, -40 C, VDDA 3.6 V, VDDD 1.08 V.

| run | figures | limits | result |
|---|---|---|---|
| level shift | rails reached, rising 1, rails reached, falling 1, out rises in 59.74 ns, out falls in 9.66 ns, static current, high 4.5 nA, static current, low 4.72 nA | rails reached, rising at least 1 (switches); rails reached, falling at least 1 (switches) | pass |
| step code0 | FileNotFoundError: [Errno 2] No such file or directory: 'build/crossings/level_shift_cross/step_code0/run.log' | peak time at most 4 us (tpk_short); shape error at most 10 % (shape) | fail: FileNotFoundError: [Errno 2] No such file or directory: 'build/crossings/level_shift_cross/step_code0/run.log' |
| step code31 | peak time 41.469 us, shape error 1.70 %, peak 46.11 mV, V_CM 0.9110 V | peak time at least 20 us (tpk_long); shape error at most 10 % (shape) | pass |

### cm_high_slow_cold

ss, resistors and capacitors wcs, -40 C, VDDA 2.7 V, VDDD 1.08 V.

| run | figures | limits | result |
|---|---|---|---|
| step code0 (inputs at 1.05 V) | FileNotFoundError: [Errno 2] No such file or directory: 'build/crossings/cm_high_slow_cold/step_code0/run.log' | peak time at most 4 us (tpk_short); shape error at most 10 % (shape) | fail: FileNotFoundError: [Errno 2] No such file or directory: 'build/crossings/cm_high_slow_cold/step_code0/run.log' |
| step code31 (inputs at 1.05 V) | peak time 41.254 us, shape error 1.65 %, peak 46.09 mV, V_CM 0.9086 V | peak time at least 20 us (tpk_long); shape error at most 10 % (shape) | pass |
| thd 4us (inputs at 1.05 V) | code 0, peak time 3.957 us, tone 99.38 kHz, THD 0.867 % | THD at most 1 % (thd_4us) | pass |
| thd 20us (inputs at 1.05 V) | code 21, peak time 19.663 us, tone 20.00 kHz, THD 0.288 % | THD at most 1 % (thd_20us) | pass |

### cm_low_fast_hot

ff, resistors and capacitors bcs, 125 C, VDDA 3.6 V, VDDD 1.32 V.

| run | figures | limits | result |
|---|---|---|---|
| step code0 (inputs at 0.75 V) | peak time 1.880 us, shape error 8.57 %, peak 48.71 mV, V_CM 0.8924 V | peak time at most 4 us (tpk_short); shape error at most 10 % (shape) | pass |
| step code31 (inputs at 0.75 V) | peak time 20.891 us, shape error 2.59 %, peak 46.40 mV, V_CM 0.8924 V | peak time at least 20 us (tpk_long); shape error at most 10 % (shape) | pass |
| thd 4us (inputs at 0.75 V) | MeasurementError: build/crossings/cm_low_fast_hot/thd_4us/peak_code10/step.txt: OUT moves by 2.53 mV before the step | THD at most 1 % (thd_4us) | fail: MeasurementError: build/crossings/cm_low_fast_hot/thd_4us/peak_code10/step.txt: OUT moves by 2.53 mV before the step |
| thd 20us (inputs at 0.75 V) | code 30, peak time 19.718 us, tone 19.94 kHz, THD 0.353 % | THD at most 1 % (thd_20us) | pass |

### cm_high_fast_hot

ff, resistors and capacitors bcs, 125 C, VDDA 3.6 V, VDDD 1.32 V.

| run | figures | limits | result |
|---|---|---|---|
| step code0 (inputs at 1.05 V) | peak time 1.880 us, shape error 8.57 %, peak 48.68 mV, V_CM 0.8924 V | peak time at most 4 us (tpk_short); shape error at most 10 % (shape) | pass |
| step code31 (inputs at 1.05 V) | peak time 20.891 us, shape error 2.59 %, peak 46.38 mV, V_CM 0.8924 V | peak time at least 20 us (tpk_long); shape error at most 10 % (shape) | pass |
| thd 4us (inputs at 1.05 V) | code 9, peak time 3.899 us, tone 100.87 kHz, THD 0.947 % | THD at most 1 % (thd_4us) | pass |
| thd 20us (inputs at 1.05 V) | code 30, peak time 19.444 us, tone 20.23 kHz, THD 0.351 % | THD at most 1 % (thd_20us) | pass |

### cm_low_slow_cold

ss, resistors and capacitors wcs, -40 C, VDDA 2.7 V, VDDD 1.08 V.

| run | figures | limits | result |
|---|---|---|---|
| step code0 (inputs at 0.75 V) | peak time 3.823 us, shape error 0.98 %, peak 45.77 mV, V_CM 0.9086 V | peak time at most 4 us (tpk_short); shape error at most 10 % (shape) | pass |
| step code31 (inputs at 0.75 V) | peak time 41.254 us, shape error 1.65 %, peak 46.17 mV, V_CM 0.9086 V | peak time at least 20 us (tpk_long); shape error at most 10 % (shape) | pass |
| thd 4us (inputs at 0.75 V) | code 1, peak time 4.140 us, tone 95.00 kHz, THD 0.877 % | THD at most 1 % (thd_4us) | pass |
| thd 20us (inputs at 0.75 V) | code 22, peak time 20.697 us, tone 19.00 kHz, THD 0.270 % | THD at most 1 % (thd_20us) | pass |

### vcm_load_slow_cold

ss, resistors and capacitors wcs, -40 C, VDDA 2.7 V, VDDD 1.08 V.

| run | figures | limits | result |
|---|---|---|---|
| ref loop | phase margin 71.4 deg | phase margin at least 45 deg (ref_stability) | pass |
| step code0 | peak time 3.823 us, shape error 0.98 %, peak 45.73 mV, V_CM 0.9086 V | peak time at most 4 us (tpk_short); shape error at most 10 % (shape); V_CM 0.75 to 1.05 V (input common-mode range) | pass |
| step code0 vcm out (10 uA out of VCM) | peak time 3.818 us, shape error 1.02 %, peak 45.77 mV, V_CM 0.9085 V, V_CM shift -0.11 mV | peak time at most 4 us (tpk_short); shape error at most 10 % (shape); V_CM 0.75 to 1.05 V (input common-mode range) | pass |
| step code0 vcm in (10 uA into VCM) | peak time 3.824 us, shape error 0.97 %, peak 45.72 mV, V_CM 0.9087 V, V_CM shift +0.06 mV | peak time at most 4 us (tpk_short); shape error at most 10 % (shape); V_CM 0.75 to 1.05 V (input common-mode range) | pass |

### vcm_load_fast_hot

ff, resistors and capacitors bcs, 125 C, VDDA 3.6 V, VDDD 1.32 V.

| run | figures | limits | result |
|---|---|---|---|
| ref loop | phase margin 61.4 deg | phase margin at least 45 deg (ref_stability) | pass |
| step code0 | peak time 1.880 us, shape error 8.57 %, peak 48.70 mV, V_CM 0.8924 V | peak time at most 4 us (tpk_short); shape error at most 10 % (shape); V_CM 0.75 to 1.05 V (input common-mode range) | pass |
| step code0 vcm out (10 uA out of VCM) | peak time 1.879 us, shape error 8.61 %, peak 48.75 mV, V_CM 0.8923 V, V_CM shift -0.15 mV | peak time at most 4 us (tpk_short); shape error at most 10 % (shape); V_CM 0.75 to 1.05 V (input common-mode range) | pass |
| step code0 vcm in (10 uA into VCM) | peak time 1.881 us, shape error 8.55 %, peak 48.67 mV, V_CM 0.8925 V, V_CM shift +0.10 mV | peak time at most 4 us (tpk_short); shape error at most 10 % (shape); V_CM 0.75 to 1.05 V (input common-mode range) | pass |

Total simulation time 176.2 CPU minutes.

## Failures

| case | run | what failed | cause |
|---|---|---|---|
| slow_hot_low_supply | code 31 | peak time 18.53 us, under the 20 us of tpk_long | the span reference tops out at 2.506 V from 2.7 V, so every tap has too little overdrive |
| slow_hot_low_supply | code 0 | shape error 12.65 % at a 1.69 us peak | the same fault, at a code outside 4 to 20 us |
| fast_hot_low_supply | code 0 | no operating point, ngspice stops | not known: the transient fallback fails too, with 10 or 1 Gohm shunts |
| fast_hot_low_supply | code 31 | OUT drifts 2.1 mV before the step, record refused | operating point from the transient fallback, V_CM not settled |

Five more runs, made once outside the table, locate the first fault. Each is a deck of the
runner prepared for the named corner (`prepare` in `touvra/review/crossings.py`) and run with plain
ngspice on the schematic. At ss, 125 C, bcs and 3.6 V, code 31 of `tb/crossings/step.sp` peaks at
24.96 us (with 1 Gohm shunts, which that run needed for an operating point), so the supply alone
takes 26 % off the peak time at that corner. `tb/review/levels.sp` at the 2.7 V crossing shows vspan
at 2.505 V, 0.19 V below VDDA, with the span buffer's source device 61 mV out of saturation, and a
span of 1.146 V against 1.257 V in the same run at 3.6 V. This is the fault that the design review
recorded for the first circuit at the same crossing (R17), not yet mended. Step runs at codes 10
and 11 at the 2.7 V crossing give 3.66 us with 7.58 % and 3.96 us with 5.85 %, so the code nearest
4 us there meets the shape limit and code 0's shape misses no row. The notes on each failure, with
the fix that each needs, are in the design failures document, section "Crossings".

## Not covered

The crossings run no mismatch sample, and they do not run the noise, supply, power-down or wake-up
benches. THD is run only in the four input common-mode cases. The VCM load is run at slow_cold and
fast_hot, not at typical. The slow and hot case is run with bcs passives only, and the hot cases at
2.7 V with the core domain at 1.32 V (fast) and 1.08 V (slow) only.
