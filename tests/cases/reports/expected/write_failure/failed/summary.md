# Run 20260101-000000_0000000000_run

Written by `fimra run --structures tests/cases/reports/structures.toml --workers 2` (fimra/run.py). The run failed in stage 'driver cells and chain' with SimulationError: set failure of the report case

## Stages

| stage | seconds | state |
| --- | --- | --- |
| corner header | 0.0 | finished |
| sidewall calibration | 35.2 | finished |
| drawing and extraction | 2.9 | finished |
| kit-rule extraction and field solutions | 2.7 | finished |
| switch resistance and window plans | 6.5 | finished |
| leak-free sweeps, ideal switches and charge reference | 32.5 | finished |
| leaky sweeps | 24.0 | finished |
| step check | 27.8 | finished |
| sweep report | 4.7 | finished |
| wire corners | 0.0 | finished |
| wire models and factor tests | 16.4 | finished |
| wire-model report | 2.5 | finished |
| driver cells and chain | 1.5 | failed |

## Files

The files of the stages that finished:

- capacitance_length_comb.png
- capacitance_length_parallel_lines.png
- cbcm.csv
- cbcm_step.csv
- corners.csv
- current_frequency_comb.png
- current_frequency_parallel_lines.png
- error_cb_m2_w200_s210_l10_dividing.png
- error_cb_m2_w200_s210_l10_slope.png
- error_pl_m2_w200_s210_l100_dividing.png
- error_pl_m2_w200_s210_l100_slope.png
- error_pl_m2_w200_s210_l200_dividing.png
- error_pl_m2_w200_s210_l200_slope.png
- error_pl_m2_w200_s210_l300_dividing.png
- error_pl_m2_w200_s210_l300_slope.png
- extraction.csv
- factors.csv
- fit.csv
- intercept.csv
- leaky.csv
- length_fit.csv
- models
- moments.csv
- plan.csv
- sweep.csv
- sweeps.md
- wire-models.md
- wire_error_cb_m2_w200_s210_l10.png
- wire_error_pl_m2_w200_s210_l100.png
- wire_error_pl_m2_w200_s210_l200.png
- wire_error_pl_m2_w200_s210_l300.png
- wire_models.csv

## Error

```
set failure of the report case
--- deck ---
* deck of the case
.end
--- log, last 2 lines ---
first log line
last log line
```
