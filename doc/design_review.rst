Design review record
====================

The plan was reviewed before any circuit existed. A second reading of the plan later added the cases
C1 to C3. The tables follow each finding into the circuit and name the bench, test or recorded run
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
     - Two spans: M_t2 (2.2 times M_t, both 2.2 um long) switched by TUNE4; 16 taps from 198 to
       654 mV above vbase at typical, a span of 0.66 V; R = 600 kohm, 16 times the largest R_eff.
     - thd bench, code nearest 4 us: 0.35 % (typical), 0.93 % (slow_cold). With 1.5 um devices and
       a 0.45 V span it had been 1.44 % at slow_cold (see C3).
     - shown at typical and slow_cold
   * - R4
     - Taps geometric in (M - 1) gave 13 to 16 % steps near 20 us.
     - Taps placed from the simulated gm-versus-tune curve of one transconductor with the real bias:
       7.1 % steps in the first span, 7.5 % in the second, 6.3 % at the seam by the curve; taps 13 to
       15 were then raised for R5, which makes the steps at codes 13 to 15 and 29 to 31 larger
       (netlist/tune_dac.spice).
     - Curve fit only. The model's 32-code sweep (tpk_cover) is not built.
     - not yet run on the macro
   * - R5
     - Code 0 at 3.0 us with M = 7.6 at fast_hot gave 18.8 us at code 31.
     - Code 0 at 3.1 us and code 31 at about 27 us at typical.
     - step bench: code 0 at 3.80 us (slow_cold), code 31 at 20.5 us (fast_hot).
     - shown, with 5 % and 2.5 % of margin
   * - R6
     - Sizing from R_d' = R_d + 1/g_m3 made gm 1.67 times high.
     - R_d 270 kohm with 1/g_m3 near 14 kohm, R_d' = R_d/2 + 1/g_m3 of about 150 kohm
       (netlist/gm_in.spice).
     - tb/review/gm_tune.sp at typical, run on the design before the triode devices were
       lengthened: simulated gm over g_m2 R_eff / R_d' is 0.982 to 0.994 at all 32 codes (R_d'
       148.4 kohm from g_m3 61.2 uS), 8.92:1 from code 0 to code 31, monotonic at the seam. The
       input stage did not change since.
     - shown
   * - R7
     - T2 needs four output pairs.
     - gm_in plus one gm_out per output pair; T2 has four.
     - netlists; step bench.
     - done
   * - R8
     - At code 31, fast_hot, the output devices keep their bias while gm falls ninefold.
     - 10 pF floating node capacitors, rppd-degenerated output mirrors.
     - noise bench: 1549 uV rms at code 31, typical (limit 400 uV).
     - fails, listed in signoff/pending
   * - R9
     - Input common mode 1.2 V starves the tail at slow_cold; V_com too high at fast_hot.
     - Inputs at 0.9 V in every bench; V_com 0.65 V at typical.
     - tb/review/headroom.sp and tb/review/levels.sp at code 0: input pair source 1.99 V at a 1.2 V
       gate peak at slow_cold (0.71 V left to VDDA), V_com 0.73 V (slow_cold) and 0.55 V
       (fast_hot), pair drain limit 1.38 V and 1.12 V against drains of 0.80 V and 0.62 V. Step at
       both input common-mode ends not yet run.
     - headroom shown
   * - R10
     - Level shifters may not flip at VDDA 3.6 V with VDDD 1.08 V at ss, -40 C.
     - Keepers 0.3u/5u against 2u pull-downs (netlist/level_shift.spice).
     - tb/blocks/level_shift_cross.sp: flips both ways in 59 and 60 ns at that crossing.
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
     - None needed. The constant-gm overdrive does grow when hot, but at ss and ff, 125 C, 2.7 V
       with wcs and bcs the cascoded tail stays saturated with at least 0.33 V to spare (both
       gates at 1.2 V, ss with bcs).
     - tb/review/headroom.sp at ss and ff, 125 C, 2.7 V, wcs and bcs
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
       span 0.66 V, which gives 0.93 % at slow_cold. The wider span brings vspan closer to VDDA
       when hot at 2.7 V; that crossing is on the pending list until it is run again. The four
       spans of eight taps were not built.
     - tb/review/levels.sp, tb/review/peak_time.sp; thd bench at slow_cold
