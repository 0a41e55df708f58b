# leodll design failures

Each entry gives the failure, its cause, the fix and the run that showed it. Runs name the bench, the corner
and the command.

## 1. Behavioural loop

| failure | cause | fix | run |
|---|---|---|---|
| The static phase error of the behavioural loop read 187.7 ps although tap 8 and tap 0 coincided. | The measure took the first tap 0 edge after tap 8; a tap 0 edge a fraction of a picosecond early fell into the next cycle. | Tap 0 is searched from half a period before tap 8, so either sign is seen (the same rule in benches/measure.py). | `make ideal` (benches/loop_ideal.sp, no corner) |
