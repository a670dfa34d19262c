# Core current over the mismatch samples

Made by `python3 scripts/mismatch.py` from the startup runs of `signoff run signoff/weilna.toml`,
core, replica, OTA and clamp extracted, bias schematic, tt, 20 samples with the tool's fixed seeds.

| Sample | Core current (uA) | Body (V) |
|---|---|---|
| 1 | 681.5 | 0.180 |
| 2 | 727.0 | 0.192 |
| 3 | 693.8 | 0.187 |
| 4 | 709.4 | 0.145 |
| 5 | 695.0 | 0.172 |
| 6 | 692.6 | 0.161 |
| 7 | 647.6 | 0.164 |
| 8 | 671.3 | 0.156 |
| 9 | 668.4 | 0.146 |
| 10 | 573.8 | 0.090 |
| 11 | 682.7 | 0.160 |
| 12 | 705.0 | 0.145 |
| 13 | 642.4 | 0.170 |
| 14 | 669.9 | 0.125 |
| 15 | 655.8 | 0.125 |
| 16 | 715.9 | 0.211 |
| 17 | 702.2 | 0.147 |
| 18 | 676.9 | 0.135 |
| 19 | 722.1 | 0.153 |
| 20 | 665.3 | 0.151 |

Mean 679.9 uA, sigma 34.6 uA (5.1%), least 573.8 uA, greatest 727.0 uA.
