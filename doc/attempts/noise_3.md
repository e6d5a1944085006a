# Output noise, attempt 3: dense copies, bleed sinks and a filtered V_CM path

## Change

The copies and M1 went back to the first circuit's density, 3 um long. The first-stage gain at
code 0 was set a little under 0.243, the tails run 5 uA a side with 4 uA bleed sinks beside M1, so
that M1 carries 1 uA, the tails have 0.3 V of degeneration, and V_CM reaches the difference
amplifier through a 0.6 ms filter. This is the circuit's present input stage.

## Figures

`make noise-groups`, schematic:

| corner | code 0 | code 31 |
|---|---|---|
| typical | 534 uV | 579 uV |
| slow_cold | 450 uV | 517 uV |
| fast_hot | 666 uV | 665 uV |

A cut between attempts 2 and 3, with the gain at 0.27 and 6 uA tails, gave 498 uV at code 0 and
486 uV at code 31 at typical, and 1.09 % THD at the code nearest 4 us at slow_cold.

## Outcome

Kept as the circuit, and the row is still missed at every corner. At code 0 and fast_hot the
groups outside the input stage give 361 uV, 90 % of the 400 uV limit. The input stage would reach
the rest only at about 20 uA of tail current a side, which means about 672 uA of supply current
against the 500 uA row, and a higher first-stage gain fails THD at slow_cold. The analysis is in
Output noise, section Code 0.
