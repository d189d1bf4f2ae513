Stand-in for the study that `hoy verify tia --mc N --seed S` writes, for the tests of `hoy datasheet`; no sample was run for it.

# Monte Carlo

No figures: this file only holds the shape that the datasheet takes in.

## Offset

| figure | predicted | ngspice |
|---|---|---|
| ota offset sigma | not run | not run |
