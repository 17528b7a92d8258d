# Compression in mismatch at the cold corners

Written by make mismatch-record: the compression bench on the extracted core, once at each corner (compression_2g, and lg_compression with GLO high) and in 20 fixed-seed mismatch samples at the corner's own supply (compression_crossing_mismatch, whose row in CI holds 1.71 V at ff_cold), in dB.

| row | ss_cold | ff_cold |
|---|---|---|
| compression_2g | 0.7413 | 0.8758 |
| lg_compression | 0.5958 | 0.7283 |
| compression_crossing_mismatch | 0.766 (largest of 20) | 0.9052 (largest of 20) |
