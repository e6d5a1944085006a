# Design failures

Each entry gives what failed, its cause and the fix. Figures are from `signoff sim` runs or plain
ngspice runs at the typical corner unless a corner is named.

## Filter core

**Integrator nodes railed at power-up.** The first filter run settled with N2 and N5 at about 3.1 V
and the step response was a ramp. Each gm_out output is the difference of an NMOS sink and a mirrored
PMOS source, and the 1:2 mirror was made from one narrow and one wide device with a short rppd of its
own on each side. Narrow-width effects and the resistors' fixed head resistance left 58 nA of
systematic current per unit of weight, several microamps on N5, far beyond the 0.25 uA that cm_reg
can correct. The mirror is now ratioed by fingers of one device width and by parallel copies of one
resistor, which brought the error to about 0.5 nA per unit of weight.

**Tuning range short of the two-span target.** With M_t2 at 2.2 times M_t (both 1.5 um long) the
conductance ratio between the spans at one tap was 2.86, so the two spans could give at most about
8.2:1 of monotonic peak time (code 0 at 3.16 us meant code 31 at 24.3 us, below the 26 us target).
M_t2 went to 2.5 times M_t for a while; see the next entry for the design that replaced it.

**THD at the 4 us code at slow_cold.** The span follows V_ov,B, which shrinks when cold, so with
1.5 um triode devices and a 0.45 V span the lowest tap gave only 0.128 V of overdrive at slow_cold
while the load swung 109 mV at 1 Vpp out. THD at the 4 us code was 1.44 % there (limit 1 %). M_t and
M_t2 are now 2.2 um long, M_t2 is back at 2.2 times M_t, the span is 0.66 V at typical and the taps
run from 198 to 654 mV above vbase, so the same conductances need about 1.5 times the overdrive.
The thd bench then gives 0.93 % at slow_cold and 0.35 % at typical. Taps 13 to 15 were raised
afterwards, because code 31 first came out at 19.98 us at fast_hot.

**Power-down pin shorted to its level-shifted copy.** In the top level the level shifter's output
was named `pd`, the same node as the `PD` port because SPICE ignores case. The power-down bench read
57 uA. The internal lines are now `pdh` and `pdhb`, and the bench reads 2.2 nA.

**No operating point in power-down.** With PD high the integrator nodes, the load nodes and the
tune lines float, and ngspice's gmin and source stepping both fail. The power-down and wake-up
benches now ramp the supplies from zero with PD already high and start the transient from all nodes
at 0 V (`uic`), which is also the state after a long power-down.

**Common-mode loop could not be measured by a single break.** cm_reg senses and corrects on the same
port, so a Tian break in the wire between cm_reg and its node passes the loop twice and read a loop
gain of 1e-7. The cm_loop bench now holds each cm_reg's DC level through a large inductor and takes
the loop gain as the impedance of the rest of the node pair over the cm_reg's own port impedance,
both by common-mode current injection.

**Common mode runs away at start-up.** Starting from all nodes at 0 V, N2 and N5 rise to about
2.9 V within 3 us, because the charging currents of the many gm_out mirrors into those nodes exceed
what cm_reg can sink. With ideal bias sources the nodes came back after 15 us; with the real bias
block after a power-down release they stayed near 2.8 V with a 450 kHz limit cycle, and OUT never
settled (wake-up bench). Holding the tune lines high instead of low during the release did not
change the excursion. cm_reg's correction was raised from a quarter to the full reference-branch
current (about 1 uA each way), which brought the ideal-bias recovery to 8 us and the node common
modes from 0.96 V to 0.90 V. The wake-up with the real bias block is still open.

**Power transitions stop ngspice.** Since the triode devices were lengthened, transients that ramp
the supplies from zero or switch PD stop with "timestep too small" at node inp (the gate of T0's
input pair) at typical and slow_cold: the power-down bench at slow_cold about 0.9 us into the ramp,
the wake-up bench at the release. A 1 ohm source, an input held at 0 V during the ramp, a slower
ramp, trapezoidal integration, looser tolerances and larger gmin did not help. The power-down bench
now makes the shunts negligible (it needs no operating point), which lets typical and fast_hot run;
slow_cold and the wake-up stay open.

**Operating point of the split cm_loop environments.** With the shunts at 10 Gohm the cm_loop
operating point failed at slow_cold and the transient fallback failed too. The bench uses 1 Gohm,
which converges at every corner and is far above the node impedances near the loops' crossover.

## Four spans and the quiet transconductor

**Narrow fingers in the switched groups.** The first four-span cut kept the first circuit's copy
density, so the smallest groups (the 0.138 share of a weight-5 output) had fingers of 0.4 um.
Below about 2 um the current per width rises (39 % at 0.5 um, 10 % at 1 um, simulated at the copy's
V_GS), so the transconductance per unit weight of the output pairs spread by 9 to 14 % between
weights 5 and 23, and the span ratios ran from 1.73 to 1.92. The coefficients moved with it and the
step at code 16 was 10.4 % off its shape. The copies and M1 are now 4 um long at the same density,
which doubles the finger width, and the weights spread by less than 5 %.

**Load pole at the lowest tap.** With the load tuning only 1.7:1, every span's lowest tap runs at
the largest R_eff, and the pole of R_eff with the output copies' gate load set the step 10 to 17 %
off its shape at codes 0, 8, 16 and 24 (2 to 8 % at the top taps). A capacitor across R_d in each
transconductor puts a zero on that pole. It is sized from the sum of the transconductor's output
weights (0.21 to 0.52 pF), and the step at code 0 went from 13.6 % to 2 to 3 %.

**Copies in weak inversion tripled the THD.** A cut with the copies at a quarter of the density
(to widen the fingers without making them longer) gave 4.2 % THD at the 4 us code at slow_cold and
3.0 % at typical. The difference of the two copy halves is linear only near square law; in weak
inversion it follows a hyperbolic sine of the load voltage. The copies went back to the first
circuit's density.

**First-stage gain limited by the copies' linearity.** Raising R_eff/R_d' at code 0 from 0.22 to
0.35, as the noise budget asked, made the load swing 1.6 times larger, and the copies' third
harmonic grows with its square: 1.09 % THD at slow_cold with the gain at 0.27. The gain at code 0 is
now 0.25, which gave 0.86 % at slow_cold and 0.50 % at typical (scratch runs of the code nearest
4 us with the project's code search, stand-in for the thd bench). The noise paid for it (see the
noise analysis).

**Seams spread over the corners.** The vbase replica tracks the model's threshold of M_t within
10 mV, but the triode conductance extrapolates to zero 84 mV above that threshold at slow_cold, 56 mV
at typical and 18 mV below it at fast_hot. With the taps a fixed fraction of the span, the gm ratio
between the top and the bottom tap then differed by 11 % between the corners, and the seams came out
between 1.02 and 1.13. The string's bottom segment is now half rhigh, whose share of the string falls
when hot and at bcs, and the seams are modelled at 1.04 to 1.06 at the three corners.

**Taps above the span.** Placed for 8 % steps, the top tap needed 0.70 V of overdrive at typical
while the span was 0.62 V. The span resistor was lengthened to give 0.81 V.

**THD at the 4 us code at the limit.** With the copies at 0.99 of the first circuit's width the code
nearest 4 us gave 1.00 % THD at slow_cold (code 0, the lowest tap) and 0.95 % at fast_hot (code 9,
the second tap of span 1), because every span's lowest taps run the largest first-stage gain. The
followers were cut from 60 to 40 units (their own THD stayed at 0.014 % at fast_hot,
tb/blocks/out_stage_thd.sp), and the current went to the copies (1.07 of the first circuit's
width), with the span raised by 7 % to keep the peak times; both lower the first-stage gain.

**Copy cascodes at the knee when cold.** At slow_cold vbnc was 1.33 V, which put the copies'
cascode sources near 0.62 V while the negative output peak takes the node to 0.65 V. vbnc is now
0.13 V lower, in the shared line and in each switched line.

**Shape at the lowest taps when hot.** At fast_hot the first code of every span ran 8.1 to 9.8 %
off its shape, against 0.85 to 2.5 % inside a span, because the lowest tap runs the load's effective
resistance highest and the MIM phase lead across R_d is about 10 % small at cap_bcs, just where the
output copies' gate load grows. The lead is now two NMOS gates in series between the pair's
sources, their channels joined and held near VSS by their junctions (first through 2 Mohm, see the
next note), so it tracks the copies' gate load over the corners; it is 11 % larger than the MIM
lead was. Codes 0, 8, 16 and 24 read 2.24, 5.18,
6.83 and 6.98 % at fast_hot (signoff sim signoff/touvra.toml step --corner fast_hot, schematic).
Scaling the MIM lead by 1.2 or 1.4 instead met fast_hot but put code 0 at typical and slow_cold
over a point worse. The codes inside span 0 pay for the larger lead: code 7 reads 4.86 % at
fast_hot (1.46 % before).

**Common-mode oscillation through the lead's resistor.** The MOS-gate lead first had a 2 Mohm
resistor from the channels' node to VSS. Together with the gates it passed the pair's source common
mode to ground near 100 to 200 kHz, and at fast_hot in span 1 the node common modes then oscillated
at about 200 kHz: after TUNE3 rose at 50 us N5's common mode swung by +-0.6 V until the next span
change (make span-switch at fast_hot, 1155 mV worst move, against 115 mV with the MIM lead), and the
wake-up at code 10 read 79.9 us, OUT 6 mV off its settled level at 30 us and 2.5 mV at 90 us
(.ci/run, wakeup bench; 79.9 us without the scaling of N4 too, 5.6 us with the MIM lead, signoff sim
signoff/touvra.toml wakeup --corner fast_hot). The resistor is gone: the node has only the
channels' depletion capacitance and its junctions to the substrate, which hold it near VSS, so its
common-mode path is about an eighth of the resistor's at 200 kHz. Wake-up at fast_hot is 5.6 us
again (signoff sim, same command), and the step at codes 0, 8, 16 and 24 at fast_hot reads 2.41,
5.29, 6.98 and 7.10 % (signoff sim signoff/touvra.toml step --corner fast_hot). Going back to the
MIM lead instead, with N4 scaled, gave 8.83, 9.99, 9.19 and 8.31 % there (same command), and was not
adopted.

**THD at the 20 us code under mismatch.** With the MOS-gate phase lead, sample 3 of the ten
fixed-seed samples read 1.047 % THD at the 20 us code (limit 1 %), where the circuit before it had
read at most 0.880 % (signoff sim signoff/touvra.toml thd --corner typical --samples 10, both
circuits). The lead itself was not the cause: at nominal typical, code 24 reads 0.742 % with it and
0.741 % without it (the bench's tone run alone, schematic). The two extra devices of every
transconductor shift ngspice's draw sequence, so each sample is a new draw. In the run with the
lead, the three samples that land on code 24, the first tap of the slowest span, read 0.80 to
1.05 %, and the seven on codes 26 and 27 read 0.39 to 0.59 %. The cause is the output copies' odd-order error: at the first tap the
load swings most (117 mV peak differential at T5 at 1 Vpp out), and the difference of two copies in
moderate inversion gives 0.57 % of third harmonic at that swing (a DC sweep of one copy at the load's
level). T5 reads N5, whose swing the output sets, and T4 reads N4. N4 now swings 0.8 times its
former level: T4's output weight is 1.25 times larger and the weights into N4 (T2 and T5) 0.8
times. Code 24 reads 0.614 % at nominal typical and sample 3, the same draw, 0.899 %; the row is
met in all ten samples (0.324 to 0.899 %). With the lead's resistor removed (previous note) the draws
changed once more: the ten samples read 0.341 to 0.774 % at the 20 us code and 0.244 to 0.673 % at
the 4 us code (signoff sim signoff/touvra.toml thd --corner typical --samples 10). The cost is 5 % more output noise at code 0 and 4 % at code 31
(make noise-groups at typical, 512.0 to 539.1 uV and 565.7 to 586.6 uV) and 1.4 uA more supply
current at code 0 (497.4 uA). Also tried: N5 scaled with N4 and a gain of 1.25 in the output stage,
which brought sample 3 to 0.748 % but costs 11 % of noise and departs from the unity-gain
difference amplifier that the specification names; N4 at 0.7, which brought sample 3 to 0.851 %
for more noise. The copies' own density is no lever: at the same output current a denser copy needs
a larger swing, and its third harmonic falls only from 0.57 to 0.45 % at twice the density.

**Common-mode oscillation from a grounded lead.** Lead capacitors from each source of the pair to
VSS pass the input common mode into the load, and the crossed feedback of every section turned it
into a growing common-mode oscillation near 1 MHz at codes 0, 8 and 15 at fast_hot. The lead is a
floating series pair instead. In the same trial each switched group's mirror input moved to the
always-on lines, which brought codes 16 and 24 to 2.1 and 1.2 % but slowed code 0 (3.82 to 4.14 us
at slow_cold, over tpk_short) for a cause not found, and was dropped.

**THD under mismatch at slow_cold and fast_hot.** The mismatch samples were first judged at
typical only, and with the tone's maximum step at a 36th of its period (see Benches). With a 100th,
the circuit of commit 6432fc0 read 1.120 and 1.216 % at the 4 us code in slow_cold samples 3 and 6
(0.945 % nominal; signoff sim signoff/touvra.toml thd --corner slow_cold --samples 10, stopped
after six samples). The circuit that followed it (N4 scaled, the op-amp's own sink diode, the
matched bias lines) read 0.57 to 0.96 % at slow_cold and 0.73 to 0.88 % at fast_hot, and slow_cold
sample 9 gave no 20 us figure: its code-22 step stopped on "timestep too small" after the
transient fallback. In its
worst slow_cold sample (seed 9) the third harmonic was 0.81 % and the second 0.51 %, with 50 mV of
common mode at the tone on N5 and 20 mV on N2 and N4 (tone run of the whole macro, 100 steps a
period, every node pair saved). Halving one transconductor's load swing at a time (its r_d' and
output weights doubled) moved the nominal slow_cold THD from 0.60 % to 0.46 % for T4, 0.49 % for
T5 and under 0.02 points for T0 to T3, so T4 and T5 set the third harmonic. The second harmonic
follows the node common mode: a node pair's mismatch turns the differential swing into common
mode at the tone, which mixes with the signal in the next copies. The fixes:

- T4 and T5 run their loads at half r_eff (two unit triode fingers, load resistors halved) with
  r_d' at 0.75 of the unit's and 1.5 times the output weights. T0, T1 and T3 give back the copy
  current, with r_d' and their weights at 0.65, 0.9 and 0.55. Supply current at code 0 went from
  498.3 to 497.8 uA (typical), and the noise bench fell from 586.6 / 525.7 / 670.3 to 582.2 /
  523.4 / 654.1 uV (.ci/run of 6f7a224).
- The regulators of N2, N4 and N5 run at twice the drive, which halved N5's common mode at the
  tone (43 to 21 mV in the seed-9 sample) and its second harmonic (0.48 to 0.28 %). At twice the
  sink width the common-mode loops fell to 30 deg at fast_hot. Twice the capacitance to ground on
  those nodes (1.3 pF a side, the floating pairs 0.4 pF smaller) brought them back to 45 deg, and
  halving the sense diode in place of doubling the sinks, which keeps the gate load on y, to 52.7
  deg (.ci/run of 6f7a224; 56.0 deg before the change).

In the .ci/run of 6f7a224 the ten samples read 0.048 to 0.105 %, 0.145 to 0.286 % and 0.438 to
0.572 % at the 4 us code and 0.182 to 0.319 %, 0.152 to 0.458 % and 0.198 to 0.340 % at the 20 us
code (typical, slow_cold, fast_hot), against 1 %.

Two attempts were dropped. The same gains set by r_d' alone (T4 and T5 at 1.5 times r_d') met
THD but raised the noise bench to 615.1 / 537.3 / 723.2 uV, because the tails, M1 and M_t are
referred to the input through r_d'. A triode device 1.5 times as wide in T4 and T5 kept the noise
but gave 1.37 to 1.54 times the unit's conductance over the taps and corners, so T4 and T5 no
longer tracked the others. Scratch tone runs in this note used the whole macro at slow_cold, code
1, with the seed-9 draws; the supply and noise figures are from the supply deck and the noise
bench on each variant.

**Noise row missed after three attempts.** The output noise stays above 400 uV at every corner.
The attempts, with their figures at codes 0 and 31 from `make noise-groups`, are: copies at a quarter
of the density with the first-stage gain at 0.35 (586 and 601 uV at typical, rejected for THD);
the same with 12 uA tails and a longer always-on group (573 and 573 uV, 4.2 % THD at slow_cold);
the present circuit (534 and 579 uV at typical, 666 and 665 uV at fast_hot; worst code in the noise
bench 669 uV at fast_hot). The cause is the input stage at code 0 and the always-on copies at code
31, bounded by the supply and THD rows; `doc/noise.md` gives the analysis. No fix within those rows
was found, and the row stays pending.

## Bias

**vbase and vspan buffers unstable at first.** The first cut had 11 and 17 degrees of phase margin.
The input pair's gm with 1 pF of compensation put the crossover above the output pole of the 3 pF
load. A 1u/4u pair, 3 pF and a 30 kohm zero resistor gave 64 to 81 degrees.

**V_CM buffer weak when sourcing.** With 10 uA drawn from the pin the margin was 39 degrees because
the output sink had fallen to 3 uA, and at slow_cold eight source units could give only 5.7 uA. Sixteen
units, 4 pF and a 4u/2u pair gave at least 76 degrees.

**Slow restart after power-down.** With the generator's own nodes carrying the macro's gate load, the
current overshot to 4 uA and took 14.5 us to settle after release. A separate cascoded distribution
with a four-unit PMOS branch brought the restart to 0.9 to 2.3 us.

**Unit current 35 % high.** The square-law value of R_B (80 kohm) gave 1.35 uA because the devices
sit in moderate inversion. R_B is now about 97 kohm.

**vbase replica error at the corners.** The replica current follows the unit current (0.71 to 1.54
times typical), so vbase missed the load's own V_com + V_t by -1, -13 and +25 mV at typical,
slow_cold and fast_hot. The replica now copies M1 at its own density and M_t at a density where V_GS
meets the model's threshold at every corner, and the vbase buffer's sink has five units:
-2.8, -0.5 and -8.8 mV (tb/blocks/bias_levels.sp).

**VCM noise at the output.** V_CM was the generator current through an rppd into a diode, so the
generator's current noise reached OUT one to one: about 430 uV rms over 1 kHz to 1 MHz at typical,
380 at slow_cold and 510 at fast_hot (tb/blocks/vcm_noise.sp). A first filtered variant (32 Mohm
and 20 pF on the reference branch's bias) was not adopted, because with it ngspice found no
operating point for the whole macro. The buffer now reads the reference through a 30 Mohm rhigh and
20 pF, shorted by a timer for a few microseconds after release, and has a larger input pair: 92,
84 and 106 uV. That is still above the 60 uV that the noise budget allows this path, because the
generator's flicker noise passes the filter when hot and the buffer adds about 60 uV of its own.

**Reference filter charged from 1 uA.** With the V_CM reference filtered by 30 Mohm and 20 pF,
V_CM sat at 0.25 V for tens of microseconds after a power-down release. A 16-fold copy of the
reference branch drives the filter capacitor while a timer shorts the filter resistor for 4 to 8 us
after release.

**Shunts offset the filtered reference.** The sign-off configuration's 10 Gohm shunt on each internal
node of the 30 Mohm resistor model pulled V_CM down by 8 mV, and 22 mV when it was built of four
segments. It is one segment now. The offset is a bench artefact.

**vbase buffer starved at fast_hot.** With a four-unit sink the tune string took almost all of its
current and vbase came out 48 mV high. The sink has five units.

**Span switching kicked vbpc.** Switching a group's copy branch moved the shared vbpc by 10.8 mV
through the copies' cascode overlap capacitance. The copies read vbpc through a 2 Mohm, 1 pF
low-pass, and the shared lines now move by less than 2.4 mV.

**Block decks without shunts.** Since the switched lines and the filtered reference were added,
the bias block's own decks find no operating point without the 10 Gohm shunts ("singular matrix" at
the span buffer's compensation node). With the shunts, as in every sign-off run, they converge. The
cause was not found.

**Bias lines spread under mismatch.** Over 30 fixed seeds at typical (tb/blocks/bias_spread.sp,
block alone) the first bias block gave sigma(I)/I of 7.8 % for the generator, 10.7 % on vbp, 8.1 %
on vbn, 8.4 % on vbpt and 10.1 % on vbns; the span spread 11.2 %. One cause was the generator: its
1u/2u NMOS pair and 4u/2u PMOS pair sit at unit area, and a threshold offset of a few mV against the
100 mV across R_B moves its current by several per cent. Another was the single-unit diode of each
line, whose offset every copy inherits. Switching off the mismatch of one device group at a time
(the kit's `mm_ok=0`, in copies of the netlist) showed the PMOS pair first and then the NMOS pair
as the largest terms. Long devices of sixteen times the area (4u/8u and 16u/8u, the NMOS pair at a
quarter of the unit's density) brought the generator to 1.6 % and the lines to 2.1 to 2.5 %, but
they moved the generator's current over the corners: 7 % low at fast_hot and 6 % high at slow_cold
(tb/blocks/bias_levels.sp at the corners), and at fast_hot THD at the 4 us code rose from 0.93 to
1.10 % (thd bench). The generator's pairs are now stacks of unit devices at the unit's density, six
in parallel by six in series (36 times the area), the other devices on its lines four by four; the
stacks keep the first block's current within 1 % at every corner (0.716, 1.002 and 1.532 uA). The
line diodes are stacks of units as well. The spread is now 1.9 % for the generator, 3.0 % on vbp,
2.9 % on vbn, 2.6 % on vbpt and 3.1 % on vbns, about the 3 % of the design review, with vbp and
vbns 0.04 and 0.07 points over it in this 30-seed estimate.

**V_CM left off after a release by the stacked generator.** The stacks carry many times the unit
devices' gate capacitance, so the generator restarts in 3.3 to 3.8 us after a power-down release
(bias_startup bench) where unit devices took 0.9 to 2.3 us. The bypass timer of the V_CM filter,
sized for the faster restart, then ended while the reference was still moving, and V_CM held an
error of 44 mV at typical and 90 mV at fast_hot (tb/blocks/bias_wake.sp), which the 0.6 ms filter
carries into OUT for hundreds of microseconds: the wake-up bench at fast_hot found OUT still moving
by 2.4 mV at the end of its 90 us record. The timer's capacitor is now 2 pF (1 pF before): 9.0,
13.5 and 8.8 mV at typical, slow_cold and fast_hot. 4 pF gave 10.8, 15.9 and 5.0 mV, so the
remainder is not the timer's.

**Supply current spread by m1.** With the lines matched, the supply current at code 0 still spread
from 447.9 to 526.5 uA over the ten samples at 496.0 uA nominal (signoff sim signoff/touvra.toml
supply --corner typical --samples 10). M1 in gm_in carries the tails' current less the sinks', a
fifth of the tail current, and the output copies mirror M1, so each per cent of difference between
the tail line and the sink line moves M1 by five per cent. The tails come from vbn and the sinks
from vbp. In the stand-in load of tb/blocks/bias_spread.sp M1 spread 28 % with the first bias block
and 7.9 % with the matched one. Three variants made one line follow the other. Each was dropped
because ngspice then reached the whole macro's operating point only by its transient fallback,
which leaves V_CM's 0.6 ms filter short of its level:
- the sink line fed by one tail unit of the vbpt line: M1 spread 2.6 %, and the supply current
  496.5 to 524.7 uA over the ten samples at 500.6 uA nominal; most samples lost their operating
  point (tried before the level shifters' starts were found, see Operating points lost, below);
- the tail line fed by one sink unit of the vbns line, trimmed to 483 uA nominal: M1 spread 2.7 %;
  at fast_hot the thd bench's code 0 run drifted by 1.95 mV before its step and gave no figure;
- the first variant again, with the starts, R_B at 191 um and the sink line's resistor at 478 um:
  M1 spread 2.8 % and the supply current 455.1 to 485.7 uA at 474.3 uA nominal, but every supply
  run and some step runs took the fallback, and in mismatch sample 1 the thd bench's code 26 run
  drifted by 1.09 mV before its step. A cascode on the feed mended the search for code 23 at
  slow_cold but not for code 0 at typical (452.5 to 496.0 uA, every run by the fallback).
A lower unit current with the present lines meets this row but misses another. With R_B at 191,
193 and 195 um (185.6 um now) the supply current is 474.0, 466.2 and 458.7 uA nominal and at most
503.7, 495.7 and 487.9 uA over the ten samples. At 195 um, though, the step at code 16 is 10.43 %
off its shape at fast_hot (signoff sim signoff/touvra.toml step --corner fast_hot; 8.99 % now,
at most 10 % for the function row), codes 0 and 8 are at 12.1 and 12.0 %, and the unit of 0.91 uA
shrinks the span to 0.774 V (0.835 V now, tb/blocks/bias_levels.sp at typical). THD at the
20 us code in mismatch sample 3 was 1.076 % there (thd bench, typical, samples 1 to 3). 193 um was
not taken through the step or thd benches.
Once every bench found its operating point directly from the shared starts, the first variant was
tried again with R_B at 191 um and the sink line's resistor at 478 um, and the starts taken again
for it (make starts). The supply current was 449.9 to 487.5 uA over the ten samples at 474.2 uA
nominal, with every operating point found directly (signoff sim signoff/touvra.toml supply
--corner typical --samples 10), so the row was met. The step bench, though, found no operating
point for codes 16 and 23 at slow_cold without the transient fallback, and at fast_hot code 16
read 9.56 % and code 0 10.08 % off their shapes, on the circuit before the MOS-gate phase lead
(signoff sim signoff/touvra.toml step --corner slow_cold,fast_hot). It was not adopted.
supply_mismatch stays open with the present figure. The five trials above and the matching of the
lines are its six recorded attempts.

**Peak times spread by m1 under mismatch.** At slow_cold, three of the ten mismatch samples put code
0 over the 4 us of tpk_short: 4.47, 4.50 and 4.57 us against 3.84 us nominal, and the samples
spread from 3.17 to 4.57 us (signoff sim signoff/touvra.toml thd --corner slow_cold, the samples'
code-0 step runs, circuit of f422a36). An operating point of four samples at slow_cold showed why:
the triode devices and the load levels moved little, but M1's current moved by the same amount in
every transconductor, 0.54 uA in sample 3 and 0.78 uA in sample 7 against 0.69 uA nominal, and the
output copies, which run at M1's density, follow it. That is the tail line against the sink line,
which M1's share of a fifth turns five times larger: the tails came from vbn and the sinks from vbp.
Over 30 seeds of the bias block alone at slow_cold (a copy of tb/blocks/bias_spread.sp with its
corner lines set to mos_ss_mismatch, res_wcs_mismatch, cap_wcs, -40 C and 2.7 V, plain ngspice; the
Makefile's corner runs drop the kit's mismatch sections, so they do not serve here) the two lines
differed by 2.2 % (sigma) and the stand-in M1 spread 9.5 %. Fixes:
- feeding both lines from the generator's own diodes with large stacks gave 1.5 % and 8.7 %, not
  enough; not adopted;
- the sink line fed by one tail unit of the vbpt line, without a cascode (under vbpc the feed went
  into triode at fast_hot, where M1 rose to 1.8 units): 0.39 % and 3.4 % at slow_cold, 0.31 % and
  2.7 % at typical (1.67 % and 7.1 % before). With the sink line's resistor at 478 um the supply
  current is 498.3 uA nominal, as before, and 476.3 to 510.8 uA over the ten samples (signoff sim
  signoff/touvra.toml supply --corner typical); this is the first variant of Supply current spread
  by m1 once more, at the present R_B, and every run of the step, supply and thd benches at the
  three corners and in the typical samples found its operating point directly. It is
  supply_mismatch's seventh attempt, and the row stays open. Code 0
  then peaked at 3.75 us nominal and from 3.49 to 4.003 us over the samples at slow_cold, still one
  over;
- tap 0 lowered by 20 mV: codes 8, 16 and 24 share tap 0, so they moved as well, and the seams fell
  below 1 (0.983 between codes 23 and 24 at fast_hot, 0.997 at typical; signoff sim step); not
  adopted. On the circuit before, lowering tap 0 by 35 and 60 mV had also taken code 0's shape
  error at fast_hot from 3.3 to 6.6 and 9.0 % (thd deck's code-0 step, 100 ns maximum step);
- the rhigh part of the string's bottom segment cut from 95.8 to 62.3 kohm, with tap 0 5 mV lower
  at typical: tap 0 now falls further when cold and rises when hot. Code 0 peaks at 3.62 us at
  slow_cold, the seams read 1.031 to 1.045, 1.032 to 1.049 and 1.054 to 1.069 (slow_cold, typical,
  fast_hot; 1.067 to 1.081, 1.044 to 1.061 and 1.030 to 1.048 before), and the first codes of the
  spans at fast_hot are 1.90, 4.61, 6.44 and 6.64 % off their shape (2.41, 5.33, 7.00 and 7.11 %
  before; signoff sim signoff/touvra.toml step at each corner). Over the ten samples at slow_cold
  code 0 peaks at 3.36 to 3.86 us (thd bench's code-0 step runs).

**Span-2 runs without a direct operating point at slow_cold under mismatch.** In the same ten
samples at slow_cold the thd bench's runs at codes 21 to 23, which stand near 20 us there, reached
their operating points only by the transient fallback in 18 runs (7 runs on the circuit before),
and in sample 9 the code-22 step run then stopped with "timestep too small" 8.4 us into its record,
so that sample gave no THD figure at the 20 us code. The sign-off judges the samples at typical,
where every run found its point directly. The starts hold the levels of codes 0 and 31 only, to
10 mV. What was tried on sample 9's code-22 operating point alone (plain ngspice op on the run's
deck): the 324 start nodes set to the nominal slow_cold code-22 operating point to 0.1 mV found the
point directly; the same values rounded to 10 mV did not, nor starts made at 1 mV from codes 0 and
31, nor those with the 15 nodes that move with the code (vtune, the cm_reg integrators and sources,
two mirror gates) set within 3 mV of the code-22 point. So the search at slow_cold needs a start
consistent to about a millivolt; the cause was not found and this is not mended (pending entry
mismatch_at_corners).

**Bias start-up bench stopped at typical.** In the sign-off run of the circuit with the bias block's
wire loads, ngspice stopped with "timestep too small" at 1.308 ms in tb/bias_startup.sp at typical,
and the row gave no figure there. The node it named, pd, was only the first node of a solution that
had gone NaN. The stop came 8.3 us after the release, when the V_CM bypass timer's inverters switched
inside a 200 ns step, not at the PD edge. The deck now holds a step of about 4 ns through 5 us after
PD rises and 80 us after the release, with two pulse sources of its own whose corners every 8 ns are
breakpoints (ngspice cuts the step after a breakpoint to a tenth of the gap to the next), and it
refuses a run whose timers end later than 70 us after the release. bias_startup reads 0 us at
every corner again, with the generator within 5 % 4.2, 12.5 and 3.6 us after the release (signoff sim
signoff/touvra.toml bias_startup at each corner, schematic).

**V_CM left off after the hand-over.** After the bypass of the V_CM filter ended, V_CM stayed 8.8 to
13.5 mV off its reference, and OUT, which follows V_CM, reached 5 mV of its settled level only
370 us (typical) and 963 us (slow_cold) after the release. Two causes added up. The sign-off
configuration's 10 Gohm shunts draw about 0.35 nA from the 30 Mohm filter and its internal nodes,
which holds V_CM 10.6 mV under its reference in the operating point as well as in the transient
(bias block at typical: vcm_ref 0.90025 V and vcm_quiet 0.88965 V, against 0.89708 and 0.89697 V
with 1 Tohm). With 1 Tohm shunts the boost copy and the bypass ending together still left 3.0, 3.8 and
5.4 mV at typical, slow_cold and fast_hot. A second timer (a quarter unit into 6 pF) now keeps the
bypass switch closed after the boost copy stops, so the reference alone drives the hold capacitor
for 29.7, 38.3 and 19.1 us, that is 5.5, 5.9 and 3.8 time constants of its 250 to 300 kohm path. The
error after the hand-over is 0.09, 0.13 and 0.15 mV (tb/blocks/bias_wake.sp, 1 Tohm shunts). A
7.8 pF ramp would give five time constants at fast_hot but open the bypass 62 us after the release
at slow_cold, and a 1.5 pF first ramp raised the boost-end error at fast_hot to 25 mV. Both
wake-up runs now use 1 Tohm shunts, and the other benches keep 10 Gohm, so OUT before the step
bench's step sits 6 to 13 mV under its true level, which no row reads.

## Output stage

**Followers at 30 uA each limited THD.** The inverting side of the difference amplifier carries three
times the signal current, so at fast_hot the followers alone gave 0.127 % THD. The 60 units are now
split 17 to 43 with follower widths 1 to 3, so both followers see the same relative swing and their
second harmonics cancel (0.008 %).

**Follower gain 0.93 at fast_hot.** 40 um followers were too narrow; widening them into weak
inversion gave 0.978 (typical) and 0.969 (fast_hot).

**Op-amp second harmonic.** A 24u/1u output device left 2.3 mV of second harmonic at its gate through
the Miller capacitor. A 96u device and 1.95 pF instead of 3 pF brought the output stage to 0.012 %
at fast_hot.

**Load in triode at fast_hot.** A 2u/8u mirror load went into triode because the output device's V_SG
is only about 0.6 V there (THD 0.136 %). An 8u/2u load fixed it and cut the systematic offset at OUT
from 7 mV to 3 mV.

**The output's swing on every bias line.** The op-amp's output sink took its gate from the shared
vbn line through a pass switch, so OUT's 1 Vpp reached vbn through the sink's gate-drain
capacitance: at the 4 us code, typical, vbn carried 0.23 mV at the tone, vbpt 1.05 mV (through the
tail line's sink) and the first transconductor's load 0.56 mV of common mode. A common mode at the
signal frequency on a copy's input mixes with the differential signal into second harmonic, about
the common mode over twice the overdrive, so every node pair carried second harmonic although the
circuit is symmetric: 1.8 mV on N5 and 1.9 mV (0.38 %) on OUT (tone of the thd bench rerun with
more nodes saved; a test copy of the op-amp whose sink gate followed vbn through an ideal buffer
gave 0.44 mV on OUT). The op-amp now makes its sink gate with a diode of its own, fed from vbp by
one cascoded unit, as the vbn generator is stacked. THD at the 4 us code fell from 0.42 to 0.19 %
at typical and from 0.75 to 0.49 % at slow_cold (signoff sim signoff/touvra.toml thd, nominal,
schematic), for 1 uA more supply current. The 20 us code, whose error is third harmonic from the
copies at the largest swing, stays at 0.42 %.

**Length parameter read in metres.** `l={lf}u` in a netlist was read as a bare number, which gave
nonsense operating points. Plain numbers are written now.

## Tune DAC and level shifter

**Keeper too strong.** A 0.3u/1u keeper carries 39 uA at 3.6 V, ss, -40 C, while a 1u pull-down at
1.08 V sinks 33 uA, so the latch would not flip at that crossing. Keepers are now 0.3u/5u and the
pull-downs 2u.

## Common mode, wake-up and span changes

**Node common mode off under mismatch.** cm_reg was proportional only, with 5.6 uS from a node
pair's common mode to its correction current (both nodes together, typical) and a 0.14 uA offset at
balance, so a node pair sat 25 mV off V_CM by design and 100 mV off under mismatch (N5 at 0.785 V in
one sample, THD 1.14 %). cm_reg now has an integral path: a node z integrates the difference between
the sense current and a copy of the tail unit on 2 pF and drives 500 kohm-degenerated node sources.
At dc its gain is about 550 uS and the pair balances within the sense pairs' offset.

**Ringing after the power-down release.** vtune reaches its tap about 5 us after the bias, while the
loops close within a microsecond, so the filter rang with M_t off (N5 at -0.46 V differential, node
common modes up to 3.2 V at typical). A new block, enable, holds the output copies' NMOS cascode lines
at VSS until a ramp started by vbp has passed their level about 10 us later.

**Copies switched on too fast.** The first enable let each cascode line through a 2 Mohm resistor
once a timer fired. The line's charge current pulled the shared vbnc line down by 0.4 V, and N5's
common mode dipped by 0.85 V when the copies turned on within about 200 ns. The pass devices now
follow the ramp itself, so the lines rise at 0.13 V/us and draw almost nothing from vbnc.

**Common mode upset by span changes.** Switching a group of copies on or off at full speed moved the
node common modes by up to 576 mV (N5, typical), because the NMOS copies and the PMOS mirrors of a
group do not start and stop together. The enable block now feeds the switched NMOS and PMOS cascode
lines through resistors sized against each group's gate area, so a group turns on and off over about
2 us. The moves left are 109 mV (typical), 129 mV (slow_cold) and 147 mV (fast_hot), N5 each time,
against the 100 mV aim. Tried: all six edge resistors twice as long, so the groups switch over
about 4 us. At fast_hot the worst move rose to 164 mV (N5, at the change from span 1 to span 3),
while the release upset fell to -198 and +241 mV on N5 (make span-switch at fast_hot, on a copy of
commit 0c32936 with the enable block changed), so slower edges alone do not help. Then the PMOS
side's three resistors alone, against the NMOS side's as they are (make span-switch on copies of
0c32936, worst move, N5 each time):

| PMOS resistors | typical | slow_cold | fast_hot |
|---|---|---|---|
| as they are | 109 mV | 129 mV | 147 mV |
| 0.7 times | | | 655 mV |
| 1.1 times | 179 mV | 203 mV | 137 mV |
| 1.4 times | | | 332 mV |

The best ratio moves over the corners: fast_hot gains a little at 1.1 times while typical and
slow_cold lose 70 mV, and the runs show no ratio that brings all three under 100 mV. Not adopted;
open after four recorded attempts.

**THD at the 4 us code under mismatch at slow_cold.** After the op-amp's own sink gate, the ten
samples at slow_cold give 0.56 to 1.21 % at the 4 us code, three over 1 % (signoff sim
signoff/touvra.toml thd --corner slow_cold, ten samples). In sample 4 N5 carries 49 mV of common
mode at the tone, N4 4.8 mV, and OUT 1.08 % of second harmonic, most of it already on N4 (0.90 %)
and N5. The tone rerun with N5's cm_reg saved shows its loop at work: the integrator node z swings
52 mV at the tone and the sense outputs x and y 13 mV, while N5's swing of 0.25 V a side switches its
weak-inversion sense pairs fully at the peaks. Tried on the same draws: the cm_reg tails, their
reference diode and the integrator's tail copy degenerated by 300 kohm each (ideal resistors, so
the mismatch draws stay the same): N5's common mode went from 49.2 to 50.9 mV and OUT's second
harmonic did not fall, so the tails' mismatch is not the source. Current probes on the same draws
(zero-volt sources in each output's leads) give the five writers into N5 0.02 to 0.04 uA of common
mode at the tone each, 0.08 uA together, and the cm_reg 0.10 uA, against 8 to 11 uA of differential
current per writer: the copies match well, and yet N5's common mode reaches 49 mV, so the loop does
not hold N5's common mode at the tone in this sample. Its sense pairs run near weak inversion, so
N5's swing of 0.25 V a side switches each pair fully at the peaks. Ideal resistors in the four
sense devices' sources, on the same draws: 50 kohm gave 34.5 mV of common mode and 0.81 % of second
harmonic on N5, 100 kohm 32.4 mV and 0.75 %, 200 kohm 38.7 mV and 0.84 %, 400 kohm 58.5 mV and
1.14 %, against 49.2 mV and 1.10 % without. Fix: 100 kohm of rhigh in each sense device's source.
With it the ten samples at slow_cold give 0.36 to 0.80 % at the 4 us code (nominal 0.52 %; signoff
sim signoff/touvra.toml thd --corner slow_cold, ten samples, which are new draws because the
resistors are new devices), and the common-mode loops' worst phase margin rises to 67.3 / 63.4 /
56.0 deg (slow_cold / typical / fast_hot, from 56.5 / 54.7 / 50.2). The cost is a weaker loop
through the release at typical and slow_cold: N5's common mode dips and overshoots by -381 and
+464 mV at typical (from -299 and +366), -644 and +288 mV at slow_cold (from -546 and +208) and
-243 and +21 mV at fast_hot (from -269 and +212); the worst span-change moves are 106, 134 and
155 mV (from 109, 129 and 147; make span-switch at each corner).

**THD over 1 % in three mismatch samples.** With every node pair's common mode within 11 mV,
samples 9 and 10 still give 1.06 and 1.10 % at the 4 us code and sample 5 1.19 % at the 20 us code
(thd bench, typical, sign-off run). The cause is not traced yet; the bias block, not yet sized for
matching, moves each sample's code and gain. Open.

**Common-mode overshoot after the release.** While the copies turn on, the node common modes
overshoot V_CM once, by up to 609 mV on N5 (make span-switch, typical), because a group's NMOS copies
and PMOS mirrors do not start together and the common-mode loops can correct only a few microamperes.
Part of that figure was the deck's own window, which opened at the release while every node pair
still followed the VCM pin up from power-down. The window now opens once VCM is within 10 mV of its
settled level (15.3 us at typical), and the upset itself is a dip of 274 mV and an overshoot of
336 mV on N5, and 158 to 182 mV on N2, with the differential within 5 mV (make span-switch, typical,
matched bias block). A release ramp three times slower (6 pF in the enable block) brought N5 to
-188 and +186 mV and N2 to 107 mV, but left N5's differential 4.4 mV off at 30 us, where it had
settled before, so it would cost wake-up time for half of the upset and was not adopted. Open; a
hold of the node pairs at V_CM with the integrators frozen until the ramp has closed the line
switches, or a precharge of the mirror gates, are the candidates. Since the sink line follows the
tail line (Bias, Peak times spread by m1 under mismatch) it starts after it, and N5 overshoots by
359 mV at fast_hot where it overshot by 21 mV before (-394 / +439, -683 / +293 and -193 / +359 mV at
typical, slow_cold and fast_hot; make span-switch at each corner on the circuit of commit 072f0b4).

**Operating points lost at fast_hot and slow_cold.** With the integral path of cm_reg and the
enable block in place, ngspice found no operating point for some whole-macro step runs at fast_hot
(code 9, "timestep too small" at node inp), and for the common-mode loop deck at slow_cold; at
code 31, fast_hot, its transient fallback left OUT drifting by 1 mV before the step. Two starts
mend it, and every bench that solves the whole macro's operating point now sets both with
`.nodeset`:
- Each cm_reg's integrator node z has no dc path of its own. It starts at VDDA less 1.75 V
  (it sits 1.67 to 1.86 V below VDDA at the three corners). That alone gave every figure of the
  step, thd and wake-up benches at fast_hot and 56.6 deg for the common-mode loops at slow_cold,
  but after the bias matching the search still failed for some codes at fast_hot and in one
  mismatch sample.
- The level shifters' keepers latch. Their outputs start at the rails that the pins set. With
  both starts the thd bench's code 10 at fast_hot, which had failed with every ngspice option
  tried (itl1, gminfactor, srcsteps), converged at the first gmin stepping.
The benches also set the transient fallback (`optran 1 1 1 20n 40u 10u`), which ramps the supplies
over 10 us and runs to 40 us; ngspice's default runs 10 us without a ramp and stopped on
"timestep too small" in the one sample above. A fallback is still a poor start for a step: at
fast_hot it left OUT drifting by 2.4 mV before the step, because the release transient of the
node common modes outlasts 40 us.

**Common-mode loop deck without an operating point at slow_cold.** In .ci/run of 58cebcf the
cm_loop deck found no operating point at slow_cold: gmin and source stepping failed and ngspice's
default transient fallback stopped on "timestep too small", so cm_stability had no figure there
(56.6 deg in the sign-off run of 2925e19).
- Cause: the bias block's second V_CM timer (commit 8449487). The deck fails on 8449487 and passes on
  its parent 2925e19 (signoff sim signoff/touvra.toml cm_loop --corner slow_cold on each). At dc
  both timers have run out, so the bypass and the boost copy are off as before; the new timer's
  inverters lie on the path of gmin stepping, by which alone the deck had reached its point on
  2925e19 too (its log shows dynamic gmin stepping, no direct solution).
- Tried first: starts for the five node pairs at V_CM (no change); ngspice's supply-ramp fallback
  (`optran 1 1 1 20n 40u 10u`), which gave 65.7 deg from an operating point that had not settled
  (unity-gain frequencies of 25 to 900 kHz against about 1 MHz at typical), not adopted; starts for
  the timers' nodes alone at their rails (gmin stepping failed again).
- Fix: `make starts` also writes `tb/cm_loop_starts.inc`, the macro's starts under the deck's names
  (bias block, tune line, node pairs, readers, cm_reg and output stage, and the deck's own output
  copies' mirror gates). With it the deck's operating point is found directly at slow_cold in
  about 30 s, and cm_stability reads 56.5 deg there.
- Found on the way: the deck's 1 Gohm shunts load the V_CM filter's held node, an rhigh of some
  170 Mohm at slow_cold, so the deck's V_CM sits at 0.805 V at slow_cold against about 0.91 V in
  the macro. The run of 2925e19 shows the same 0.805 V. With 10 Gohm shunts ngspice finds no
  operating point for the deck even from the starts, so the deck keeps 1 Gohm and its comment says
  what it costs. Open: the loop margins at slow_cold are judged 0.1 V under the macro's V_CM.

## Benches

**Common-mode loop deck's starts at its own span.** When the macro's starts came per span (see
Operating points from the transient fallback at span 2), the cm_loop deck, which sits at code 16,
took span 2's levels for every node. At slow_cold its direct search then failed and gmin stepping
ran for over ten minutes (signoff sim signoff/touvra.toml cm_loop at each corner, stopped by
timeout). The deck is no copy of the macro at that span: its writers are driven by one quiet
transconductor. Its starts now hold every node at the first span's level but the switched cascode
lines, which follow the deck's span, as the old starts did, and the deck finds its point directly at
every corner (60.4 / 64.8 / 52.7 deg, .ci/run of 6f7a224).

**THD tone twice too large.** The code search stepped each input by a quarter of the 50 mV step, so
the gain taken from the step peak was half the true gain and the tone came out at 1.9 Vpp at OUT,
clipped (THD 4 %). Each input now steps by half of the differential step.

**Code 0 slow at slow_cold.** With the first taps code 0 peaked at 4.06 us at slow_cold, over the
4 us of tpk_short. The taps were lowered 3.5 %, and later placed again for the longer triode devices
(3.80 us at slow_cold now).

**OUT drifting before the step.** Under mismatch, and at slow_cold, ngspice found the operating point
only by its transient fallback, which left slow modes unsettled, so steps at 5 us rode on a drift of
up to 140 mV. The steps now wait 20 us or four estimated peak times, and the bench refuses a record
whose output moves by more than 1 mV before the step.

**THD read a tenth low.** The thd bench held the tone's maximum step at a 36th of its period, a
quarter of the ninth harmonic's, which the fit resolves but the integration does not. THD at the
code nearest 4 us and 20 us against steps per period, on the circuit before the fixes above
(signoff sim signoff/touvra.toml thd --corner C --samples 0, schematic):

| steps per period | slow_cold, 4 us | slow_cold, 20 us | fast_hot, 4 us | fast_hot, 20 us |
|---|---|---|---|---|
| 36 | 0.5336 % | 0.1997 % | 0.692 % | 0.2951 % |
| 100 | 0.5933 % | 0.2346 % | 0.7635 % | 0.3393 % |
| 200 | 0.5983 % | 0.2368 % | 0.7701 % | 0.3425 % |
| 400 | 0.5991 % | 0.2372 % | 0.7715 % | 0.3432 % |

The bench now holds a 100th, within 0.007 points of a 200th at both corners and codes. On the
circuit after the fixes (commit 9ebd0fc, same command with the bench at 100 and at 200 steps) it
read 0.1362 and 0.1311 % (4 us) and 0.1274 and 0.1306 % (20 us) at slow_cold, 0.4940 and 0.4917 %
and 0.2050 and 0.2048 % at fast_hot.

**Operating points from the transient fallback at span 2.** In the mismatch samples at
slow_cold, ngspice's direct search missed the operating point at codes 21 and 22 (span 2), and its
gmin and source stepping failed too, after about four minutes a run. The transient fallback that
followed was not the operating point: its supply ramp charges the channel node of each phase lead
(two NMOS gates in series, held only by junctions) to about 0.9 V, where the DC solution has it at
VSS, and OUT sat 6 to 22 mV from its DC level. From that state the code-22 step of slow_cold
sample 8 stopped on "timestep too small" at node inp after 8 us. The starts (make starts) came
from codes 0 and 31 and left the output copies' finger groups to the search. They now come from
the first code of each span, picked by the span pins, and include the inner nodes of every finger
group and the tune DAC's tree. Six runs that had fallen back (slow_cold samples 1, 2 and 3 at
codes 21 and 22, fast_hot sample 5 at code 0, typical sample 1 at code 25) then found their
operating points directly; the finger groups' nodes alone made the difference in slow_cold sample
1 at code 21. The command benches also skip gmin and source stepping before the fallback: where
they were tried they failed, and a code-22 step ran 5 min 53 s with them against 2 min 5 s without,
to the same waveform within 0.05 mV.

**Shape after a power-up.** A power-up with PD low (not one of the project's benches) leaves
each phase lead's channel node about 0.9 V up, about a threshold under the gates, as the transient
fallback in the previous note does. In that state the step at code 0 is more than 10 % off its shape
at every corner and the function row (code 16) fails at fast_hot. Cause: the node's only dc path is
its junctions, so the operating point that every step, THD and loop run starts from, with the node
near VSS, is not the state that a power-up leaves. Not fixed; the pending entry lead_after_power_up
holds it. THD in that state and the junction leakage that brings the node back were not simulated.

**Vectors lost between analyses.** `let` vectors made in one plot are not visible after `op`, `ac`
or `noise` opens a new plot, so loops printed nothing. Loops now use `foreach` with shell variables,
or address the constant plot (`const.worst`).

**Stale settling figure.** A settling measure compared against the value at the end of the window
and called a line settled while it still moved. It now compares against the static value and requires
the error to be below the band at the window's end.

**Operating-point search took two thirds of every run.** Only the level shifters' outputs and
the cm_reg integrator nodes had start values, so ngspice found the whole macro's operating point by
dynamic gmin stepping, 5,000 to 7,000 Newton iterations (488 of the 715 s of a code-0 step run at
typical). Starts within about 10 mV of every high-impedance node at each corner, picked by the
supply, with `itl1=500` for the 108 iterations that slow_cold needs, find it directly in 57 to 108
iterations, about a second. Starts only 50 mV off fell back on gmin stepping, so tb/starts.inc is
generated from the macro's operating points (make starts) and made again whenever a block's
currents or sizes change. With KLU in every transient a code-0 step run takes 44 s.

**Wake-up judged against its own record.** The wake-up bench took OUT's settled level from the
last 8 us of its 90 us record, where OUT still followed V_CM's 0.6 ms filter, so it read 9.3 us at
typical while OUT was 8 mV off its true level. The bench now takes the level from the running
macro's operating point at the same code, found by ngspice's own search and refused when it came
from the transient fallback (ngspice then prints "Transient op started"). slow_cold rose from
11.6 to 17.8 us on that account.

**Wake-up stopped by the step control.** The wake-up run held a maximum step of a thousandth of
the run (150 ns), and ngspice stopped on "timestep too small" at the power-down release at every
corner. The same run at a 4 ns maximum step goes through the supply ramp and the release, so the
wake-up and power-down runs now hold 4 ns from start to end.

## Crossings

These were met in `make crossings` (the Crossings document) and are open. No netlist was changed
for them.

**Code 31 under 20 us at ss, 125 C, 2.7 V.** With bcs passives code 31 peaks at 18.53 us, under the
20 us of tpk_long, and code 0 at 1.69 us, about 0.62 of their typical peak times. At 3.6 V and
otherwise the same corner code 31 peaks at 24.96 us (tb/crossings/step.sp, 1 Gohm shunts). The
supply is the cause. The span reference reaches only 2.506 V from 2.7 V, 0.19 V below VDDA, with
the span buffer's source device 61 mV out of saturation (tb/review/levels.sp), so the span is
1.146 V against 1.257 V at 3.6 V. Every tap then has less overdrive, R_eff is higher at every code,
and the whole range runs fast. This is the first circuit's failure at the same crossing, left
unmended: the span grows with the bias overdrive at ss and 125 C and puts vspan out of the buffer's
reach. The fix must keep vspan at least a saturation voltage and a margin below 2.7 V there, by a
lower vbase and span with a wider M_t, or a span buffer whose output reaches the rail, and then
place the taps again.

**Code 0's shape at the same crossing.** Code 0 peaks at 1.69 us with a 12.65 % shape error. It
lies outside 4 to 20 us there. The code nearest 4 us, code 11, peaks at 3.96 us with 5.85 %
(code 10: 3.66 us, 7.58 %), so no row is missed, but the fast end's shape follows the span fault
above and will move with its fix.

**No operating point at ff, 125 C, 2.7 V.** With bcs passives and VDDD at 1.32 V, ngspice finds
no operating point for the whole macro at code 0, by gmin stepping, source stepping or the
transient fallback, with 10 Gohm or 1 Gohm shunts ("timestep too small, trouble with node inp").
At code 31 it gets one only from the transient fallback, which leaves V_CM's 600 us hold filter
short of its level, so OUT drifts 2.1 mV in the wait and the step bench refuses the record. The
peak time read from that record anyway is 21.47 us (shape 6.55 %), which no row counts. The same
failure came at ss, bcs, 125 C and 3.6 V for code 31 with 10 Gohm shunts, and 1 Gohm shunts mended
it there. Whether the circuit has a second state at that crossing or ngspice only fails to find
its first is not known yet. A supply-ramp start (as the wake-up bench does) would tell.
