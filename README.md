# Touvra

Touvra is a tunable pulse-shaping filter macro for a barcode-scanner microcontroller on IHP SG13G2.
It is a fifth-order, fully differential gm-C filter whose step response peaks at a time set by five
static tune pins, from 2.74 us to 30.2 us at typical (step bench in the sign-off run of the Results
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
unit of bias current into 2 pF) is timed for about 10 us at typical. By then vtune has reached its tap, so the filter's loops
close damped and the output settles without ringing.

## Block diagram

```
 INP,INN ──► T0 ──► [N1] S1 ──► [N2,N3] biquad B ──► [N4,N5] biquad A ──► out_buf ──► opamp2 ──► OUT
                      │  T1          │   T2, T3          ▲   T4, T5          followers   difference
                      │              │                   │                    30 uA x2   amplifier
                      └──────────────┴── s and s^2 feedforward into N5 (extra gm_out of T1, T2, T3)

 PD, TUNE0..4 (1.2 V) ──► level_shift x6 ──► bias (constant gm, VCM, vbase, vspan, span lines) ──► tune_dac ──► vtune
                                                   └──► vbnc, vbnc1..3, vbpc1..3 ──► enable ──► every gm_out
```

| block | file | contents |
|---|---|---|
| gm_in | netlist/gm_in.spice | degenerated PMOS pair with degenerated tails, 5 uA a side, differential active load with bleed sinks and M_t, phase-lead capacitor across R_d |
| gm_out | netlist/gm_out.spice | one output pair of weight k, cascoded three-mirror difference in four finger groups, three switched by their cascode gates |
| cm_reg | netlist/cm_reg.spice | common-mode regulator of one node pair, proportional sinks and integrating degenerated sources |
| bias | netlist/bias.spice | constant-gm generator, start-up, cascoded mirrors, filtered V_CM reference and buffer, string references, degenerated tail and sink lines, switched cascode lines with their decode |
| level_shift | netlist/level_shift.spice | 1.2 V to VDDA shifter |
| tune_dac | netlist/tune_dac.spice | 8-tap string (rhigh and rppd), 3-bit transmission-gate tree |
| enable | netlist/enable.spice | release ramp that holds the output copies off until the tune references settle, and slows the span switching of the cascode lines |
| opamp2 | netlist/opamp2.spice | two-stage Miller op-amp |
| out_buf | netlist/out_buf.spice | PMOS followers and the four 100 kohm resistors |
| section1, biquad_b, biquad_a, filter, touvra | netlist/ | levels above the leaf blocks |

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

The figures below come from `signoff run signoff/touvra.toml`, run by `.ci/run` in a fresh clone of
this repository (`CI=true HOME=$(mktemp -d) bash .ci/run`) at commit 2925e19, which simulates the
schematic of the whole macro, or the blocks named by each bench, at each corner, with the matched
bias block and every block's wire loads. Corners are typical (tt, 3.3 V, 27 C), slow_cold (ss, 2.7 V,
-40 C, resistors and capacitors wcs) and fast_hot (ff, 3.6 V, 125 C, bcs). Every row that is not met is in
`signoff/pending` with its figure and reason.

| row | limit | typical | slow_cold | fast_hot | bench |
|---|---|---|---|---|---|
| shape error at code 16 (function) | 10 % | 5.25 % | 3.24 % | 8.99 % | step |
| peak time at code 0 | at most 4 us | 2.73 us | 3.82 us | 1.88 us | step |
| peak time at code 31 | at least 20 us | 30.2 us | 41.3 us | 20.9 us | step |
| seams, slower over faster peak time (project row) | 1.00 to 1.10 | 1.044 to 1.063 | 1.068 to 1.084 | 1.030 to 1.056 | step |
| shape error, code nearest 4 us (project row) | 10 % | 1.92 % | 1.40 % | 5.51 % | thd |
| shape error, code nearest 20 us (project row) | 10 % | 3.75 % | 1.10 % | 3.07 % | thd |
| THD, code nearest 4 us, 1 Vpp | 1 % | 0.46 % | 0.88 % | 0.79 % | thd |
| THD, code nearest 20 us, 1 Vpp | 1 % | 0.51 % | 0.27 % | 0.35 % | thd |
| THD under mismatch, 10 samples, 4 us / 20 us | 1 % | 0.34 to 0.58 % / 0.38 to 0.996 % | | | thd |
| output noise, 1 kHz to 1 MHz, worst code | 400 uV | 567 uV | 509 uV | 664 uV | noise |
| supply current at code 0 | 500 uA | 496.0 uA | | | supply |
| supply current under mismatch, 10 samples (project row) | 500 uA | 447.9 to 526.5 uA | | | supply |
| power-down current | 2 uA | 0.0023 uA | 0.0017 uA | 0.073 uA | powerdown |
| wake-up at the 4 us code | 60 us | 9.3 us | 11.6 us | 5.6 us | wakeup |
| output amplifier phase margin | 45 deg | 78.0 deg | 77.0 deg | 79.4 deg | buffer_loop |
| common-mode loops, worst node pair | 45 deg | 54.8 deg | 56.6 deg | 50.4 deg | cm_loop |
| reference buffers, worst | 45 deg | 71.2 deg | 71.4 deg | 61.4 deg | ref_loop |
| bias start-up after a 1 ms supply ramp | 20 us | no figure | 0 us | 0 us | bias_startup |

Every sample gives a THD figure, every node pair holds its common mode within 17.3 mV of V_CM at
1 Vpp (thd bench, ten samples), and every operating point of the step and thd benches at the three
corners came from ngspice's own search, with the starts that the benches set. The supply current
under mismatch spreads because M1 in gm_in carries the tails' current less the sinks' (doc/failures.md,
Bias). The bias start-up reads 0 us because the generator is within 5 % of its final current before
the ramp ends. The bias start-up bench gives no figure at typical, because ngspice stops at its
power-down release (doc/failures.md, Bias).

The model rows (coverage of 4 to 20 us, peak flatness, model agreement) wait for the error and noise
model and are listed as not built. So are the layout of biquad A, its configuration of kind analog,
the DAC-tap fault and the layout fault.

![Step response at typical](doc/step_typical.png)

`doc/step_typical.png` is generated by `python3 -m touvra.plot step` (what `make plot` runs) from the
step bench's records at typical in the sign-off run above (schematic). The
dashed lines are the ideal H(s), time-scaled to each code's peak time and scaled to its peak.

## Sign-off

The project needs the `signoff` command, which judges the benches against the specification's
limits at every corner. Only a run whose last line reads SIGNOFF PASS is signed off. While rows are
pending, `signoff run signoff/touvra.toml` ends SIGNOFF OPEN.

The configuration `signoff/touvra.toml` includes `signoff/touvra.limits.toml`, an exact copy of the
locked limits, and adds `rshunt=1e10` (10 Gohm from every node to ground) to every simulation,
because ngspice often finds no operating point for the whole macro without it. The cm_loop bench
uses 1 Gohm for the same reason, and the power-down bench, which needs no operating point, makes
the shunts negligible (1e15 ohm) so that they do not add to the leakage it measures.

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

Other targets: `make bench-NAME CORNER=slow_cold` runs one bench, `make signoff` runs the whole
sign-off, `make blocks` runs the block-level decks under `tb/blocks/` with plain ngspice.
`make noise-groups CORNER=fast_hot` runs `tb/review/noise_groups.sp` with plain ngspice and prints
the output noise at codes 0 and 31 by device group, with the share of each group and of its flicker
noise (`python3 -m touvra.review.noise_groups`). It fails when the groups do not add up to ngspice's
total within 2 %.
`make crossings` runs the shortest bench of each block at the crossings of the specification's
ranges that the three corners do not reach (low supply when hot, passives against transistors,
VDDA 3.6 V with VDDD 1.08 V, both input common-mode ends, 10 uA at VCM), with plain ngspice and
never in CI. It writes a results file per case and a table under `build/crossings/`.
`make span-switch CORNER=typical` runs `tb/review/span_switch.sp`: a power-down release at code 4
and three span changes, printing each node pair's differential and common-mode excursions.

## Documents

- `doc/design_review.rst`: the design review's findings, their fixes and the runs that show them.
- `doc/crossings.md`: the crossings run, its cases, limits and results, and what failed there.
- `doc/failures.md`: design failures met and their fixes.
- `doc/noise.md`: the output noise by device group, for the first circuit and the present one, and
  why the noise row is not met.
