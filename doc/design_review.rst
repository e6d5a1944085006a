Design review record
====================

The plan was reviewed before any circuit existed. A second reading of the plan later added the cases
C1 to C3, and a review of the first whole circuit added R12 to R23, which changed the transconductor
to four spans switched in its output pairs and added the enable block. A review of the corners
added R24 to R31, which repaired the wake-up, the bias start-up bench and CI's time. The tables follow each finding into the circuit and name the bench, test or recorded run
that shows the fix. "Not yet run" means that no simulation shows the fix so far. All figures come
from schematic simulations. A figure from a ``signoff sim signoff/touvra.toml BENCH --corner CORNER``
run names the bench and corner; a plain deck names its path.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 30 30 10

   * - id
     - failing case (as first planned)
     - fix in the circuit
     - shown by
     - status
   * - R1
     - A floating C_x from N2 to N5 loads N2 and couples biquad A back into B: shape 21 % off, N2 at
       1.34 times the output.
     - No capacitor couples sections. T1, T2 and T3 each have one more gm_out into N5 of weight
       C_x/C2 times their N2 weight (T2's and T3's crossed). The node scaling was chosen on the ideal H(s) so that every node's step
       peak equals the output's (netlist/section1.spice, netlist/biquad_b.spice).
     - step bench: shape error 1.6 % at code 16, typical. tb/review/node_swing.sp at typical, run on
       the design before the triode devices were lengthened: at the gain-peak tone every node stays
       within 0.97 times the output at codes 4 and 27; on a step N1 and N3 reach 1.17 (code 4) and
       1.23 (code 27) times the output. Not yet run on the current design.
     - tone met; step 2 % over at code 27
   * - R2
     - Followers at 10 uA cut off at fast_hot (THD 3 to 4 %).
     - 60 units of follower bias, split 17 to 43 with follower widths 1 to 3, so both followers
       see the same relative swing (netlist/out_buf.spice).
     - tb/blocks/out_stage_thd.sp (output stage alone): 0.018 %, 0.023 %, 0.012 % at typical,
       slow_cold, fast_hot. thd bench for the whole macro.
     - shown
   * - R3
     - The 4 us code put M_t at its threshold while the load swung 75 mV (THD 1.9 %).
     - Four spans switched in the output pairs, so the load tunes only 1.76:1 within a span. M_t is
       0.75u/3u and the eight taps run from 453 to 768 mV above vbase at typical, 0.445 to 0.756 V
       of overdrive by the model's threshold (tb/review/gm_tune.sp at typical). R = 600 kohm, 16
       times R_eff at the lowest tap.
     - thd bench, code nearest 4 us: 0.46 % (typical), 0.87 % (slow_cold), 0.94 % (fast_hot) in the sign-off run of .ci/run. The load itself stays linear (0.02 to 0.05 %
       at 0.5 V input in a block run); the copies reading it now set the THD (R20 below). With T4
       and T5 at half R_eff (R32): 0.037, 0.136 and 0.494 % (.ci/run of 6f7a224).
     - shown at every corner
   * - R4
     - Taps geometric in (M - 1) gave 13 to 16 % steps near 20 us.
     - Taps placed from simulated gm-versus-tune curves at typical, slow_cold and fast_hot (one
       transconductor with the real bias, stand-in tap voltages), fitted for equal steps and seams
       at all three: 8.4 % a code within a span (tb/review/gm_tune.sp at typical: 1.084 at every
       step, 1.094 at the top one) (netlist/tune_dac.spice).
     - Step bench at codes 0, 7, 8, 15, 16, 23, 24 and 31 at every corner; the 32-code sweep
       (tpk_cover) waits for the model.
     - steps and seams shown at the span edges
   * - R5
     - Code 0 at 3.0 us with M = 7.6 at fast_hot gave 18.8 us at code 31.
     - Code 0 at 2.7 us and code 31 at 30 us at typical, a range of 11.
     - step bench in the sign-off run of .ci/run: code 0 at 3.74 us (slow_cold), code 31 at 21.2 us
       (fast_hot).
     - shown, with 6.5 % and 6 % of margin
   * - R6
     - Sizing from R_d' = R_d + 1/g_m3 made gm 1.67 times high.
     - R_d 266 kohm (as simulated) with 1/g_m3 near 16 kohm, R_d' = R_d/2 + 1/g_m3 of 149 kohm
       (netlist/gm_in.spice).
     - tb/review/gm_tune.sp at typical: simulated gm over g_m2 R_eff / R_d' is 0.990 to 0.993 at
       all 32 codes, 11.1:1 from code 0 to code 31.
     - shown
   * - R7
     - T2 needs four output pairs.
     - gm_in plus one gm_out per output pair; T2 has four.
     - netlists; step bench.
     - done
   * - R8
     - At code 31, fast_hot, the output devices keep their bias while gm falls ninefold.
     - Four spans (R12, R21), 10 pF floating node capacitors, rppd-degenerated output mirrors.
     - noise bench: 669 uV at code 7 at fast_hot (limit 400 uV); make noise-groups: 666 and 665 uV at
       codes 0 and 31 there. The analysis
       by device group is in doc/noise.md.
     - fails, listed in signoff/pending
   * - R9
     - Input common mode 1.2 V starves the tail at slow_cold; V_com too high at fast_hot.
     - Inputs at 0.9 V in every bench; V_com 0.65 V at typical.
     - tb/review/headroom.sp and tb/review/levels.sp at code 0: input pair source 1.99 V at a 1.2 V
       gate peak at slow_cold (0.71 V left to VDDA), V_com 0.73 V (slow_cold) and 0.55 V
       (fast_hot), pair drain limit 1.38 V and 1.12 V against drains of 0.80 V and 0.62 V. make
       crossings (doc/crossings.md), on the circuit before the enable block: steps at codes 0 and
       31 and THD at the 4 us and 20 us codes agree between inputs at 0.75 and 1.05 V at slow_cold
       and fast_hot.
     - headroom shown
   * - R10
     - Level shifters may not flip at VDDA 3.6 V with VDDD 1.08 V at ss, -40 C.
     - Keepers 0.3u/5u against 2u pull-downs (netlist/level_shift.spice).
     - tb/blocks/level_shift_cross.sp: flips both ways in 59 and 60 ns at that crossing. make
       crossings, case level_shift_cross: the whole macro still switches span there (doc/crossings.md).
     - shown
   * - R11
     - The V_CM and span buffers had no stability row.
     - ref_loop bench breaks each reference buffer in place with its real load.
     - ref_loop bench: worst 64.0 degrees (vbase buffer, fast_hot).
     - shown

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 15 35 15

   * - id
     - case
     - severity
     - fix or reason for none
     - shown by
   * - C1
     - The constant-gm overdrive doubles when hot, so at ss, 125 C and 2.7 V the input pair's
       source at a 1.2 V gate peak may leave the cascoded tail too little room.
     - low
     - None needed for the first circuit: at ss and ff, 125 C, 2.7 V with wcs and bcs the
       cascoded tail stayed saturated with at least 0.33 V to spare (both gates at 1.2 V, ss with
       bcs). The present tails are degenerated by 0.3 V instead of cascoded; tb/review/headroom.sp
       still instantiates the first circuit's ports and was not run on them.
     - tb/review/headroom.sp at ss and ff, 125 C, 2.7 V, wcs and bcs (first circuit only)
   * - C2
     - Shape error is judged only at code 16; the load pole and output conductance matter most at
       the 4 us and 20 us codes.
     - medium
     - Project rows shape_4us and shape_20us (at most 10 %, every corner) judge the step runs that
       the thd bench's code search makes at those codes.
     - thd bench at every corner
   * - C3
     - Taps sized for 0.15 V of overdrive when cold do not fit under 2.7 V when hot.
     - high
     - Held for the first design. With 1.5 um triode devices and a 0.45 V span the lowest tap gave
       only 0.128 V of overdrive at slow_cold and THD at the 4 us code was 1.44 %; at ss, 125 C,
       2.7 V with bcs code 31 peaked at 19.89 us. The triode devices are now 2.2 um long and the
       span 0.66 V, which gave 0.93 % at slow_cold. The four spans of eight taps have since
       replaced the two spans (R12, R21). The crossing at ss, 125 C and 2.7 V was not run again on
       the present circuit and stays on the pending list.
     - tb/review/levels.sp, tb/review/peak_time.sp; thd bench at slow_cold

Findings of the review of the first whole circuit
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 35 20

   * - id
     - failing case
     - severity
     - fix or reason for none
     - shown by
   * - R12
     - The seam between two load-tuned spans moved with the corner (code 16 before code 15 at
       slow_cold, a 15.6 % hole at fast_hot); the vbase replica erred by -13 to +25 mV.
     - high
     - Four spans switched in gm_out as ratios of finger widths (0.455, 0.248, 0.135 switched,
       0.162 always on, about 1.84 a span), M_t2 and vtune2 removed, an eight-tap string with a
       3-bit tree. The replica tracks the model's threshold within -2.8, -0.5 and -8.8 mV at
       typical, slow_cold and fast_hot (tb/blocks/bias_levels.sp). Because the triode conductance
       extrapolates to zero 84 mV above that threshold at slow_cold and 18 mV below it at fast_hot,
       the string's bottom segment is half rhigh, which holds the seams together over the corners.
     - step bench, row seams, in the sign-off run of .ci/run: 1.045 to 1.062 (typical), 1.067 to
       1.081 (slow_cold), 1.035 to 1.059 (fast_hot)
   * - R13
     - Noise 1537 uV at code 31 and 834 uV at code 0 (typical), 1737 uV at fast_hot.
     - high
     - Four spans, bleed sinks, degenerated tails, a filtered V_CM reference. The row is not met:
       669 uV at code 7 at fast_hot in the noise bench, 666 and 665 uV at codes 0 and 31 (make
       noise-groups). doc/noise.md gives the
       breakdown of both circuits and the three recorded attempts.
     - noise bench; doc/noise.md
   * - R14
     - THD at the 20 us code under mismatch: one sample at 1.14 %, N5's common mode at 0.785 V and
       n5p at 0.468 V at 1 Vpp, on the knee of the copies' cascodes.
     - high
     - cm_reg gained an integral path: the sense pairs' spare current is compared on a 2 pF node
       with a copy of the tail unit, and that node drives 500 kohm-degenerated node sources, so the
       pair balances at dc within its offset (about 550 uS from common mode to correction current
       at dc, against 5.6 uS before). vbnc stays 0.13 V lower than the generator's.
     - signoff sim signoff/touvra.toml thd --corner typical --samples 10, with the matched bias
       block (before its 2 pF bypass timer): every node pair within 17.3 mV of V_CM at 1 Vpp (25 mV
       allowed), the cascode that writes each positive node at least 0.193 V from its knee (0.15 V
       asked); THD at the 4 us code 0.34 to 0.58 % in all ten samples, at the 20 us code 0.38 to
       0.996 % in eight, and no figure in samples 5 and 6, whose operating points came from ngspice's
       transient fallback and left OUT moving before the step; cm_loop 54.8 deg (typical), 56.6 deg
       (slow_cold), 50.4 deg (fast_hot), one signoff sim run each. Later the sense devices gained
       100 kohm of rhigh in their sources, because N5's swing switched the weak-inversion pairs
       fully and under mismatch N5's common mode then swung 49 mV at the tone (doc/failures.md,
       THD at the 4 us code under mismatch at slow_cold): cm_loop 63.4 / 67.3 / 56.0 deg
       (typical / slow_cold / fast_hot, .ci/run of 9c52aea); the cm_loop deck starts from
       tb/cm_loop_starts.inc (make starts). With N2, N4 and N5 at twice the drive (R32): seed-9
       sample at slow_cold N5 common mode at the tone 43 to 21 mV (scratch tone run), cm_loop 60.4 /
       64.8 / 52.7 deg (.ci/run of 6f7a224)
   * - R15
     - The bias spreads under mismatch (vbp line 0.66 to 1.19 uA); one sample drew 683 uA.
     - high
     - The generator's pairs are stacks of unit devices at the unit's density, 36 times the unit
       area, and each line's diode a stack of units; long devices of the same area matched as well
       but moved the current over the corners. Over 30 seeds at typical (tb/blocks/bias_spread.sp,
       block alone) sigma(I)/I is 1.9 % for the generator, 3.0 % on vbp, 2.9 % on vbn, 2.6 % on
       vbpt and 3.1 % on vbns (7.8 and 8.1 to 10.7 % before), about the 3 % asked. M1 in gm_in
       carries the tails' current less the sinks' and spread five times the difference of its two
       lines, 7.1 % at typical and 9.5 % at slow_cold, which also put code 0 over 4 us in three
       slow_cold samples. The sink line is now fed by one tail unit of the vbpt line: the lines
       differ by 0.31 and 0.39 % and M1 spreads 2.7 and 3.4 % (tb/blocks/bias_spread.sp, 30 seeds,
       typical and slow_cold; at typical the generator, vbp, vbn, vbpt and vbns now spread 1.9, 3.0,
       3.2, 2.6 and 2.7 %), and with the string's rhigh part cut to 62.3 kohm code 0 peaks at
       3.36 to 3.86 us over the slow_cold samples. supply_mismatch stays open at 476.3 to 510.8 uA
       (498.3 uA nominal): a unit current low enough for the row (R_B at 195 um) put the step at
       code 16 10.43 % off its shape at fast_hot; doc/failures.md has the seven attempts and their
       figures.
     - supply bench, row supply_mismatch; thd bench at slow_cold (samples' code-0 steps);
       tb/blocks/bias_spread.sp
   * - R16
     - No schematic carried wire loads.
     - medium
     - Every net has a grounded capacitor for its estimated route, 0.085 fF/um from the kit's Magic
       extraction rules, 3.5 pF over the filter. At typical the shape at code 16 moved from 4.90 to
       5.20 % and code 0's peak time from 2.727 to 2.737 us (step bench). The bias block's own nets
       were left out at first and carry theirs since (82 nets, 0.85 to 12.75 fF); the series nodes
       inside its stacks share diffusion and carry none.
     - netlists; every bench
   * - R17
     - At ss, 125 C and 2.7 V code 31 peaked at 18.4 us.
     - high
     - Not mended. The span is 0.84 V at typical, and at that crossing the span buffer's source
       device leaves saturation with vspan 0.19 V below VDDA, so code 31 peaks at 18.53 us (doc/crossings.md,
       run on the circuit before the enable block and the new cm_reg).
     - make crossings; doc/crossings.md
   * - R18
     - After the power-down release the filter rang at 865 kHz for 12 us, vtune still low; the
       wake-up and power-down runs stopped on "timestep too small".
     - high
     - A new block, enable, holds the output copies' NMOS cascode lines at VSS until a ramp started
       by vbp has passed their level (about 10 us at typical), then lets them rise at 0.13 V/us.
       The switched NMOS and PMOS cascode lines reach the copies through resistors, so a span change
       turns a group on or off over about 2 us. The wake-up and power-down runs hold a 4 ns maximum
       step throughout.
     - wakeup and powerdown benches; tb/review/span_switch.sp at typical (make span-switch, run
       before the bias matching): the node common modes move by at most 78 mV (N5, group 3 turning on) when TUNE3 and TUNE4 switch
       the span with PD low, against 576 mV without the resistors. In the same run the release at
       code 4 keeps every node pair's differential voltage within 9 mV, but the common modes, which
       rise from their power-down levels, overshoot V_CM once by up to 609 mV (N5) while the copies
       turn on; that part of the fix is open. With the matched bias block, one signoff sim run per
       corner: wake-up 9.4 us (typical), 11.6 us (slow_cold) and 5.6 us (fast_hot); power-down
       current 0.073 uA at fast_hot.
   * - R19
     - Quieting M1 by overdrive or its own degeneration loses g_m2 in the same ratio.
     - high
     - M1 carries 1 uA of the 5 uA pair current at the copies' density; rppd-degenerated bleed sinks
       of 4 uA (0.25 V) take the rest from the vbns line, which tracks the unit current (tail and
       sink unit copies at 2.00 and 1.98 times it at every corner, tb/blocks/bias_levels.sp).
     - step bench (peak times and shape), noise groups "M1 and sinks"
   * - R20
     - Code 0 has a floor from the input stage, and the output copies remain when the first stage's
       gain is 0.22.
     - high
     - Tails degenerated by 0.3 V from the vbpt line; the first stage's gain at code 0 raised only
       to about 0.24, because the copies' third harmonic grows with its square (0.35 gave 4.2 % THD at
       slow_cold in a cut with weak-inversion copies, 0.27 gave 1.09 %). Input-stage current is
       held by the supply row (492.1 uA of 500). The floor against input-stage current is in
       doc/noise.md.
     - noise groups; thd bench; supply bench
   * - R21
     - One switched span of 3.2 leaves the copies and unswitched PMOS mirrors too noisy at code 31.
     - high
     - Four spans; the PMOS mirror groups switch with the NMOS copies by their cascode gates
       (vbpc1..3 to VDDA, vbnc1..3 to VSS), each line with its own replica branch and decode in
       bias. The shared vbpc moves by less than 2.4 mV at a span change (tb/blocks/bias_lines.sp).
     - noise groups at code 31 (copies and mirrors 1430 to 510 uV at typical)
   * - R22
     - More gate area on every copy group loads the load node and breaks the 4 us shape at
       slow_cold.
     - medium
     - All copies are 3 um long (for matched finger widths, not for flicker), which does add gate
       load; a phase-lead capacitor across R_d, sized from each transconductor's output weights,
       cancels the load pole. The always-on group has no extra length (doc/noise.md says what it
       would buy at code 31).
     - thd bench, row shape_4us: 2.21 % (typical), 1.60 % (slow_cold), 6.26 % (fast_hot) in the sign-off run of .ci/run
   * - R23
     - The supply bench ran at code 16, a cheap span.
     - medium
     - The supply bench runs at code 0, every group on.
     - supply bench: 492.1 uA at typical

Findings of the review of the corners
-------------------------------------

The third review read the circuit with four spans, the matched bias block and wire loads, and
simulated the bias block through a power-down release, the bias start-up deck, the span-switch deck,
one code-0 step run with ngspice's resource report and 32-code step sweeps at the three corners.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 35 20

   * - id
     - failing case
     - severity
     - fix or reason for none
     - shown by
   * - R24
     - Wake-up read 9.3 / 11.6 / 5.6 us, but OUT was not settled: after the V_CM filter's bypass
       V_CM held 8.8 to 13.5 mV off its reference and relaxed with the 0.6 ms filter, and the bench
       took its level from the end of its own record.
     - high
     - A second timer keeps the bypass switch closed after the boost copy stops, so the reference
       alone drives the hold capacitor for 5.5, 5.9 and 3.8 time constants at typical, slow_cold
       and fast_hot; the error after the hand-over is 0.09, 0.13 and 0.15 mV
       (tb/blocks/bias_wake.sp, bias block alone, 1 Tohm shunts). Most of the old error was the 10
       Gohm shunts on the 30 Mohm filter, so both wake-up runs use 1 Tohm. The bench judges OUT
       against the running macro's operating point at the same code, and refuses one that came from
       the transient fallback; a pytest case holds a record that is still within 1 mV over its end
       but 8 mV from the given level to "never settles". Fast_hot holds fewer than the five time
       constants asked, because a ramp long enough there opens the bypass after 60 us at slow_cold.
     - wakeup bench in .ci/run of 880e1bb: 10.3 us (typical, code 5), 17.8 us (slow_cold, code 1),
       5.6 us (fast_hot, code 10)
   * - R25
     - CI ran 60 to 100 minutes; two thirds of each step run went to the operating-point search.
     - high
     - Starts for about 300 high-impedance nodes at each corner in tb/starts.inc, generated from the
       macro's operating points (make starts), so every run finds its operating point directly in
       57 to 108 iterations, and a run that needs the transient fallback says so in its log. KLU in
       every transient, never in .noise. The step bench is a command bench whose eight codes run in
       their own folders, two at a time. No maximum step was relaxed. .ci/run prints its elapsed time,
       and the README has the minutes of each bench from that run.
     - one code-0 step run at typical 44 s against 715 s; step bench 144 / 159 / 165 s at typical,
       slow_cold and fast_hot (signoff sim, before the other repairs of this table); .ci/run
   * - R26
     - bias_startup gave no figure at typical: the solution went NaN when the bypass timer's
       inverters switched inside a 200 ns step.
     - high
     - The deck holds a step of about 4 ns through 5 us after PD rises and 80 us after the
       release, with pulse corners every 8 ns as breakpoints, and refuses a run whose timers end
       late.
     - bias_startup bench, one signoff sim run per corner: 0 us at each, the generator within 5 % 4.2,
       12.5 and 3.6 us after the release
   * - R27
     - The tune string is rppd with one rhigh segment at its bottom, where an rhigh string is named.
     - medium
     - Not yet done.
     - not yet run
   * - R28
     - At ss, 125 C, 2.7 V code 31 peaks at 18.5 us and code 0 is 14 % off its shape: the span
       buffer and the string reference's cascode run out of room under VDDA.
     - high
     - Not yet done.
     - not yet run
   * - R29
     - After the release the node common modes dip and overshoot (N5 274 and 336 mV at typical),
       and the span-switch deck's window read the power-down state too.
     - medium
     - The deck's release window opens once VCM is within 10 mV of its settled level. The upset
       itself is not mended: a release ramp three times slower halved it at N5 but left N5's
       differential 4.4 mV off at 30 us; holding the node pairs at V_CM with the integrators frozen,
       or precharging the mirror gates, is not built. Listed as release_common_mode. Four
       settings of the enable block's edge resistors were tried against the span-change moves and
       not adopted (doc/failures.md, Common mode upset by span changes). On the circuit of f422a36
       N5 dips and overshoots by -381 / +464 mV (typical), -644 / +288 mV (slow_cold) and
       -243 / +21 mV (fast_hot), and span changes move it by up to 106 / 134 / 155 mV. Since the
       sink line follows the tail line (R15, commit 072f0b4) it starts after it: -394 / +439,
       -683 / +293 and -193 / +359 mV, and span changes move N5 by up to 117 / 143 / 153 mV.
     - make span-switch at each corner (CORNER=typical, slow_cold, fast_hot) on commits f422a36
       and 072f0b4; the figures are in the pending list
   * - R30
     - THD margins are thin (0.996 % at the 20 us code in one mismatch sample).
     - medium
     - Open. The 20 us code was met again, its margin not widened for good: with the MOS-gate lead the
       draws changed and sample 3 read 1.047 % at code 24, the first tap of the slowest span, where
       the output copies of T4 and T5 see the largest load swing. N4 now swings 0.8 times its
       former level (T4's output weight 1.25 times, the weights into N4 0.8 times), for 5 % more
       output noise at code 0 and 4 % at code 31 at typical. Every sample meets the row; the
       drawn biquad's rows will show the margin again.
       Two later repairs widened the margins: the output amplifier's sink gate has a diode of its
       own, so OUT's swing no longer reaches the shared vbn line (4 us code 0.42 to 0.19 % at
       typical), and cm_reg's sense devices are degenerated (R14), so THD under mismatch is within
       1 % at every corner.
     - thd bench, signoff sim signoff/touvra.toml thd --corner typical --samples 10, with the lead's
       resistor still in: 20 us code 0.421 % nominal, 0.324 to 0.899 % over the ten samples; without
       it (the draws change again): 0.420 %, 0.341 to 0.774 %; 4 us code 0.420 %, 0.244 to 0.673 %.
       After both repairs, signoff sim signoff/touvra.toml thd --corner C, ten samples, commit
       f422a36: 4 us code 0.36 to 0.80 % (slow_cold), 0.15 to 0.34 % (typical), 0.44 to 0.84 %
       (fast_hot); 20 us code 0.17 to 0.94, 0.35 to 0.70 and 0.22 to 0.51 %. With the sink line
       following the tail line (commit 072f0b4, new draws): 4 us code 0.51 to 0.90 %, 0.18 to
       0.28 % and 0.66 to 0.80 %; 20 us code 0.19 to 0.33 % (nine samples: sample 9 lost its
       code-22 operating point), 0.42 to 0.55 % and 0.29 to 0.50 %. These used the bench's coarse
       tone step; R32 gives the figures at the converged step
   * - R31
     - At fast_hot the first code of every span had the worst shape, 8.1 to 9.7 % against 10 %.
     - high
     - The phase lead across R_d is two NMOS gates in series, their channels joined and held near
       VSS by their junctions in the operating point (a supply ramp leaves the node about a
       threshold under the gates, as in the transient fallback at slow_cold; pending entry
       lead_after_power_up), which tracks the output copies' gate load over the corners where the
       MIM lead fell 10 % short at cap_bcs. A first cut held the channels through 2 Mohm, which let
       the node common modes oscillate at 200 kHz in span 1 at fast_hot (wake-up 79.9 us); the
       resistor is gone. With N4 scaled (R30), codes 0, 8, 16 and 24 read 2.41, 5.29, 6.98 and
       7.10 % at fast_hot, 1.01, 3.06, 4.43 and 4.67 % at typical and 1.58, 1.78, 3.09 and 3.27 %
       at slow_cold; the MIM lead with N4 scaled gives 2.16, 4.78, 5.39, 5.21 % at typical and
       0.92, 2.21, 3.35, 3.41 % at slow_cold. With the string's rhigh part cut to 62.3 kohm
       (commit 072f0b4, tap 0 higher when hot) they read 1.90, 4.61, 6.44 and 6.64 % at fast_hot,
       0.84, 3.24, 4.58 and 4.80 % at typical and 1.15, 2.23, 3.49 and 3.61 % at slow_cold
       (.ci/run of 7a2d136). With the gains rebalanced (R32): 2.47, 4.78, 5.46, 5.40 % at
       fast_hot, 1.32, 3.31, 4.16, 4.15 % at typical, 0.96, 2.25, 3.09, 3.02 % at slow_cold
       (.ci/run of 6f7a224).
     - step bench, signoff sim signoff/touvra.toml step at each corner (codes 0, 8, 16, 24 from
       each code's record); wakeup bench at fast_hot; make span-switch at fast_hot
   * - R32
     - THD 1.12 and 1.22 % in slow_cold mismatch samples at the converged tone step.
     - high
     - T4, T5 loads at half r_eff; T0, T1, T3 gains raised; N2, N4, N5 regulators doubled.
     - thd bench, .ci/run of 6f7a224: at most 0.572 %
