# Review table

Each finding of the design review of the plan ("Design review of the balsa-pipe plan", one round
held on the plan before any circuit existed), and each case of the second review of the plan (the
issue "Cases from a second review of the plan"), with the run or test that shows its fix and its
result now. "CI" means the `signoff run` of CI at the commit named in the README's results table;
"own run" means a deck in a designer's run folder, named with its corner. Every figure here is
from the schematic (no block is drawn yet).

## First review (DR-1 to DR-13)

| id | finding, in short | fix in the design | shown by | result now |
|---|---|---|---|---|
STATUS_ROWS

## Second review (cases 1 and 2)

| case | finding, in short | what was done | shown by | result now |
|---|---|---|---|---|
CASE_ROWS
