# Output noise, attempt 1: sparse output copies and a high first-stage gain

## Change

The output copies ran at a quarter of the first circuit's current density, so that their fingers
stayed above 1.3 um wide. The first-stage gain R_eff/R_d' at code 0 was raised to 0.35, and the
tails carried 10 uA a side. The bias block was a stand-in with the first circuit's V_CM path, which
alone gives about 436 uV at the output.

## Figures

`make noise-groups` at typical, schematic:

| code | output noise | without the bias group |
|---|---|---|
| 0 | 586 uV | 392 uV |
| 31 | 601 uV | 413 uV |

## Outcome

Rejected. In weak inversion the difference of the two copy halves follows a hyperbolic sine of the
load voltage, and one transconductor gave 2.7 % THD at 0.5 V of differential input, against 1.1 %
at the first circuit's copy density (block transient at typical). The THD rows allow 1 %.
