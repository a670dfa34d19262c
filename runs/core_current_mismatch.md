# Core current over the mismatch samples

Made by `python3 scripts/mismatch.py` from the startup runs of `signoff run signoff/weilna.toml`,
core, replica, OTA and clamp extracted, bias schematic, tt, 20 samples with the tool's fixed seeds.

| Sample | Core current (uA) | Body (V) |
|---|---|---|
| 1 | 700.2 | 0.180 |
| 2 | 730.4 | 0.192 |
| 3 | 707.4 | 0.187 |
| 4 | 713.2 | 0.145 |
| 5 | 694.3 | 0.172 |
| 6 | 692.7 | 0.161 |
| 7 | 643.0 | 0.164 |
| 8 | 686.2 | 0.156 |
| 9 | 655.5 | 0.146 |
| 10 | 584.7 | 0.090 |
| 11 | 685.7 | 0.160 |
| 12 | 704.0 | 0.145 |
| 13 | 643.8 | 0.170 |
| 14 | 659.9 | 0.125 |
| 15 | 639.0 | 0.125 |
| 16 | 709.7 | 0.211 |
| 17 | 700.9 | 0.147 |
| 18 | 697.0 | 0.135 |
| 19 | 723.8 | 0.153 |
| 20 | 677.4 | 0.151 |

Mean 682.4 uA, sigma 35.3 uA (5.2%), least 584.7 uA, greatest 730.4 uA.
