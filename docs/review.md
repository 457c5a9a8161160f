# Design review table

Every finding of the design review of the plan, and every case of the second
review, with the test or run that covers it in this project and its state.
Figures are from the schematic (no cell is drawn yet). A run named "signoff
loop" or similar is a bench of signoff/ldo.toml, run by `signoff run` in CI at
the four locked corners, or by `signoff sim signoff/ldo.toml BENCH --corner C`.

## First review (R1-R12)

| id | finding | test or run | state |
|---|---|---|---|
REVIEW_ROWS

## Second review (cases S1-S4)

| id | case | test or run | state |
|---|---|---|---|
SECOND_ROWS
