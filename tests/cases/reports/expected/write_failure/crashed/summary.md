# Run 20260101-000000_0000000000_run

Written by `fimra run --structures tests/cases/reports/structures.toml --workers 2` (fimra/run.py). The run failed in stage 'sidewall calibration' with ValueError: set error from outside fimra

## Stages

| stage | seconds | state |
| --- | --- | --- |
| corner header | 0.0 | finished |
| sidewall calibration | 1.5 | failed |

## Files

No stage wrote its files before the run ended.


## Error

```
ValueError: set error from outside fimra
```
