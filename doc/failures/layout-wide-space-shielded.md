# Layout rules: the wide-metal spacing check found nothing

## Seen
The first version of the wide-line spacing check in layout/rules.py reported zero violations on every test case, including a 0.35 um Metal1 line with a neighbour 0.21 um away over a 3 um run (tests/cases/layout_rules.json, metal1_wide_close and the five cases like it).

## Cause
The check measures the space between the wide part of each metal and the whole metal layer. The wide part lies exactly on its own line in the whole layer, and KLayout's separation check is shielded by default, so the line's own edges hid every facing edge beyond them.

## Fix
The separation check runs unshielded. Every case in tests/cases/layout_rules.json now gives the count it lists, and the drawn sar_comparator gives zero for both figures.
