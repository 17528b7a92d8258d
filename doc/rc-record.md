# Resistance extraction against capacitance only

Written by make rc-record: the extracted core, once with capacitance only (C) and once with wire and contact resistance as well (RC), at the two cold corners.

| row | ss_cold C | ss_cold RC | ff_cold C | ff_cold RC |
|---|---|---|---|---|
| s21_min | 13.05 | 12 | 14.03 | 12.97 |
| s11_max | -14.51 | -14.44 | -14.44 | -14.36 |
| s22_max | -15.35 | -15.12 | -15.58 | -15.32 |
| mu_min | 1.157 | 1.154 | 1.159 | 1.156 |
| compression_2g | 0.7414 | 0.7039 | 0.8759 | 0.7612 |
| antiphase_ring | 2.434e-10 | 0.0004241 | 2.887e-10 | 0.0004072 |
| cell_stability | 0.1433 | 0.1315 | 0.2333 | 0.2079 |
| lg_s11 | -14.56 | -14.47 | -14.5 | -14.41 |
| lg_s22 | -14.3 | -15.26 | -13.03 | -14.09 |
| lg_mu | 1.21 | 1.2 | 1.224 | 1.213 |
| lg_compression | 0.6124 | 0.4849 | 0.793 | 0.6093 |
| lg_antiphase_ring | 5.721e-08 | 0.00158 | 6.261e-08 | 0.001821 |
| lg_cell_stability | 1.637 | 1.434 | 2.069 | 1.828 |
