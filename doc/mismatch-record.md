# Compression in mismatch at the cold corners

Written by make mismatch-record: the compression bench on the extracted core, once at each corner (compression_2g, and lg_compression with GLO high) and in 20 fixed-seed mismatch samples at the corner's own supply (compression_crossing_mismatch, whose row in CI holds 1.71 V at ff_cold), in dB.

| row | ss_cold | ff_cold |
|---|---|---|
| compression_2g | 0.7414 | 0.8759 |
| lg_compression | 0.6124 | 0.793 |
| compression_crossing_mismatch | 0.7651 (largest of 20) | 0.9016 (largest of 20) |
