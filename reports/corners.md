# Metal2 lines at the wire corners

Written by `python -m fimra.reports.corners` (fimra/reports/corners.py) from the corners.csv of the runs named in each row. C' and C0 are the slope and intercept of line A's capacitance against length, from the RC netlists and from the CBCM sweeps, and R' is the slope of R_w. The paired rows are the corner table's corners. The consistent rows are the cross-sections that occur on silicon, each extracted with the calibration of its CAP corner and the sheet resistance and width of the matching RES corner, at the temperature of the run. The CBCM was not run on them.

| cross-section | RES | CAP | T (C) | width / space (um) | extracted C' (fF/um) | extracted C0 (fF) | R' (ohm/um) | CBCM C' (fF/um) | CBCM C0 (fF) | run |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| paired | typ | typ | 25 | 0.2 / 0.21 | 0.16331 | 0.0148 | 0.47826 | 0.16336 | 0.0930 | 20261221-190237_3f25f55e42_run-cornertyp-workers2-cachebuild-cache |
| paired | wcs | wcs | 125 | 0.2 / 0.21 | 0.20534 | 0.0151 | 0.96563 | 0.20536 | 0.1204 | 20261221-190238_3f25f55e42_run-cornerslow-workers2-cachebuild-cache |
| paired | bcs | bcs | -40 | 0.2 / 0.21 | 0.13208 | 0.0122 | 0.25175 | 0.13214 | 0.0705 | 20261221-190239_3f25f55e42_run-cornerfast-workers2-cachebuild-cache |
| consistent | wcs | bcs | -40 | 0.2 / 0.21 | 0.13208 | 0.0122 | 0.55255 | not run | not run | 20261221-190239_3f25f55e42_run-cornerfast-workers2-cachebuild-cache |
| consistent | bcs | wcs | 125 | 0.2 / 0.21 | 0.20534 | 0.0151 | 0.43996 | not run | not run | 20261221-190238_3f25f55e42_run-cornerslow-workers2-cachebuild-cache |
