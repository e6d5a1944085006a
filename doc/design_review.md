# Design review record

The plan was reviewed before any circuit existed, and a second reading of the plan later added the
cases C1 to C3. This table follows each finding into the circuit and names the bench, test or
recorded run that shows the fix. "Not yet run" means no simulation shows the fix so far. Run figures
name their command and corner; all are schematic simulations.

## Findings of the first review

| id | failing case (as first planned) | fix in the circuit | shown by | status |
|---|---|---|---|---|
| R1 | A floating C_x from N2 to N5 loads N2 and couples biquad A back into B (shape 21 % off, N2 at 1.34 times the output). | No capacitor couples sections. T1, T2 and T3 each have an extra gm_out into N5 of weight C_x/C2 times their N2 weight, T2's and T3's crossed (netlist/section1.spice, netlist/biquad_b.spice). Node scaling chosen so that every node peaks at or below the output on a step. | step bench, `signoff sim signoff/touvra.toml step --corner typical`: shape error 1.5 % at code 16. Node swings: see the R1 run below. | shown at typical |
| R2 | Followers at 10 uA cut off at fast_hot (THD 3 to 4 %). | 60 units of follower bias, split 17 to 43 with follower widths 1 to 3, so both sides see the same relative swing (netlist/out_buf.spice). | tb/blocks/out_stage_thd.sp: 0.018 %, 0.023 %, 0.012 % at typical, slow_cold, fast_hot (plain ngspice, output stage alone). thd bench for the whole macro. | shown for the output stage |
| R3 | The 4 us code put M_t at its threshold while the load swung 75 mV (THD 1.9 %). | Two spans: M_t2 (2.5 times M_t, not 2.2, see failures) switched by TUNE4; 16 taps from 130 to 424 mV of overdrive above vbase at typical; R = 600 kohm, 16 times the largest R_eff. | thd bench at every corner and under mismatch. | typical run only, corners not yet run |
| R4 | Taps geometric in (M - 1) gave 13 to 16 % steps near 20 us. | Taps placed from a simulated gm-versus-tune curve of one transconductor with the real bias: 7.0 % steps in the first span, 7.7 % in the second, 7.6 % at the seam (netlist/tune_dac.spice). | Fit from the curve only; the model's 32-code sweep (tpk_cover) is not built. | not yet shown on the macro |
| R5 | Code 0 at 3.0 us and M = 7.6 at fast_hot gave 18.8 us at code 31. | Nominal code 0 at 3.17 us and code 31 at 27.9 us (typical). | step bench rows tpk_short and tpk_long at every corner. | typical met; corners in the sign-off run |
| R6 | Sizing from R_d' = R_d + 1/g_m3 made gm 1.67 times high. | R_d 270 kohm with 1/g_m3 near 14 kohm, R_d' = R_d/2 + 1/g_m3 of about 150 kohm (netlist/gm_in.spice). | gm-versus-code run of one transconductor beside the formula (below). | see below |
| R7 | T2 needs four output pairs. | gm_in plus one gm_out per output pair; T2 has four. | netlists; step bench. | done |
| R8 | At code 31, fast_hot, the output devices keep their bias while gm falls ninefold: filter noise near the limit. | 10 pF floating node capacitors, rppd-degenerated output mirrors. | noise bench: 1549 uV rms at code 31, typical (limit 400 uV). | fails, see the pending list |
| R9 | Input common mode 1.2 V starves the tail at slow_cold; V_com too high at fast_hot. | Inputs at 0.9 V common mode from the VCM pin's level; V_com 0.65 V at typical. | Headroom run below; step at both input common-mode ends not yet run. | partly run |
| R10 | Level shifters may not flip at VDDA 3.6 V, VDDD 1.08 V, ss, -40 C. | Keepers 0.3u/5u against 2u pull-downs (netlist/level_shift.spice). | tb/blocks/level_shift_cross.sp: flips both ways, 59 ns and 60 ns, at that crossing (plain ngspice). | shown |
| R11 | The V_CM and span buffers had no stability row. | ref_loop bench: each reference buffer broken in place with its real load. | `signoff sim signoff/touvra.toml ref_loop`: worst 64.0 degrees (fast_hot, vbase buffer). | shown |
