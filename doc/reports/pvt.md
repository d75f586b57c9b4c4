# PVT sweep of the channel (pre-layout)

Written by `make pvt` (necsa/benches/pvt.py); the data is in the .json beside this file.

- grid: 5 MOS corners (mos_tt, mos_ss, mos_ff, mos_sf, mos_fs) x 5 RES/CAP pairings (res_typ/cap_typ, res_wcs/cap_wcs, res_bcs/cap_bcs, res_wcs/cap_bcs, res_bcs/cap_wcs) x 3 temperatures (-40, 27, 85 C) x 3 supplies (1.08, 1.2, 1.32 V) = 225 points
- run: 54 s on 8 parallel ngspice runs (8 cores), INL on 0.2, 2, 10, 20 fC
- points meeting every binding row: 142 of 225
- detector leakage at the typical point: the gain row is met at 0.122 nA and missed from 0.127 nA on (bisection, 11 transients)

## Worst point of each binding row, on each side

| row | limit | side | worst point | value | verdict |
|---|---|---|---|---|---|
| gain | 20 mV/fC +/-15% | below | ff.bcs-wcs.85C.1.32V | 5.736 | MISS |
| gain | 20 mV/fC +/-15% | above | ss.wcs-bcs.-40C.1.32V | 24.03 | MISS |
| peaking | 1.5 us +/-20% | below | ff.bcs-bcs.85C.1.32V | 1.129 | MISS |
| peaking | 1.5 us +/-20% | above | ss.wcs-wcs.85C.1.08V | 1.808 | MISS |
| enc | <= 300 e- | above | ff.bcs-bcs.85C.1.32V | 293.7 | ok |
| inl | <= 1 % | above | fs.bcs-bcs.85C.1.32V | 6.787 | MISS |
| dynamic_range | >= 400 | below | ff.bcs-bcs.85C.1.32V | 425 | ok |
| power | <= 0.6 mW | above | ff.bcs-bcs.-40C.1.32V | 0.3103 | ok |

Short set for CI (the worst points above, [pvt.short] in spec/channel.toml): ff.bcs-wcs.85C.1.32V, ss.wcs-bcs.-40C.1.32V, ff.bcs-bcs.85C.1.32V, ss.wcs-wcs.85C.1.08V, fs.bcs-bcs.85C.1.32V, ff.bcs-bcs.-40C.1.32V

## Misses per row

| row | points missing it |
|---|---|
| gain | 70 of 225 |
| peaking | 22 of 225 |
| enc | 0 of 225 |
| inl | 47 of 225 |
| dynamic_range | 0 of 225 |
| power | 0 of 225 |

## Every miss

| point | row | value | reason |
|---|---|---|---|
| tt.typ-typ.85C.1.08V | gain | 16.96 | 16.96 mV/fC misses 20 mV/fC +/-15% |
| tt.typ-typ.85C.1.20V | gain | 15.95 | 15.95 mV/fC misses 20 mV/fC +/-15% |
| tt.typ-typ.85C.1.32V | gain | 14.21 | 14.21 mV/fC misses 20 mV/fC +/-15% |
| tt.wcs-wcs.85C.1.08V | gain | 16.36 | 16.36 mV/fC misses 20 mV/fC +/-15% |
| tt.wcs-wcs.85C.1.20V | gain | 15.76 | 15.76 mV/fC misses 20 mV/fC +/-15% |
| tt.wcs-wcs.85C.1.32V | gain | 14.47 | 14.47 mV/fC misses 20 mV/fC +/-15% |
| tt.bcs-bcs.-40C.1.20V | gain | 23.18 | 23.18 mV/fC misses 20 mV/fC +/-15% |
| tt.bcs-bcs.-40C.1.32V | gain | 23.58 | 23.58 mV/fC misses 20 mV/fC +/-15% |
| tt.bcs-bcs.85C.1.20V | gain | 15.8 | 15.8 mV/fC misses 20 mV/fC +/-15% |
| tt.bcs-bcs.85C.1.32V | gain | 13.6 | 13.6 mV/fC misses 20 mV/fC +/-15% |
| tt.wcs-bcs.-40C.1.20V | gain | 23.5 | 23.5 mV/fC misses 20 mV/fC +/-15% |
| tt.wcs-bcs.-40C.1.32V | gain | 23.9 | 23.9 mV/fC misses 20 mV/fC +/-15% |
| tt.wcs-bcs.85C.1.32V | gain | 16.33 | 16.33 mV/fC misses 20 mV/fC +/-15% |
| tt.bcs-wcs.85C.1.08V | gain | 15.33 | 15.33 mV/fC misses 20 mV/fC +/-15% |
| tt.bcs-wcs.85C.1.20V | gain | 14.07 | 14.07 mV/fC misses 20 mV/fC +/-15% |
| tt.bcs-wcs.85C.1.32V | gain | 12.29 | 12.29 mV/fC misses 20 mV/fC +/-15% |
| ss.wcs-wcs.85C.1.08V | gain | 16.99 | 16.99 mV/fC misses 20 mV/fC +/-15% |
| ss.bcs-bcs.-40C.1.20V | gain | 23.19 | 23.19 mV/fC misses 20 mV/fC +/-15% |
| ss.bcs-bcs.-40C.1.32V | gain | 23.66 | 23.66 mV/fC misses 20 mV/fC +/-15% |
| ss.wcs-bcs.-40C.1.20V | gain | 23.56 | 23.56 mV/fC misses 20 mV/fC +/-15% |
| ss.wcs-bcs.-40C.1.32V | gain | 24.03 | 24.03 mV/fC misses 20 mV/fC +/-15% |
| ss.bcs-wcs.85C.1.08V | gain | 16.49 | 16.49 mV/fC misses 20 mV/fC +/-15% |
| ss.bcs-wcs.85C.1.20V | gain | 16.95 | 16.95 mV/fC misses 20 mV/fC +/-15% |
| ff.typ-typ.85C.1.08V | gain | 8.466 | 8.466 mV/fC misses 20 mV/fC +/-15% |
| ff.typ-typ.85C.1.20V | gain | 7.211 | 7.211 mV/fC misses 20 mV/fC +/-15% |
| ff.typ-typ.85C.1.32V | gain | 6.38 | 6.38 mV/fC misses 20 mV/fC +/-15% |
| ff.wcs-wcs.85C.1.08V | gain | 8.861 | 8.861 mV/fC misses 20 mV/fC +/-15% |
| ff.wcs-wcs.85C.1.20V | gain | 7.608 | 7.608 mV/fC misses 20 mV/fC +/-15% |
| ff.wcs-wcs.85C.1.32V | gain | 6.715 | 6.715 mV/fC misses 20 mV/fC +/-15% |
| ff.bcs-bcs.-40C.1.20V | gain | 23.11 | 23.11 mV/fC misses 20 mV/fC +/-15% |
| ff.bcs-bcs.-40C.1.32V | gain | 23.5 | 23.5 mV/fC misses 20 mV/fC +/-15% |
| ff.bcs-bcs.85C.1.08V | gain | 7.944 | 7.944 mV/fC misses 20 mV/fC +/-15% |
| ff.bcs-bcs.85C.1.20V | gain | 6.749 | 6.749 mV/fC misses 20 mV/fC +/-15% |
| ff.bcs-bcs.85C.1.32V | gain | 6.015 | 6.015 mV/fC misses 20 mV/fC +/-15% |
| ff.wcs-bcs.-40C.1.20V | gain | 23.33 | 23.33 mV/fC misses 20 mV/fC +/-15% |
| ff.wcs-bcs.-40C.1.32V | gain | 23.73 | 23.73 mV/fC misses 20 mV/fC +/-15% |
| ff.wcs-bcs.85C.1.08V | gain | 9.599 | 9.599 mV/fC misses 20 mV/fC +/-15% |
| ff.wcs-bcs.85C.1.20V | gain | 8.136 | 8.136 mV/fC misses 20 mV/fC +/-15% |
| ff.wcs-bcs.85C.1.32V | gain | 7.115 | 7.115 mV/fC misses 20 mV/fC +/-15% |
| ff.bcs-wcs.85C.1.08V | gain | 7.449 | 7.449 mV/fC misses 20 mV/fC +/-15% |
| ff.bcs-wcs.85C.1.20V | gain | 6.395 | 6.395 mV/fC misses 20 mV/fC +/-15% |
| ff.bcs-wcs.85C.1.32V | gain | 5.736 | 5.736 mV/fC misses 20 mV/fC +/-15% |
| sf.wcs-wcs.85C.1.08V | gain | 16.86 | 16.86 mV/fC misses 20 mV/fC +/-15% |
| sf.bcs-bcs.-40C.1.20V | gain | 23.04 | 23.04 mV/fC misses 20 mV/fC +/-15% |
| sf.bcs-bcs.-40C.1.32V | gain | 23.48 | 23.48 mV/fC misses 20 mV/fC +/-15% |
| sf.wcs-bcs.-40C.1.20V | gain | 23.26 | 23.26 mV/fC misses 20 mV/fC +/-15% |
| sf.wcs-bcs.-40C.1.32V | gain | 23.7 | 23.7 mV/fC misses 20 mV/fC +/-15% |
| sf.bcs-wcs.85C.1.08V | gain | 16.38 | 16.38 mV/fC misses 20 mV/fC +/-15% |
| sf.bcs-wcs.85C.1.20V | gain | 16.52 | 16.52 mV/fC misses 20 mV/fC +/-15% |
| sf.bcs-wcs.85C.1.32V | gain | 16 | 16 mV/fC misses 20 mV/fC +/-15% |
| fs.typ-typ.85C.1.08V | gain | 13.27 | 13.27 mV/fC misses 20 mV/fC +/-15% |
| fs.typ-typ.85C.1.20V | gain | 11.33 | 11.33 mV/fC misses 20 mV/fC +/-15% |
| fs.typ-typ.85C.1.32V | gain | 9.569 | 9.569 mV/fC misses 20 mV/fC +/-15% |
| fs.wcs-wcs.85C.1.08V | gain | 13.41 | 13.41 mV/fC misses 20 mV/fC +/-15% |
| fs.wcs-wcs.85C.1.20V | gain | 11.77 | 11.77 mV/fC misses 20 mV/fC +/-15% |
| fs.wcs-wcs.85C.1.32V | gain | 10.14 | 10.14 mV/fC misses 20 mV/fC +/-15% |
| fs.bcs-bcs.-40C.1.20V | gain | 23.26 | 23.26 mV/fC misses 20 mV/fC +/-15% |
| fs.bcs-bcs.-40C.1.32V | gain | 23.65 | 23.65 mV/fC misses 20 mV/fC +/-15% |
| fs.bcs-bcs.85C.1.08V | gain | 12.85 | 12.85 mV/fC misses 20 mV/fC +/-15% |
| fs.bcs-bcs.85C.1.20V | gain | 10.66 | 10.66 mV/fC misses 20 mV/fC +/-15% |
| fs.bcs-bcs.85C.1.32V | gain | 8.859 | 8.859 mV/fC misses 20 mV/fC +/-15% |
| fs.wcs-bcs.-40C.1.08V | gain | 23.11 | 23.11 mV/fC misses 20 mV/fC +/-15% |
| fs.wcs-bcs.-40C.1.20V | gain | 23.64 | 23.64 mV/fC misses 20 mV/fC +/-15% |
| fs.wcs-bcs.-40C.1.32V | gain | 24.02 | 24.02 mV/fC misses 20 mV/fC +/-15% |
| fs.wcs-bcs.85C.1.08V | gain | 15.04 | 15.04 mV/fC misses 20 mV/fC +/-15% |
| fs.wcs-bcs.85C.1.20V | gain | 13.02 | 13.02 mV/fC misses 20 mV/fC +/-15% |
| fs.wcs-bcs.85C.1.32V | gain | 11.04 | 11.04 mV/fC misses 20 mV/fC +/-15% |
| fs.bcs-wcs.85C.1.08V | gain | 11.64 | 11.64 mV/fC misses 20 mV/fC +/-15% |
| fs.bcs-wcs.85C.1.20V | gain | 9.82 | 9.82 mV/fC misses 20 mV/fC +/-15% |
| fs.bcs-wcs.85C.1.32V | gain | 8.28 | 8.28 mV/fC misses 20 mV/fC +/-15% |
| tt.bcs-bcs.-40C.1.08V | peaking | 1.175 | 1.175 us misses 1.5 us +/-20% |
| tt.bcs-bcs.-40C.1.20V | peaking | 1.172 | 1.172 us misses 1.5 us +/-20% |
| tt.bcs-bcs.-40C.1.32V | peaking | 1.17 | 1.17 us misses 1.5 us +/-20% |
| ss.wcs-wcs.85C.1.08V | peaking | 1.808 | 1.808 us misses 1.5 us +/-20% |
| ss.wcs-wcs.85C.1.20V | peaking | 1.801 | 1.801 us misses 1.5 us +/-20% |
| ss.bcs-bcs.-40C.1.08V | peaking | 1.184 | 1.184 us misses 1.5 us +/-20% |
| ss.bcs-bcs.-40C.1.20V | peaking | 1.181 | 1.181 us misses 1.5 us +/-20% |
| ss.bcs-bcs.-40C.1.32V | peaking | 1.178 | 1.178 us misses 1.5 us +/-20% |
| ff.bcs-bcs.-40C.1.08V | peaking | 1.159 | 1.159 us misses 1.5 us +/-20% |
| ff.bcs-bcs.-40C.1.20V | peaking | 1.158 | 1.158 us misses 1.5 us +/-20% |
| ff.bcs-bcs.-40C.1.32V | peaking | 1.158 | 1.158 us misses 1.5 us +/-20% |
| ff.bcs-bcs.85C.1.08V | peaking | 1.144 | 1.144 us misses 1.5 us +/-20% |
| ff.bcs-bcs.85C.1.20V | peaking | 1.135 | 1.135 us misses 1.5 us +/-20% |
| ff.bcs-bcs.85C.1.32V | peaking | 1.129 | 1.129 us misses 1.5 us +/-20% |
| sf.bcs-bcs.-40C.1.08V | peaking | 1.158 | 1.158 us misses 1.5 us +/-20% |
| sf.bcs-bcs.-40C.1.20V | peaking | 1.157 | 1.157 us misses 1.5 us +/-20% |
| sf.bcs-bcs.-40C.1.32V | peaking | 1.156 | 1.156 us misses 1.5 us +/-20% |
| fs.bcs-bcs.-40C.1.08V | peaking | 1.184 | 1.184 us misses 1.5 us +/-20% |
| fs.bcs-bcs.-40C.1.20V | peaking | 1.181 | 1.181 us misses 1.5 us +/-20% |
| fs.bcs-bcs.-40C.1.32V | peaking | 1.178 | 1.178 us misses 1.5 us +/-20% |
| fs.bcs-bcs.85C.1.20V | peaking | 1.186 | 1.186 us misses 1.5 us +/-20% |
| fs.bcs-bcs.85C.1.32V | peaking | 1.167 | 1.167 us misses 1.5 us +/-20% |
| tt.typ-typ.85C.1.20V | inl | 1.092 | 1.092 % misses <= 1 % |
| tt.typ-typ.85C.1.32V | inl | 2.478 | 2.478 % misses <= 1 % |
| tt.wcs-wcs.85C.1.32V | inl | 1.793 | 1.793 % misses <= 1 % |
| tt.bcs-bcs.85C.1.20V | inl | 1.568 | 1.568 % misses <= 1 % |
| tt.bcs-bcs.85C.1.32V | inl | 3.503 | 3.503 % misses <= 1 % |
| tt.wcs-bcs.85C.1.32V | inl | 1.82 | 1.82 % misses <= 1 % |
| tt.bcs-wcs.85C.1.20V | inl | 1.553 | 1.553 % misses <= 1 % |
| tt.bcs-wcs.85C.1.32V | inl | 3.271 | 3.271 % misses <= 1 % |
| ss.typ-typ.-40C.1.08V | inl | 1.889 | 1.889 % misses <= 1 % |
| ss.wcs-wcs.-40C.1.08V | inl | 1.333 | 1.333 % misses <= 1 % |
| ss.bcs-bcs.-40C.1.08V | inl | 2.645 | 2.645 % misses <= 1 % |
| ss.bcs-bcs.27C.1.08V | inl | 1.234 | 1.234 % misses <= 1 % |
| ss.wcs-bcs.-40C.1.08V | inl | 2.684 | 2.684 % misses <= 1 % |
| ss.wcs-bcs.27C.1.08V | inl | 1.318 | 1.318 % misses <= 1 % |
| ss.bcs-wcs.-40C.1.08V | inl | 1.429 | 1.429 % misses <= 1 % |
| ff.typ-typ.85C.1.08V | inl | 6.229 | 6.229 % misses <= 1 % |
| ff.typ-typ.85C.1.20V | inl | 5.722 | 5.722 % misses <= 1 % |
| ff.typ-typ.85C.1.32V | inl | 4.464 | 4.464 % misses <= 1 % |
| ff.wcs-wcs.85C.1.08V | inl | 5.712 | 5.712 % misses <= 1 % |
| ff.wcs-wcs.85C.1.20V | inl | 5.721 | 5.721 % misses <= 1 % |
| ff.wcs-wcs.85C.1.32V | inl | 4.838 | 4.838 % misses <= 1 % |
| ff.bcs-bcs.85C.1.08V | inl | 6.554 | 6.554 % misses <= 1 % |
| ff.bcs-bcs.85C.1.20V | inl | 5.416 | 5.416 % misses <= 1 % |
| ff.bcs-bcs.85C.1.32V | inl | 3.901 | 3.901 % misses <= 1 % |
| ff.wcs-bcs.85C.1.08V | inl | 6.625 | 6.625 % misses <= 1 % |
| ff.wcs-bcs.85C.1.20V | inl | 6.747 | 6.747 % misses <= 1 % |
| ff.wcs-bcs.85C.1.32V | inl | 5.648 | 5.648 % misses <= 1 % |
| ff.bcs-wcs.85C.1.08V | inl | 5.595 | 5.595 % misses <= 1 % |
| ff.bcs-wcs.85C.1.20V | inl | 4.678 | 4.678 % misses <= 1 % |
| ff.bcs-wcs.85C.1.32V | inl | 3.434 | 3.434 % misses <= 1 % |
| sf.bcs-bcs.-40C.1.08V | inl | 1.125 | 1.125 % misses <= 1 % |
| sf.wcs-bcs.-40C.1.08V | inl | 1.033 | 1.033 % misses <= 1 % |
| fs.typ-typ.85C.1.08V | inl | 2.651 | 2.651 % misses <= 1 % |
| fs.typ-typ.85C.1.20V | inl | 4.77 | 4.77 % misses <= 1 % |
| fs.typ-typ.85C.1.32V | inl | 6.17 | 6.17 % misses <= 1 % |
| fs.wcs-wcs.85C.1.08V | inl | 2.068 | 2.068 % misses <= 1 % |
| fs.wcs-wcs.85C.1.20V | inl | 3.84 | 3.84 % misses <= 1 % |
| fs.wcs-wcs.85C.1.32V | inl | 5.359 | 5.359 % misses <= 1 % |
| fs.bcs-bcs.85C.1.08V | inl | 3.491 | 3.491 % misses <= 1 % |
| fs.bcs-bcs.85C.1.20V | inl | 5.865 | 5.865 % misses <= 1 % |
| fs.bcs-bcs.85C.1.32V | inl | 6.787 | 6.787 % misses <= 1 % |
| fs.wcs-bcs.85C.1.08V | inl | 2.021 | 2.021 % misses <= 1 % |
| fs.wcs-bcs.85C.1.20V | inl | 4.152 | 4.152 % misses <= 1 % |
| fs.wcs-bcs.85C.1.32V | inl | 6.135 | 6.135 % misses <= 1 % |
| fs.bcs-wcs.85C.1.08V | inl | 3.295 | 3.295 % misses <= 1 % |
| fs.bcs-wcs.85C.1.20V | inl | 5.143 | 5.143 % misses <= 1 % |
| fs.bcs-wcs.85C.1.32V | inl | 5.755 | 5.755 % misses <= 1 % |
