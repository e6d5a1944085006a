# Output noise, attempt 2: higher tail current and a longer always-on group

## Change

As attempt 1, with the tails at 12 uA a side and the always-on group of every output pair twice as
long, for a quarter of its flicker noise power. The bias block was the same stand-in.

## Figures

`make noise-groups` at typical, schematic:

| code | output noise | without the bias group |
|---|---|---|
| 0 | 573 uV | 372 uV |
| 31 | 573 uV | 369 uV |

## Outcome

Rejected. The sparse copies and the high first-stage gain gave 4.2 % THD at the code nearest 4 us at
slow_cold and 3.0 % at typical (scratch runs with the project's code search and tone).
