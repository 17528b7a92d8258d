# Resistance extraction against capacitance only

Written by make rc-record: the extracted core, once with capacitance only (C) and once with wire and contact resistance as well (RC), at the two cold corners.

| row | ss_cold C | ss_cold RC | ff_cold C | ff_cold RC |
|---|---|---|---|---|
| s21_min | 13.18 | 12.25 | 13.96 | 13.02 |
| s11_max | -14.56 | -14.52 | -14.49 | -14.44 |
| s22_max | -15.28 | -15.15 | -15.67 | -15.52 |
| mu_min | 1.158 | 1.156 | 1.163 | 1.16 |
| compression_2g | 0.7754 | 0.7579 | 0.8157 | 0.7567 |
| antiphase_ring | 1.487e-09 | 0.0002169 | 1.348e-09 | 0.000225 |
| cell_stability | 0.1502 | 0.1403 | 0.301 | 0.2752 |
