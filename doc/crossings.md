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

The run below is `make crossings CROSSINGS_JOBS=2` on the schematic of commit b1bf31f, which has
neither the wire loads, the integral path of cm_reg nor the enable block of the present circuit.
It was not run again on the present circuit, so its figures stand for the earlier netlists only. It took 51 minutes with two
ngspice runs at a time, on a machine that other simulations shared, and 102 CPU minutes in all,
which is about 35 minutes at three runs at a time. An earlier run of the same netlists gave the same
figures. Of 62 runs, 58 meet every limit. The four others fail at the two hot crossings at 2.7 V
(see Failures).

The input common mode moves nothing measurably. Between 0.75 and 1.05 V the peak times agree to the
last digit shown, the peaks within 0.1 mV, and THD within 0.001 % at both corners. Neither does the
VCM pin load: at fast_hot 10 uA out of or into the pin moves V_CM by -0.14 and +0.10 mV. At
slow_cold the unloaded run's operating point came from ngspice's transient fallback, which leaves
V_CM's 600 us hold filter about 2 mV short of its level, so the shifts printed there (+2.15 and
+2.32 mV) compare two different starts. The two loaded runs, both from a DC operating point, are
0.2 mV apart. V_CM itself spreads much more with the corner than with the load, from 0.826 V
(ff, wcs, 125 C) to 1.015 V (ss, bcs, 125 C, 2.7 V), which is inside the input range but leaves
35 mV to its top.

To renew the figures, run the target and put `build/crossings/table.md` in place of everything
from the commit line to the total below.

Ran on commit b1bf31f.

#### slow_cold

ss, resistors and capacitors wcs, -40 C, VDDA 2.7 V, VDDD 1.08 V.

| run | figures | limits | result |
|---|---|---|---|
| bias startup | start-up after the supply ramp 0.00 us, after power-down release 9.13 us | start-up after the supply ramp at most 20 us (bias_startup) | pass |
| ref loop | phase margin 71.5 deg | phase margin at least 45 deg (ref_stability) | pass |
| cm loop | phase margin 72.6 deg | phase margin at least 45 deg (cm_stability) | pass |
| buffer loop | phase margin 77.2 deg | phase margin at least 45 deg (buffer_stability) | pass |
| level shift | rails reached, rising 1, rails reached, falling 1, out rises in 78.39 ns, out falls in 8.13 ns, static current, high 3.51 nA, static current, low 3.73 nA | rails reached, rising at least 1 (switches); rails reached, falling at least 1 (switches) | pass |
| step code0 | peak time 3.738 us, shape error 1.30 %, peak 45.67 mV, V_CM 0.9065 V, operating point from the transient fallback | peak time at most 4 us (tpk_short); shape error at most 10 % (shape) | pass |
| step code31 | peak time 40.435 us, shape error 1.62 %, peak 46.13 mV, V_CM 0.9087 V | peak time at least 20 us (tpk_long); shape error at most 10 % (shape) | pass |

#### fast_hot_low_supply

ff, resistors and capacitors bcs, 125 C, VDDA 2.7 V, VDDD 1.32 V.

| run | figures | limits | result |
|---|---|---|---|
| bias startup | start-up after the supply ramp 0.00 us, after power-down release 3.79 us | start-up after the supply ramp at most 20 us (bias_startup) | pass |
| ref loop | phase margin 62.1 deg | phase margin at least 45 deg (ref_stability) | pass |
| cm loop | phase margin 71.4 deg | phase margin at least 45 deg (cm_stability) | pass |
| buffer loop | phase margin 79.2 deg | phase margin at least 45 deg (buffer_stability) | pass |
| level shift | rails reached, rising 1, rails reached, falling 1, out rises in 109.24 ns, out falls in 2.92 ns, static current, high 4.15 nA, static current, low 4.24 nA | rails reached, rising at least 1 (switches); rails reached, falling at least 1 (switches) | pass |
| step code0 | SimulationError: ngspice exited with status 1, see build/crossings/fast_hot_low_supply/step_code0/run.log | peak time at most 4 us (tpk_short); shape error at most 10 % (shape) | fail: SimulationError: ngspice exited with status 1, see build/crossings/fast_hot_low_supply/step_code0/run.log |
| step code31 | MeasurementError: build/crossings/fast_hot_low_supply/step_code31/step.txt: OUT moves by 2.10 mV before the step | peak time at least 20 us (tpk_long); shape error at most 10 % (shape) | fail: MeasurementError: build/crossings/fast_hot_low_supply/step_code31/step.txt: OUT moves by 2.10 mV before the step |

#### slow_hot_low_supply

ss, resistors and capacitors bcs, 125 C, VDDA 2.7 V, VDDD 1.08 V.

| run | figures | limits | result |
|---|---|---|---|
| bias startup | start-up after the supply ramp 0.00 us, after power-down release 3.81 us | start-up after the supply ramp at most 20 us (bias_startup) | pass |
| ref loop | phase margin 65.3 deg | phase margin at least 45 deg (ref_stability) | pass |
| cm loop | phase margin 74.9 deg | phase margin at least 45 deg (cm_stability) | pass |
| buffer loop | phase margin 78.8 deg | phase margin at least 45 deg (buffer_stability) | pass |
| level shift | rails reached, rising 1, rails reached, falling 1, out rises in 130.31 ns, out falls in 8.64 ns, static current, high 3.55 nA, static current, low 3.75 nA | rails reached, rising at least 1 (switches); rails reached, falling at least 1 (switches) | pass |
| step code0 | peak time 1.690 us, shape error 12.65 %, peak 50.11 mV, V_CM 1.0147 V | peak time at most 4 us (tpk_short); shape error at most 10 % (shape) | fail: misses shape error at most 10 % (shape) |
| step code31 | peak time 18.534 us, shape error 3.17 %, peak 46.60 mV, V_CM 1.0147 V | peak time at least 20 us (tpk_long); shape error at most 10 % (shape) | fail: misses peak time at least 20 us (tpk_long) |

#### slow_fast_passives

ss, resistors and capacitors bcs, -40 C, VDDA 2.7 V, VDDD 1.08 V.

| run | figures | limits | result |
|---|---|---|---|
| bias startup | start-up after the supply ramp 0.00 us, after power-down release 5.72 us | start-up after the supply ramp at most 20 us (bias_startup) | pass |
| ref loop | phase margin 70.3 deg | phase margin at least 45 deg (ref_stability) | pass |
| cm loop | phase margin 69.8 deg | phase margin at least 45 deg (cm_stability) | pass |
| buffer loop | phase margin 70.2 deg | phase margin at least 45 deg (buffer_stability) | pass |
| level shift | rails reached, rising 1, rails reached, falling 1, out rises in 78.39 ns, out falls in 8.13 ns, static current, high 3.51 nA, static current, low 3.73 nA | rails reached, rising at least 1 (switches); rails reached, falling at least 1 (switches) | pass |
| step code0 | peak time 2.229 us, shape error 4.00 %, peak 47.14 mV, V_CM 0.9576 V | peak time at most 4 us (tpk_short); shape error at most 10 % (shape) | pass |
| step code31 | peak time 25.333 us, shape error 1.92 %, peak 45.92 mV, V_CM 0.9576 V | peak time at least 20 us (tpk_long); shape error at most 10 % (shape) | pass |

#### fast_slow_passives

ff, resistors and capacitors wcs, 125 C, VDDA 3.6 V, VDDD 1.32 V.

| run | figures | limits | result |
|---|---|---|---|
| bias startup | start-up after the supply ramp 0.00 us, after power-down release 6.69 us | start-up after the supply ramp at most 20 us (bias_startup) | pass |
| ref loop | phase margin 71.1 deg | phase margin at least 45 deg (ref_stability) | pass |
| cm loop | phase margin 74.2 deg | phase margin at least 45 deg (cm_stability) | pass |
| buffer loop | phase margin 86.5 deg | phase margin at least 45 deg (buffer_stability) | pass |
| level shift | rails reached, rising 1, rails reached, falling 1, out rises in 81.74 ns, out falls in 3.45 ns, static current, high 5.26 nA, static current, low 5.35 nA | rails reached, rising at least 1 (switches); rails reached, falling at least 1 (switches) | pass |
| step code0 | peak time 3.169 us, shape error 1.20 %, peak 45.99 mV, V_CM 0.8260 V | peak time at most 4 us (tpk_short); shape error at most 10 % (shape) | pass |
| step code31 | peak time 34.730 us, shape error 1.82 %, peak 46.19 mV, V_CM 0.8260 V | peak time at least 20 us (tpk_long); shape error at most 10 % (shape) | pass |

#### level_shift_cross

ss, resistors and capacitors wcs, -40 C, VDDA 3.6 V, VDDD 1.08 V.

| run | figures | limits | result |
|---|---|---|---|
| level shift | rails reached, rising 1, rails reached, falling 1, out rises in 59.33 ns, out falls in 9.53 ns, static current, high 4.5 nA, static current, low 4.72 nA | rails reached, rising at least 1 (switches); rails reached, falling at least 1 (switches) | pass |
| step code0 | peak time 3.758 us, shape error 1.34 %, peak 45.60 mV, V_CM 0.9169 V, operating point from the transient fallback | peak time at most 4 us (tpk_short); shape error at most 10 % (shape) | pass |
| step code31 | peak time 40.623 us, shape error 1.30 %, peak 45.85 mV, V_CM 0.9167 V, operating point from the transient fallback | peak time at least 20 us (tpk_long); shape error at most 10 % (shape) | pass |

#### cm_high_slow_cold

ss, resistors and capacitors wcs, -40 C, VDDA 2.7 V, VDDD 1.08 V.

| run | figures | limits | result |
|---|---|---|---|
| step code0 (inputs at 1.05 V) | peak time 3.738 us, shape error 1.30 %, peak 45.62 mV, V_CM 0.9065 V, operating point from the transient fallback | peak time at most 4 us (tpk_short); shape error at most 10 % (shape) | pass |
| step code31 (inputs at 1.05 V) | peak time 40.435 us, shape error 1.62 %, peak 46.08 mV, V_CM 0.9087 V | peak time at least 20 us (tpk_long); shape error at most 10 % (shape) | pass |
| thd 4us (inputs at 1.05 V) | code 1, peak time 4.050 us, tone 97.10 kHz, THD 0.869 % | THD at most 1 % (thd_4us) | pass |
| thd 20us (inputs at 1.05 V) | code 22, peak time 20.275 us, tone 19.40 kHz, THD 0.262 % | THD at most 1 % (thd_20us) | pass |

#### cm_low_fast_hot

ff, resistors and capacitors bcs, 125 C, VDDA 3.6 V, VDDD 1.32 V.

| run | figures | limits | result |
|---|---|---|---|
| step code0 (inputs at 0.75 V) | peak time 1.908 us, shape error 7.03 %, peak 48.25 mV, V_CM 0.8989 V | peak time at most 4 us (tpk_short); shape error at most 10 % (shape) | pass |
| step code31 (inputs at 0.75 V) | peak time 21.172 us, shape error 2.25 %, peak 46.38 mV, V_CM 0.8989 V | peak time at least 20 us (tpk_long); shape error at most 10 % (shape) | pass |
| thd 4us (inputs at 0.75 V) | code 9, peak time 3.892 us, tone 101.05 kHz, THD 0.943 % | THD at most 1 % (thd_4us) | pass |
| thd 20us (inputs at 0.75 V) | code 30, peak time 19.715 us, tone 19.95 kHz, THD 0.351 % | THD at most 1 % (thd_20us) | pass |

#### cm_high_fast_hot

ff, resistors and capacitors bcs, 125 C, VDDA 3.6 V, VDDD 1.32 V.

| run | figures | limits | result |
|---|---|---|---|
| step code0 (inputs at 1.05 V) | peak time 1.908 us, shape error 7.03 %, peak 48.22 mV, V_CM 0.8989 V | peak time at most 4 us (tpk_short); shape error at most 10 % (shape) | pass |
| step code31 (inputs at 1.05 V) | peak time 21.172 us, shape error 2.25 %, peak 46.36 mV, V_CM 0.8989 V | peak time at least 20 us (tpk_long); shape error at most 10 % (shape) | pass |
| thd 4us (inputs at 1.05 V) | code 9, peak time 3.892 us, tone 101.05 kHz, THD 0.944 % | THD at most 1 % (thd_4us) | pass |
| thd 20us (inputs at 1.05 V) | code 30, peak time 19.715 us, tone 19.95 kHz, THD 0.351 % | THD at most 1 % (thd_20us) | pass |

#### cm_low_slow_cold

ss, resistors and capacitors wcs, -40 C, VDDA 2.7 V, VDDD 1.08 V.

| run | figures | limits | result |
|---|---|---|---|
| step code0 (inputs at 0.75 V) | peak time 3.738 us, shape error 1.30 %, peak 45.71 mV, V_CM 0.9065 V, operating point from the transient fallback | peak time at most 4 us (tpk_short); shape error at most 10 % (shape) | pass |
| step code31 (inputs at 0.75 V) | peak time 40.435 us, shape error 1.62 %, peak 46.17 mV, V_CM 0.9087 V | peak time at least 20 us (tpk_long); shape error at most 10 % (shape) | pass |
| thd 4us (inputs at 0.75 V) | code 1, peak time 4.050 us, tone 97.10 kHz, THD 0.869 % | THD at most 1 % (thd_4us) | pass |
| thd 20us (inputs at 0.75 V) | code 22, peak time 20.275 us, tone 19.40 kHz, THD 0.262 % | THD at most 1 % (thd_20us) | pass |

#### vcm_load_slow_cold

ss, resistors and capacitors wcs, -40 C, VDDA 2.7 V, VDDD 1.08 V.

| run | figures | limits | result |
|---|---|---|---|
| ref loop | phase margin 71.5 deg | phase margin at least 45 deg (ref_stability) | pass |
| step code0 | peak time 3.738 us, shape error 1.30 %, peak 45.67 mV, V_CM 0.9065 V, operating point from the transient fallback | peak time at most 4 us (tpk_short); shape error at most 10 % (shape); V_CM 0.75 to 1.05 V (input common-mode range) | pass |
| step code0 vcm out (10 uA out of VCM) | peak time 3.733 us, shape error 1.30 %, peak 45.70 mV, V_CM 0.9086 V, V_CM shift +2.15 mV | peak time at most 4 us (tpk_short); shape error at most 10 % (shape); V_CM 0.75 to 1.05 V (input common-mode range) | pass |
| step code0 vcm in (10 uA into VCM) | peak time 3.738 us, shape error 1.26 %, peak 45.65 mV, V_CM 0.9088 V, V_CM shift +2.32 mV | peak time at most 4 us (tpk_short); shape error at most 10 % (shape); V_CM 0.75 to 1.05 V (input common-mode range) | pass |

#### vcm_load_fast_hot

ff, resistors and capacitors bcs, 125 C, VDDA 3.6 V, VDDD 1.32 V.

| run | figures | limits | result |
|---|---|---|---|
| ref loop | phase margin 61.8 deg | phase margin at least 45 deg (ref_stability) | pass |
| step code0 | peak time 1.908 us, shape error 7.03 %, peak 48.24 mV, V_CM 0.8989 V | peak time at most 4 us (tpk_short); shape error at most 10 % (shape); V_CM 0.75 to 1.05 V (input common-mode range) | pass |
| step code0 vcm out (10 uA out of VCM) | peak time 1.907 us, shape error 7.07 %, peak 48.28 mV, V_CM 0.8988 V, V_CM shift -0.14 mV | peak time at most 4 us (tpk_short); shape error at most 10 % (shape); V_CM 0.75 to 1.05 V (input common-mode range) | pass |
| step code0 vcm in (10 uA into VCM) | peak time 1.909 us, shape error 7.01 %, peak 48.21 mV, V_CM 0.8990 V, V_CM shift +0.10 mV | peak time at most 4 us (tpk_short); shape error at most 10 % (shape); V_CM 0.75 to 1.05 V (input common-mode range) | pass |

Total simulation time 102.0 CPU minutes.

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
