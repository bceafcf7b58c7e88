# Run 20260101-000000_0000000000_run

Written by `fimra run --structures tests/cases/reports/structures.toml --workers 2` (fimra/run.py). The run was stopped by Ctrl-C before its first stage.

## Stages

| stage | seconds | state |
| --- | --- | --- |

## Files

No stage wrote its files before the run ended.

