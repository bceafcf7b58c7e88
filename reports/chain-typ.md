# OpenSTA chain of run 20261221-190237_3f25f55e42_run-cornertyp-workers2-cachebuild-cache

Written by `fimra run --corner typ --workers 2 --cache build/cache` (fimra/reports/chain.py). OpenSTA times each chain from the first compared stage's input on sg13g2_stdcell_typ_1p20V_25C.lib, the chain's Verilog and the project's SPEF of its wires, with the input transition that ngspice shows there, and each stage delay runs from a stage's input to the next one's. dmp_ceff_elmore with the max analysis is judged against the ngspice chain of the kit's cell netlists on the full RC netlists, to 10%, and the other calculator and analysis are printed beside. A chain error is the sum of the 5 compared stages on the path whose first compared stage's output has the edge named.

## Errors

Each entry is the worst error of a cell and wire, with the edge and stage that set it.

| cell | structure | dmp_ceff_elmore max stage | dmp_ceff_elmore max chain | dmp_ceff_elmore min stage | dmp_ceff_elmore min chain | arnoldi max stage | arnoldi max chain | arnoldi min stage | arnoldi min chain |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sg13g2_inv_1 | pl_m2_w200_s210_l100 | +5.06% (rise, 5) | +3.56% (rise, chain) | -2.12% (fall, 1) | -0.58% (fall, chain) | +2.69% (rise, 1) | +2.30% (rise, chain) | -1.97% (fall, 5) | -1.64% (fall, chain) |
| sg13g2_inv_1 | pl_m2_w200_s210_l200 | +5.11% (rise, 5) | +4.16% (rise, chain) | +3.49% (rise, 1) | +2.38% (rise, chain) | +5.83% (rise, 5) | +5.05% (rise, chain) | +3.90% (rise, 3) | +3.28% (rise, chain) |
| sg13g2_inv_1 | pl_m2_w200_s210_l300 | +4.46% (rise, 5) | +3.26% (rise, chain) | +3.32% (rise, 1) | +2.07% (rise, chain) | +5.24% (rise, 5) | +4.26% (rise, chain) | +3.92% (rise, 5) | +3.07% (rise, chain) |
| sg13g2_inv_1 | pl_m2_w200_s210_l500 | +4.74% (rise, 5) | +3.30% (rise, chain) | +3.87% (rise, 4) | +2.55% (rise, chain) | +5.82% (rise, 5) | +4.64% (rise, chain) | +5.01% (rise, 5) | +3.90% (rise, chain) |
| sg13g2_inv_1 | pl_m2_w200_s210_l1000 | +5.51% (rise, 5) | +3.57% (rise, chain) | +5.06% (rise, 5) | +3.17% (rise, chain) | +8.32% (rise, 5) | +6.13% (rise, chain) | +7.86% (rise, 5) | +5.72% (rise, chain) |
| sg13g2_inv_4 | pl_m2_w200_s210_l100 | -4.17% (fall, 1) | -0.94% (fall, chain) | -10.51% (fall, 5) | -8.60% (fall, chain) | -4.42% (fall, 1) | +1.09% (rise, chain) | -9.78% (fall, 1) | -7.79% (fall, chain) |
| sg13g2_inv_4 | pl_m2_w200_s210_l200 | -5.07% (fall, 1) | -1.96% (fall, chain) | -9.34% (fall, 5) | -7.93% (fall, chain) | -3.33% (fall, 1) | +0.45% (rise, chain) | -7.73% (fall, 1) | -6.25% (fall, chain) |
| sg13g2_inv_4 | pl_m2_w200_s210_l300 | +3.37% (rise, 5) | +1.34% (rise, chain) | -6.44% (fall, 1) | -4.50% (fall, chain) | +5.49% (rise, 5) | +4.43% (rise, chain) | -3.71% (fall, 1) | -1.56% (fall, chain) |
| sg13g2_inv_4 | pl_m2_w200_s210_l500 | +5.13% (rise, 5) | +3.99% (rise, chain) | +7.96% (rise, 5) | +4.60% (rise, chain) | +14.03% (rise, 5) | +12.17% (rise, chain) | +9.62% (rise, 5) | +8.17% (rise, chain) |
| sg13g2_inv_4 | pl_m2_w200_s210_l1000 | +4.53% (rise, 5) | +2.82% (rise, chain) | +2.42% (rise, 5) | +1.00% (rise, chain) | +15.06% (rise, 5) | +12.72% (rise, chain) | +12.68% (rise, 5) | +10.58% (rise, chain) |
| sg13g2_inv_4 | pl_m2_w200_s210_l2000 | +3.66% (rise, 5) | +1.28% (fall, chain) | -3.20% (rise, 1) | -0.14% (rise, chain) | +18.86% (rise, 5) | +16.25% (fall, chain) | +17.34% (rise, 5) | +14.88% (fall, chain) |

## Worst judged

| cell | length_um | structure | calculator | analysis | stage | edge | sta_ps | ngspice_ps | error_pct | judged |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sg13g2_inv_1 | 1000 | pl_m2_w200_s210_l1000 | dmp_ceff_elmore | max | 5 | rise | 848.074 | 803.792 | +5.509 | yes |
| sg13g2_inv_1 | 200 | pl_m2_w200_s210_l200 | dmp_ceff_elmore | max | chain | rise | 923.665 | 886.754 | +4.163 | yes |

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
| sg13g2_inv_1 | pl_m2_w200_s210_l100 | rise | 508.969 | 530.007 | +4.13 |
| sg13g2_inv_1 | pl_m2_w200_s210_l100 | fall | 509.118 | 530.154 | +4.13 |
| sg13g2_inv_1 | pl_m2_w200_s210_l200 | rise | 887.038 | 908.167 | +2.38 |
| sg13g2_inv_1 | pl_m2_w200_s210_l200 | fall | 886.754 | 907.889 | +2.38 |
| sg13g2_inv_1 | pl_m2_w200_s210_l300 | rise | 1268.09 | 1289.33 | +1.67 |
| sg13g2_inv_1 | pl_m2_w200_s210_l300 | fall | 1267.41 | 1288.65 | +1.68 |
| sg13g2_inv_1 | pl_m2_w200_s210_l500 | rise | 2039.65 | 2061.1 | +1.05 |
| sg13g2_inv_1 | pl_m2_w200_s210_l500 | fall | 2038.18 | 2059.63 | +1.05 |
| sg13g2_inv_1 | pl_m2_w200_s210_l1000 | rise | 4024.55 | 4046.52 | +0.55 |
| sg13g2_inv_1 | pl_m2_w200_s210_l1000 | fall | 4021.57 | 4043.55 | +0.55 |
| sg13g2_inv_4 | pl_m2_w200_s210_l100 | rise | 205.356 | 243.841 | +18.74 |
| sg13g2_inv_4 | pl_m2_w200_s210_l100 | fall | 205.598 | 244.034 | +18.69 |
| sg13g2_inv_4 | pl_m2_w200_s210_l200 | rise | 306.326 | 345.877 | +12.91 |
| sg13g2_inv_4 | pl_m2_w200_s210_l200 | fall | 306.609 | 346.099 | +12.88 |
| sg13g2_inv_4 | pl_m2_w200_s210_l300 | rise | 410.49 | 450.976 | +9.86 |
| sg13g2_inv_4 | pl_m2_w200_s210_l300 | fall | 410.757 | 451.205 | +9.85 |
| sg13g2_inv_4 | pl_m2_w200_s210_l500 | rise | 628.443 | 670.934 | +6.76 |
| sg13g2_inv_4 | pl_m2_w200_s210_l500 | fall | 628.695 | 671.168 | +6.76 |
| sg13g2_inv_4 | pl_m2_w200_s210_l1000 | rise | 1232.49 | 1279.94 | +3.85 |
| sg13g2_inv_4 | pl_m2_w200_s210_l1000 | fall | 1233.6 | 1281.06 | +3.85 |
| sg13g2_inv_4 | pl_m2_w200_s210_l2000 | rise | 2703.23 | 2760.87 | +2.13 |
| sg13g2_inv_4 | pl_m2_w200_s210_l2000 | fall | 2710.67 | 2768.3 | +2.13 |
