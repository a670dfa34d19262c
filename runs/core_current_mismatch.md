# Core current over the mismatch samples

Made by `python3 scripts/mismatch.py` from the startup runs of `signoff run signoff/weilna.toml`,
core, replica, OTA and clamp extracted, bias schematic, tt, 20 samples with the tool's fixed seeds.

| Sample | Core current (uA) | Body (V) |
|---|---|---|
| 1 | 647.3 | 0.131 |
| 2 | 655.8 | 0.132 |
| 3 | 649.4 | 0.123 |
| 4 | 680.8 | 0.139 |
| 5 | 698.9 | 0.135 |
| 6 | 676.5 | 0.152 |
| 7 | 673.7 | 0.159 |
| 8 | 663.0 | 0.122 |
| 9 | 652.1 | 0.139 |
| 10 | 644.9 | 0.129 |
| 11 | 666.0 | 0.134 |
| 12 | 681.5 | 0.120 |
| 13 | 737.5 | 0.174 |
| 14 | 660.5 | 0.124 |
| 15 | 706.0 | 0.148 |
| 16 | 622.0 | 0.117 |
| 17 | 724.9 | 0.136 |
| 18 | 681.7 | 0.147 |
| 19 | 688.1 | 0.130 |
| 20 | 657.5 | 0.112 |

Mean 673.4 uA, sigma 28.0 uA (4.2%), least 622.0 uA, greatest 737.5 uA.
