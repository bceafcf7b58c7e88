# OpenSTA chain of run 20261221-093920_59477aae4c_run-workers2

Written by `fimra run --workers 2` (fimra/reports/chain.py). OpenSTA times each chain from the first compared stage's input on sg13g2_stdcell_typ_1p20V_25C.lib, the chain's Verilog and the project's SPEF of its wires, with the input transition that ngspice shows there, and each stage delay runs from a stage's input to the next one's. dmp_ceff_elmore with the max analysis is judged against the ngspice chain of the kit's cell netlists on the full RC netlists, to 10%, and the other calculator and analysis are printed beside. A chain error is the sum of the 5 compared stages on the path whose first compared stage's output has the edge named.

## Errors

Each entry is the worst error of a cell and wire, with the edge and stage that set it.

| cell | structure | dmp_ceff_elmore max stage | dmp_ceff_elmore max chain | dmp_ceff_elmore min stage | dmp_ceff_elmore min chain | arnoldi max stage | arnoldi max chain | arnoldi min stage | arnoldi min chain |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sg13g2_inv_1 | pl_m2_w200_s210_l100 | +4.80% (rise, 5) | +3.34% (rise, chain) | -2.34% (fall, 1) | -0.84% (fall, chain) | +2.53% (rise, 1) | +2.13% (rise, chain) | -2.17% (fall, 5) | -1.83% (fall, chain) |
| sg13g2_inv_1 | pl_m2_w200_s210_l200 | +5.05% (rise, 3) | +4.11% (rise, chain) | +3.47% (rise, 1) | +2.32% (rise, chain) | +5.81% (rise, 5) | +5.02% (rise, chain) | +3.86% (rise, 3) | +3.24% (rise, chain) |
| sg13g2_inv_1 | pl_m2_w200_s210_l300 | +4.44% (rise, 5) | +3.25% (rise, chain) | +3.34% (rise, 1) | +2.05% (rise, chain) | +5.25% (rise, 5) | +4.26% (rise, chain) | +3.93% (rise, 5) | +3.06% (rise, chain) |
| sg13g2_inv_1 | pl_m2_w200_s210_l500 | +4.68% (rise, 5) | +3.29% (rise, chain) | +3.80% (rise, 4) | +2.54% (rise, chain) | +5.87% (rise, 5) | +4.67% (rise, chain) | +5.05% (rise, 5) | +3.93% (rise, chain) |
| sg13g2_inv_1 | pl_m2_w200_s210_l1000 | +5.50% (rise, 5) | +3.55% (rise, chain) | +5.05% (rise, 5) | +3.15% (rise, chain) | +8.34% (rise, 5) | +6.13% (rise, chain) | +7.87% (rise, 5) | +5.71% (rise, chain) |
| sg13g2_inv_4 | pl_m2_w200_s210_l100 | -4.13% (fall, 1) | -0.90% (fall, chain) | -10.50% (fall, 5) | -8.59% (fall, chain) | -4.37% (fall, 1) | +1.14% (rise, chain) | -9.75% (fall, 1) | -7.77% (fall, chain) |
| sg13g2_inv_4 | pl_m2_w200_s210_l200 | -5.10% (fall, 1) | -2.00% (fall, chain) | -9.43% (fall, 5) | -8.00% (fall, chain) | -3.37% (fall, 1) | +0.42% (rise, chain) | -7.79% (fall, 1) | -6.32% (fall, chain) |
| sg13g2_inv_4 | pl_m2_w200_s210_l300 | +3.22% (rise, 5) | +1.20% (rise, chain) | -6.57% (fall, 1) | -4.67% (fall, chain) | +5.39% (rise, 5) | +4.32% (rise, chain) | -3.86% (fall, 1) | -1.71% (fall, chain) |
| sg13g2_inv_4 | pl_m2_w200_s210_l500 | +4.92% (rise, 1) | +3.80% (rise, chain) | +7.60% (rise, 5) | +4.30% (rise, chain) | +14.10% (rise, 5) | +12.24% (rise, chain) | +9.37% (rise, 5) | +7.93% (rise, chain) |
| sg13g2_inv_4 | pl_m2_w200_s210_l1000 | +4.51% (rise, 5) | +2.81% (rise, chain) | +2.38% (rise, 4) | +0.97% (rise, chain) | +15.09% (rise, 5) | +12.76% (rise, chain) | +12.70% (rise, 5) | +10.60% (rise, chain) |
| sg13g2_inv_4 | pl_m2_w200_s210_l2000 | +3.55% (rise, 5) | +1.19% (fall, chain) | -3.25% (rise, 1) | -0.22% (rise, chain) | +18.83% (rise, 5) | +16.22% (fall, chain) | +17.30% (rise, 5) | +14.85% (fall, chain) |

## Worst judged

| cell | length_um | structure | calculator | analysis | stage | edge | sta_ps | ngspice_ps | error_pct | judged |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sg13g2_inv_1 | 1000 | pl_m2_w200_s210_l1000 | dmp_ceff_elmore | max | 5 | rise | 838.35 | 794.66 | +5.498 | yes |
| sg13g2_inv_1 | 200 | pl_m2_w200_s210_l200 | dmp_ceff_elmore | max | chain | rise | 913.976 | 877.918 | +4.107 | yes |

## Chains left out

None.

The SPEF of every other chain is in spef/ (11 files).

## Extracted cells

The cells that Magic extracts from the kit's layouts, with the kit's own tech, against the kit's netlists: the input charge over a full swing of A, the part of the difference that the extracted capacitors on A carry, and the chain of extracted cells against the chain of netlists over the compared stages. This is a report and not judged.

| cell | edge | kit_ff | extracted_ff | difference_ff | capacitors_ff | capacitor_share |
| --- | --- | --- | --- | --- | --- | --- |
| sg13g2_inv_1 | rise | 3.7482 | 4.1811 | 0.4329 | 0.4330 | 1.000 |
| sg13g2_inv_1 | fall | 3.7497 | 4.1829 | 0.4331 | 0.4330 | 1.000 |
| sg13g2_inv_4 | rise | 12.6586 | 16.5612 | 3.9026 | 1.5686 | 0.402 |
| sg13g2_inv_4 | fall | 12.6632 | 16.5677 | 3.9045 | 1.5688 | 0.402 |

| cell | structure | input_edge | netlist_ps | extracted_ps | difference_pct |
| --- | --- | --- | --- | --- | --- |
| sg13g2_inv_1 | pl_m2_w200_s210_l100 | rise | 504.543 | 525.586 | +4.17 |
| sg13g2_inv_1 | pl_m2_w200_s210_l100 | fall | 504.696 | 525.735 | +4.17 |
| sg13g2_inv_1 | pl_m2_w200_s210_l200 | rise | 878.185 | 899.313 | +2.41 |
| sg13g2_inv_1 | pl_m2_w200_s210_l200 | fall | 877.918 | 899.046 | +2.41 |
| sg13g2_inv_1 | pl_m2_w200_s210_l300 | rise | 1254.76 | 1276 | +1.69 |
| sg13g2_inv_1 | pl_m2_w200_s210_l300 | fall | 1254.09 | 1275.33 | +1.69 |
| sg13g2_inv_1 | pl_m2_w200_s210_l500 | rise | 2017.25 | 2038.69 | +1.06 |
| sg13g2_inv_1 | pl_m2_w200_s210_l500 | fall | 2015.8 | 2037.25 | +1.06 |
| sg13g2_inv_1 | pl_m2_w200_s210_l1000 | rise | 3978.83 | 4000.8 | +0.55 |
| sg13g2_inv_1 | pl_m2_w200_s210_l1000 | fall | 3975.89 | 3997.87 | +0.55 |
| sg13g2_inv_4 | pl_m2_w200_s210_l100 | rise | 204.232 | 242.721 | +18.85 |
| sg13g2_inv_4 | pl_m2_w200_s210_l100 | fall | 204.475 | 242.91 | +18.80 |
| sg13g2_inv_4 | pl_m2_w200_s210_l200 | rise | 304.052 | 343.592 | +13.00 |
| sg13g2_inv_4 | pl_m2_w200_s210_l200 | fall | 304.336 | 343.812 | +12.97 |
| sg13g2_inv_4 | pl_m2_w200_s210_l300 | rise | 407.024 | 447.507 | +9.95 |
| sg13g2_inv_4 | pl_m2_w200_s210_l300 | fall | 407.294 | 447.74 | +9.93 |
| sg13g2_inv_4 | pl_m2_w200_s210_l500 | rise | 622.438 | 664.924 | +6.83 |
| sg13g2_inv_4 | pl_m2_w200_s210_l500 | fall | 622.743 | 665.224 | +6.82 |
| sg13g2_inv_4 | pl_m2_w200_s210_l1000 | rise | 1219.55 | 1267.03 | +3.89 |
| sg13g2_inv_4 | pl_m2_w200_s210_l1000 | fall | 1220.7 | 1268.16 | +3.89 |
| sg13g2_inv_4 | pl_m2_w200_s210_l2000 | rise | 2673.38 | 2731.02 | +2.16 |
| sg13g2_inv_4 | pl_m2_w200_s210_l2000 | fall | 2680.74 | 2738.38 | +2.15 |
