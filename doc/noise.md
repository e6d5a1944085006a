# Output noise

The specification, section 1, row 3, limits the output noise at the buffer output to 400 uV rms,
from `.noise` integrated over 1 kHz to 1 MHz, at every corner and the worst tune code. The filter
is not there yet. The circuit gives 654 uV at its worst code (code 31 at fast_hot, noise bench),
against 1024 and 1737 uV at codes 0 and 31 for the first whole circuit, and the row stays on the
pending list. The device-group tables below come from `make noise-groups` on an earlier cut of the
present architecture, which gave 666 and 665 uV at codes 0 and 31 at fast_hot. The deck was not
run on the present circuit. This document gives the contribution of each device group at both
ends of the tuning range, the attempts made, and why the remaining distance is not closed within
the supply and THD rows.

## Method

`make noise-groups CORNER=NAME` runs `tb/review/noise_groups.sp` with plain ngspice at codes 0 and
31 (`noise v(out) vip dec 20 1k 1meg 1`) and sums every generator of every device into its group
with `python3 -m touvra.review.noise_groups`. The sum equals ngspice's `onoise_total` to 0.1 uV in
every run below. The groups follow the owning subcircuit: the input stage of each transconductor
(`gm_in`) is split into the pair with R_d, the tails, M1 with the bleed sinks, the load resistors R
and M_t; the output pairs (`gm_out`) into the NMOS copies and the PMOS mirrors. The deck carries the
sign-off configuration's 10 Gohm shunts, so it sees the same operating point as the noise bench.

## First circuit and present circuit

Figures in uV rms, from `make noise-groups` on the schematic. The first circuit's were made on the
project as it stood before the four spans (two spans in the load, one output group); the present
circuit's on the circuit described in the README.

| group | first, code 0, typical | first, code 0, fast_hot | first, code 31, typical | first, code 31, fast_hot | present, code 0, typical | present, code 0, fast_hot | present, code 31, typical | present, code 31, fast_hot |
|---|---|---|---|---|---|---|---|---|
| pair and R_d | 141.8 | 173.6 | 48.8 | 61.6 | 133.3 | 175.3 | 48.1 | 62.6 |
| tails | 332.8 | 410.2 | 130.6 | 164.4 | 163.0 | 214.4 | 57.6 | 75.4 |
| M1 and bleed sinks | 472.6 | 588.2 | 236.3 | 289.1 | 258.9 | 348.0 | 119.8 | 149.0 |
| load resistors R | 70.5 | 86.2 | 23.1 | 29.5 | 66.4 | 87.3 | 22.8 | 30.4 |
| M_t | 295.0 | 361.0 | 298.4 | 366.0 | 269.2 | 328.2 | 123.7 | 154.5 |
| gm_out NMOS copies | 273.8 | 332.4 | 1312.8 | 1458.1 | 222.6 | 264.7 | 445.5 | 508.5 |
| gm_out PMOS mirrors | 186.3 | 224.5 | 564.9 | 646.5 | 168.7 | 195.2 | 251.7 | 286.9 |
| cm_reg | 41.3 | 49.8 | 128.7 | 147.9 | 37.3 | 42.4 | 138.2 | 154.3 |
| bias and V_CM | 361.1 | 442.0 | 360.8 | 441.4 | 96.9 | 116.5 | 99.9 | 121.2 |
| output stage | 89.1 | 82.4 | 89.1 | 82.4 | 89.1 | 82.3 | 89.0 | 82.3 |
| total | 834.2 | 1023.6 | 1536.9 | 1736.9 | 533.8 | 665.9 | 578.5 | 665.4 |

Flicker noise is 77 % of the first circuit's NMOS copies at code 31 (typical) and 62 % of the
present circuit's. The tune DAC, the level shifters and the bench's source resistors add less than
5 uV in every case.

## Code 31

The first circuit tuned 9:1 in the load alone, so at code 31 the load passed 1/42 of the input to
the output copies, which kept their full current. With four spans switched in the output copies,
code 31 runs the load at code 7's R_eff and only the always-on group, 0.162 of the copies. The
copies and their mirrors fell from 1430 to 510 uV at typical. What remains is, in this order, the
always-on copies' flicker noise, their thermal noise, the PMOS mirrors and cm_reg. Doubling the
always-on group's length with its width (four times its gate area) would take its flicker power to
a quarter, about 510 to 380 uV for the copies and 665 to about 575 uV in total at fast_hot, by the
table above; it was simulated only in an earlier cut (second attempt below) and is not in the
present circuit, because it adds half again to the gate load of every transconductor's load node
at code 0, which the phase lead would then have to absorb at all three corners.

## Code 0

At code 0 the input stage dominates: M1 with the bleed sinks, M_t, the tails and the pair give 71 %
of the noise power at fast_hot. Each of them is referred to the input through R_d', so at a fixed
response the input stage's noise power falls as its current rises. The output copies and mirrors
fall as the first stage's gain R_eff/R_d' rises. Both levers are bounded by other rows:

- Every microampere of tail current a side costs 12 uA of supply (six transconductors), and the
  supply row (500 uA at typical, code 0) reads 492.1 uA now.
- The first stage's gain is bounded by THD. The output copies run in moderate inversion, where the
  difference of the two halves is close to linear only for a load swing well below their
  overdrive. Their third harmonic grows with the square of the gain, and every span's lowest taps
  run the largest gain: at 0.27 the code nearest 4 us gave 1.09 % THD at slow_cold, at 0.243 it gave
  1.00 %, and with the copies 8 % wider the present circuit gives 0.93 % (limit 1 %, thd bench at
  slow_cold).

The floor against input-stage current follows from the fast_hot breakdown at code 0, scaling the
input-stage groups (pair, tails, M1 and sinks, R and M_t: 560 uV together) as the inverse of the
current and holding the rest (361 uV), with R_eff scaled together with R_d'. These figures are
computed from the table, not simulated.

| tail current a side | supply at typical, code 0 | code 0, fast_hot |
|---|---|---|
| 5 uA (present) | 492 uA | 666 uV |
| 7.5 uA | 522 uA | 582 uV |
| 10 uA | 552 uA | 536 uV |
| 20 uA | 672 uA | 457 uV |

So within 500 uA, and with the gain that THD allows, code 0 cannot reach 400 uV at fast_hot in this
architecture. The 361 uV outside the input stage alone is 90 % of the limit.

## Attempts

Each recorded attempt, with its figures and outcome, is in its own file: `doc/attempts/noise_1.md`, `doc/attempts/noise_2.md` and `doc/attempts/noise_3.md`.

The row stays pending with its best figure, the present circuit's worst code and corner from the
noise bench: 654.1 uV at code 31 at fast_hot (582.2 uV at typical and 523.4 uV at slow_cold, code
31 at both; signoff sim signoff/touvra.toml noise at each corner on commit 9ebd0fc, schematic).
Within each span the noise is highest at the edge taps, so the noise bench runs only the eight
span-edge codes.
