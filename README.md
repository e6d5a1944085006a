# Touvra

Touvra is a tunable pulse-shaping filter macro for a barcode-scanner microcontroller on IHP SG13G2.
It is a fifth-order, fully differential gm-C filter whose step response peaks at a time set by five
static tune pins, from 2.70 us to 30.1 us at typical (step bench in the `.ci/run` of the Results
section, schematic). It sits between a photodiode amplifier
and the ADC, and it implements

H(s) = s (1513.6 - 76.52 s + 38.45 s^2) / (1681.8 + 1484.5 s + 581.9 s^2 + 128.6 s^3 + 16.4 s^4 + s^5)

in normalised frequency. Every transconductor is a source-degenerated PMOS pair feeding a
differential active load (V. I. Prodanov and M. M. Green, "A Differential Active Load and its
Applications in CMOS Analog Circuit Designs", IEEE Transactions on Circuits and Systems II, 1997,
sections II and III). A triode device across the load sets its effective resistance, and output
copies read the load. TUNE4 and TUNE3 select one of four spans by switching groups of output copies
off in thermometer order, each span 1.79 times slower than the last. TUNE2..TUNE0 select one of eight
taps of the tune string within a span, about 8 % apart in peak time. Every transconductor shares the
tune voltage and the span lines, so the response scales in time and keeps its shape.

The whole macro is transistor-level SPICE for ngspice 45 on the kit's sg13_hv devices, rppd, rhigh
and cap_cmim. No layout exists yet, so every net carries an estimated wire load (0.085 fF/um of its
planned route, from the kit's Magic extraction rules).

After PD falls, the bias starts within a microsecond, and the enable block holds the output copies'
cascode lines at VSS until a ramp started by the bias has passed their level. The ramp (a quarter
unit of bias current into 2 pF) is timed for about 10 us at typical. By then vtune has reached its
tap, so the filter's loops close damped and the output settles without ringing. V_CM reads its
reference through a 0.6 ms low-pass; for the first microseconds after the release the low-pass is
shorted and a sixteen-fold copy of the reference branch charges its 20 pF, and a second timer then
keeps the short closed while the reference alone settles the capacitor for about five of its time
constants, so V_CM is within 0.2 mV of its settled level when the low-pass is put back (0.09, 0.13
and 0.15 mV at typical, slow_cold and fast_hot, `tb/blocks/bias_wake.sp` with plain ngspice, bias
block alone).

## Block diagram

```
 INP,INN ──► T0 ──► [N1] S1 ──► [N2,N3] biquad B ──► [N4,N5] biquad A ──► out_buf ──► opamp2 ──► OUT
                      │  T1          │   T2, T3          ▲   T4, T5          followers   difference
                      │              │                   │                  11 + 29 uA   amplifier
                      └──────────────┴── s and s^2 feedforward into N5 (extra gm_out of T1, T2, T3)

 PD, TUNE0..4 (1.2 V) ──► level_shift x6 ──► bias (constant gm, VCM, vbase, vspan, span lines) ──► tune_dac ──► vtune
                                                   └──► vbnc, vbnc1..3, vbpc1..3 ──► enable ──► every gm_out
```

| block | file | contents |
|---|---|---|
| gm_in | netlist/gm_in.spice | degenerated PMOS pair with degenerated tails, 5 uA a side, differential active load with bleed sinks and M_t, phase lead across R_d as two NMOS gates in series; `lrd` sets R_d and `nt` the number of unit triode fingers, with the load resistors divided by it |
| gm_out | netlist/gm_out.spice | one output pair of weight k, cascoded three-mirror difference in four finger groups, three switched by their cascode gates |
| cm_reg | netlist/cm_reg.spice | common-mode regulator of one node pair: sense pairs with degenerated devices, proportional sinks and integrating degenerated sources; `drive` scales the sinks' gain and the sources' current |
| bias | netlist/bias.spice | constant-gm generator, start-up, cascoded mirrors, filtered V_CM reference with its boost and bypass timers, V_CM buffer, string references, degenerated tail and sink lines, switched cascode lines with their decode |
| level_shift | netlist/level_shift.spice | 1.2 V to VDDA shifter |
| tune_dac | netlist/tune_dac.spice | 8-tap string (rhigh and rppd), 3-bit transmission-gate tree |
| enable | netlist/enable.spice | release ramp that holds the output copies off until the tune references settle, and slows the span switching of the cascode lines |
| opamp2 | netlist/opamp2.spice | two-stage Miller op-amp, whose output sink takes its gate from a diode of its own, so that OUT's swing stays off the shared bias lines |
| out_buf | netlist/out_buf.spice | PMOS followers and the four 100 kohm resistors |
| section1, biquad_b, biquad_a, filter, touvra | netlist/ | levels above the leaf blocks; N4 swings 0.8 times its former level, T4 and T5 run their loads at half R_eff, T0, T1 and T3 a higher first-stage gain on smaller output weights, and N2, N4 and N5 have their regulators at twice the drive with 1.3 pF to ground a side, all for THD |

## Pins

| pin | direction | function |
|---|---|---|
| VDDA, VSS | supply | 2.7 to 3.6 V |
| VDDD | supply | core domain of the control pins, 1.08 to 1.32 V |
| INP, INN | input | differential input, common mode 0.75 to 1.05 V |
| OUT | output | single-ended output, baseline at VCM, drives the 2 pF ADC input |
| VCM | output | 0.9 V common-mode reference, 10 pF and 10 uA at most |
| PD | input | power-down, active high (VDDD level) |
| TUNE4..TUNE0 | input | tune code (VDDD level); TUNE4 and TUNE3 select the span, TUNE2..TUNE0 the tap; code 0 is the fastest |

## Results

The figures below come from `.ci/run` in a fresh clone of this repository
(`CI=true HOME=$(mktemp -d) bash .ci/run`) at commit 6f7a224, which runs `signoff run
signoff/touvra.toml` on the schematic of the whole macro, or the blocks named by each bench, at each
corner, with every block's wire loads. Corners are typical (tt, 3.3 V, 27 C), slow_cold (ss, 2.7 V,
-40 C, resistors and capacitors wcs) and fast_hot (ff, 3.6 V, 125 C, bcs). That run ended SIGNOFF
OPEN, and the figures are read from its `build/signoff/touvra/spec/values.csv` and the benches'
logs. Every row that is not met is in `signoff/pending` with its figure and reason.

| row | limit | typical | slow_cold | fast_hot | bench |
|---|---|---|---|---|---|
| shape error at code 16 (function) | 10 % | 4.16 % | 3.09 % | 5.46 % | step |
| shape error at codes 0, 8, 16, 24 | 10 % | 1.32, 3.31, 4.16, 4.15 % | 0.96, 2.25, 3.09, 3.02 % | 2.47, 4.78, 5.46, 5.40 % | step |
| peak time at code 0 | at most 4 us | 2.70 us | 3.63 us | 1.90 us | step |
| peak time at code 31 | at least 20 us | 30.1 us | 40.5 us | 21.0 us | step |
| seams, slower over faster peak time (project row) | 1.00 to 1.10 | 1.031 to 1.048 | 1.030 to 1.041 | 1.046 to 1.069 | step |
| shape error, code nearest 4 us (project row) | 10 % | 2.78 % | 0.97 % | 3.29 % | thd |
| shape error, code nearest 20 us (project row) | 10 % | 2.85 % | 0.93 % | 2.07 % | thd |
| THD, code nearest 4 us, 1 Vpp | 1 % | 0.037 % | 0.136 % | 0.494 % | thd |
| THD, code nearest 20 us, 1 Vpp | 1 % | 0.162 % | 0.127 % | 0.205 % | thd |
| THD under mismatch, 10 samples, 4 us | 1 % | 0.048 to 0.105 % | 0.145 to 0.286 % | 0.438 to 0.572 % | thd |
| THD under mismatch, 10 samples, 20 us | 1 % | 0.182 to 0.319 % | 0.152 to 0.458 % | 0.198 to 0.340 % | thd |
| output noise, 1 kHz to 1 MHz, worst code | 400 uV | 582 uV | 523 uV | 654 uV | noise |
| supply current at code 0 | 500 uA | 497.8 uA | | | supply |
| supply current under mismatch, 10 samples (project row) | 500 uA | 476.3 to 510.7 uA | | | supply |
| power-down current | 2 uA | 0.0023 uA | 0.0017 uA | 0.083 uA | powerdown |
| wake-up at the 4 us code, to within 5 mV of OUT's settled level, PD released 8 us after a power-up held in power-down | 60 us | 10.1 us | 17.6 us | 5.1 us | wakeup |
| output amplifier phase margin | 45 deg | 77.8 deg | 76.7 deg | 79.2 deg | buffer_loop |
| common-mode loops, worst node pair | 45 deg | 60.4 deg | 64.8 deg | 52.7 deg | cm_loop |
| reference buffers, worst | 45 deg | 71.2 deg | 71.4 deg | 61.4 deg | ref_loop |
| bias start-up after a 1 ms supply ramp | 20 us | 0 us | 0 us | 0 us | bias_startup |

The codes nearest 4 us are 5, 1 and 9 and the codes nearest 20 us 26, 22 and 30 (typical,
slow_cold, fast_hot); each mismatch sample searches its own. THD is taken over four periods of a
tone at the gain peak, with the simulator's step at most a hundredth of the tone's period. The
shape rows hold from the operating point, where each phase lead's channel node is near VSS; after
a power-up that node is left about 0.9 V up (as in ngspice's transient fallback at slow_cold,
Design failures, Operating points from the transient fallback at span 2), and the function row then
fails at fast_hot (pending entry lead_after_power_up). The wake-up bench ramps the supplies over 2
us with PD high from every node at 0 V and releases PD at 10 us, and judges OUT against the running macro's operating point
at the same code (1 Tohm shunts in both runs), which is the level that OUT settles at; after a
long power-down the output takes longer than these figures. The step rows under mismatch are not
judged: at slow_cold the thd bench's code search puts code 0 at 3.38 to 3.90 us over the ten
samples (its coarse code-0 step runs in `signoff sim signoff/touvra.toml thd --corner slow_cold
--samples 10` on commit 9ebd0fc, schematic; the pending entry mismatch_at_corners). The common-mode
loop deck's V_CM sat at 0.805 V at slow_cold in the sign-off run of 2925e19, because its 1 Gohm
shunts load the V_CM filter (Sign-off section); it was not read again on this circuit. The bias start-up
reads 0 us because the generator is within 5 % of its final current before the supply ramp ends.

The model rows (coverage of 4 to 20 us, peak flatness, model agreement) wait for the error and noise
model and are listed as not built. So are the layout of biquad A, its configuration of kind analog,
the DAC-tap fault and the layout fault.

![Step response at typical](doc/step_typical.png)

`doc/step_typical.png` is generated by `python3 -m touvra.plot step` (what `make plot` runs) from the
step bench's records at typical in the `.ci/run` above (commit 6f7a224, schematic). The
dashed lines are the ideal H(s), time-scaled to each code's peak time and scaled to its peak.

## Sign-off

The project needs the `signoff` command, which judges the benches against the specification's
limits at every corner. Only a run whose last line reads SIGNOFF PASS is signed off. While rows are
pending, `signoff run signoff/touvra.toml` ends SIGNOFF OPEN.

The output noise row is out of reach after three recorded attempts. Each attempt has a record in
`doc/attempts/`, which the locked limits name. The row is measured in every run, printed as unmet
with its figure and listed in `signoff/pending`, and the Output noise document gives the analysis.

The configuration `signoff/touvra.toml` includes `signoff/touvra.limits.toml`, an exact copy of the
locked limits, and adds `rshunt=1e10` (10 Gohm from every node to ground) to every simulation,
because ngspice often finds no operating point for the whole macro without it. The cm_loop bench
uses 1 Gohm for the same reason, which loads the V_CM filter's held node so that the deck's V_CM
sits at 0.805 V at slow_cold against about 0.91 V in the macro (doc/failures.md, Common mode), and
the power-down bench, which needs no operating point, makes the shunts negligible (1e15 ohm) so that they do not add to the leakage it measures.

`.ci/run` on this 8-core machine took 35 min 35 s at commit 6f7a224, with nothing else running,
over the 30 minutes that CI aims at. The thd bench's thirty mismatch samples, ten at each corner,
take half of the run time. The minutes of each bench run in that run (wall time of each ngspice job;
the step bench runs two ngspice at once, the thd and supply samples up to eight), printed by
`python3 -m touvra.review.run_times`:

| bench | typical | slow_cold | fast_hot | mismatch samples | total |
|---|---|---|---|---|---|
| bias_startup | 2.7 | 2.5 | 2.8 |  | 8.0 |
| buffer_loop | 0.4 | 0.6 | 0.3 |  | 1.3 |
| cm_loop | 0.7 | 0.8 | 0.7 |  | 2.2 |
| noise | 5.6 | 5.8 | 8.2 |  | 19.7 |
| powerdown | 8.2 | 8.8 | 8.5 |  | 25.6 |
| ref_loop | 0.3 | 0.4 | 0.4 |  | 1.1 |
| step | 4.6 | 4.4 | 4.6 |  | 13.6 |
| supply | 0.5 |  |  | 10 runs, 0.3 to 1.0, 5.4 in all | 5.9 |
| thd | 5.6 | 5.5 | 6.3 | 30 runs, 2.2 to 7.8, 104.7 in all | 122.0 |
| wakeup | 12.0 | 12.5 | 11.8 |  | 36.3 |
| all |  |  |  |  | 235.8 |

The planted fault reruns the step bench at typical (203 s in that run).

## Set-up

The machine must have ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff`. Then:

```
python3 -m pip install -r requirements.txt
make tools
```

## Use

```
make step     # step response of the macro at typical: peak times, shape error, build/step_typical.png
make test     # measurement code tests
```

The step bench is a command bench (`touvra/benches/step.py`): its eight codes run as separate
ngspice runs in their own folders, two at a time, with the operating-point starts of
`tb/starts.inc`. Every whole-macro run says in its log when ngspice reached its operating point only
by the transient fallback.

Other targets: `make bench-NAME CORNER=slow_cold` runs one bench, `make signoff` runs the whole
sign-off, `make blocks` runs the block-level decks under `tb/blocks/` with plain ngspice.
`make starts` makes `tb/starts.inc` again from the macro's operating points at the three corners
(`python3 -m touvra.review.starts`), and `tb/cm_loop_starts.inc`, the same starts under the
common-mode loop deck's names; run it whenever a block's currents or sizes change.
`make noise-groups CORNER=fast_hot` runs `tb/review/noise_groups.sp` with plain ngspice and prints
the output noise at codes 0 and 31 by device group, with the share of each group and of its flicker
noise (`python3 -m touvra.review.noise_groups`). It fails when the groups do not add up to ngspice's
total within 2 %.
`make crossings` runs the shortest bench of each block at the crossings of the specification's
ranges that the three corners do not reach (low supply when hot, passives against transistors,
VDDA 3.6 V with VDDD 1.08 V, both input common-mode ends, 10 uA at VCM), with plain ngspice and
never in CI. It writes a results file per case and a table under `build/crossings/`.
`make span-switch CORNER=typical` runs `tb/review/span_switch.sp`: a power-down release at code 4
and three span changes, printing each node pair's differential and common-mode excursions; its
release window opens once VCM has settled.

## Documents

- `doc/design_review.rst`: the design review's findings, their fixes and the runs that show them.
- `doc/crossings.md`: the crossings run, its cases, limits and results, and what failed there.
- `doc/failures.md`: design failures met and their fixes.
- `doc/noise.md`: the output noise by device group, for the first circuit and an earlier cut of the
  present one, and why the noise row is not met.
- `doc/attempts/`: the three recorded attempts at the output noise row, one file each.
