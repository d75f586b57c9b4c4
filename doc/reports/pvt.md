# PVT sweep of the channel (pre-layout, on the system bench)

Made at commit 07e5647 by `make pvt`.

Written by `make pvt` (necsa/benches/pvt.py); the data is in the .json beside this file. The channel is fed through tap t0 by the bias block (its schematic), the other taps loaded as a channel loads them; the power row carries a quarter of the bias block's current.

- grid: 5 MOS corners (mos_tt, mos_ss, mos_ff, mos_sf, mos_fs) x 5 RES/CAP pairings (res_typ/cap_typ, res_wcs/cap_wcs, res_bcs/cap_bcs, res_wcs/cap_bcs, res_bcs/cap_wcs) x 3 temperatures (-40, 27, 85 C) x 3 supplies (1.08, 1.2, 1.32 V) = 225 points
- run: 65 s on 8 parallel ngspice runs (8 cores), INL on 0.2, 2, 10, 20 fC
- points meeting every binding row: 180 of 225
- detector leakage at the typical point: the gain row holds up to 5 nA

## Worst point of each binding row, on each side

| row | limit | side | worst point | value | verdict |
|---|---|---|---|---|---|
| gain | 20 mV/fC +/-15% | below | ss.bcs-wcs.85C.1.08V | 17.78 | ok |
| gain | 20 mV/fC +/-15% | above | ff.wcs-bcs.-40C.1.32V | 22.76 | ok |
| peaking | 1.5 us +/-20% | below | ff.bcs-bcs.-40C.1.32V | 1.217 | ok |
| peaking | 1.5 us +/-20% | above | ss.wcs-wcs.85C.1.08V | 1.901 | MISS |
| enc | <= 300 e- | above | ff.bcs-wcs.85C.1.08V | 129.1 | ok |
| inl | <= 1 % | above | ff.wcs-bcs.27C.1.08V | 0.09765 | ok |
| dynamic_range | >= 400 | below | ff.bcs-wcs.85C.1.08V | 967 | ok |
| power | <= 0.6 mW | above | ff.bcs-bcs.85C.1.32V | 0.5315 | ok |

Short set for CI (the worst points above, [pvt.short] in spec/channel.toml): ss.bcs-wcs.85C.1.08V, ff.wcs-bcs.-40C.1.32V, ff.bcs-bcs.-40C.1.32V, ss.wcs-wcs.85C.1.08V, ff.bcs-wcs.85C.1.08V, ff.wcs-bcs.27C.1.08V, ff.bcs-bcs.85C.1.32V, ff.wcs-wcs.85C.1.08V

## Misses per row

| row | points missing it |
|---|---|
| gain | 0 of 225 |
| peaking | 45 of 225 |
| enc | 0 of 225 |
| inl | 0 of 225 |
| dynamic_range | 0 of 225 |
| power | 0 of 225 |

## Every miss

| point | row | value | reason |
|---|---|---|---|
| tt.wcs-wcs.-40C.1.08V | peaking | 1.837 | 1.837 us misses 1.5 us +/-20% |
| tt.wcs-wcs.-40C.1.20V | peaking | 1.821 | 1.821 us misses 1.5 us +/-20% |
| tt.wcs-wcs.-40C.1.32V | peaking | 1.808 | 1.808 us misses 1.5 us +/-20% |
| tt.wcs-wcs.27C.1.08V | peaking | 1.862 | 1.862 us misses 1.5 us +/-20% |
| tt.wcs-wcs.27C.1.20V | peaking | 1.845 | 1.845 us misses 1.5 us +/-20% |
| tt.wcs-wcs.27C.1.32V | peaking | 1.832 | 1.832 us misses 1.5 us +/-20% |
| tt.wcs-wcs.85C.1.08V | peaking | 1.89 | 1.89 us misses 1.5 us +/-20% |
| tt.wcs-wcs.85C.1.20V | peaking | 1.873 | 1.873 us misses 1.5 us +/-20% |
| tt.wcs-wcs.85C.1.32V | peaking | 1.859 | 1.859 us misses 1.5 us +/-20% |
| ss.wcs-wcs.-40C.1.08V | peaking | 1.849 | 1.849 us misses 1.5 us +/-20% |
| ss.wcs-wcs.-40C.1.20V | peaking | 1.831 | 1.831 us misses 1.5 us +/-20% |
| ss.wcs-wcs.-40C.1.32V | peaking | 1.817 | 1.817 us misses 1.5 us +/-20% |
| ss.wcs-wcs.27C.1.08V | peaking | 1.873 | 1.873 us misses 1.5 us +/-20% |
| ss.wcs-wcs.27C.1.20V | peaking | 1.854 | 1.854 us misses 1.5 us +/-20% |
| ss.wcs-wcs.27C.1.32V | peaking | 1.839 | 1.839 us misses 1.5 us +/-20% |
| ss.wcs-wcs.85C.1.08V | peaking | 1.901 | 1.901 us misses 1.5 us +/-20% |
| ss.wcs-wcs.85C.1.20V | peaking | 1.882 | 1.882 us misses 1.5 us +/-20% |
| ss.wcs-wcs.85C.1.32V | peaking | 1.866 | 1.866 us misses 1.5 us +/-20% |
| ff.wcs-wcs.-40C.1.08V | peaking | 1.826 | 1.826 us misses 1.5 us +/-20% |
| ff.wcs-wcs.-40C.1.20V | peaking | 1.812 | 1.812 us misses 1.5 us +/-20% |
| ff.wcs-wcs.-40C.1.32V | peaking | 1.801 | 1.801 us misses 1.5 us +/-20% |
| ff.wcs-wcs.27C.1.08V | peaking | 1.851 | 1.851 us misses 1.5 us +/-20% |
| ff.wcs-wcs.27C.1.20V | peaking | 1.836 | 1.836 us misses 1.5 us +/-20% |
| ff.wcs-wcs.27C.1.32V | peaking | 1.824 | 1.824 us misses 1.5 us +/-20% |
| ff.wcs-wcs.85C.1.08V | peaking | 1.88 | 1.88 us misses 1.5 us +/-20% |
| ff.wcs-wcs.85C.1.20V | peaking | 1.864 | 1.864 us misses 1.5 us +/-20% |
| ff.wcs-wcs.85C.1.32V | peaking | 1.852 | 1.852 us misses 1.5 us +/-20% |
| sf.wcs-wcs.-40C.1.08V | peaking | 1.839 | 1.839 us misses 1.5 us +/-20% |
| sf.wcs-wcs.-40C.1.20V | peaking | 1.822 | 1.822 us misses 1.5 us +/-20% |
| sf.wcs-wcs.-40C.1.32V | peaking | 1.809 | 1.809 us misses 1.5 us +/-20% |
| sf.wcs-wcs.27C.1.08V | peaking | 1.863 | 1.863 us misses 1.5 us +/-20% |
| sf.wcs-wcs.27C.1.20V | peaking | 1.846 | 1.846 us misses 1.5 us +/-20% |
| sf.wcs-wcs.27C.1.32V | peaking | 1.832 | 1.832 us misses 1.5 us +/-20% |
| sf.wcs-wcs.85C.1.08V | peaking | 1.891 | 1.891 us misses 1.5 us +/-20% |
| sf.wcs-wcs.85C.1.20V | peaking | 1.873 | 1.873 us misses 1.5 us +/-20% |
| sf.wcs-wcs.85C.1.32V | peaking | 1.859 | 1.859 us misses 1.5 us +/-20% |
| fs.wcs-wcs.-40C.1.08V | peaking | 1.836 | 1.836 us misses 1.5 us +/-20% |
| fs.wcs-wcs.-40C.1.20V | peaking | 1.82 | 1.82 us misses 1.5 us +/-20% |
| fs.wcs-wcs.-40C.1.32V | peaking | 1.807 | 1.807 us misses 1.5 us +/-20% |
| fs.wcs-wcs.27C.1.08V | peaking | 1.86 | 1.86 us misses 1.5 us +/-20% |
| fs.wcs-wcs.27C.1.20V | peaking | 1.844 | 1.844 us misses 1.5 us +/-20% |
| fs.wcs-wcs.27C.1.32V | peaking | 1.831 | 1.831 us misses 1.5 us +/-20% |
| fs.wcs-wcs.85C.1.08V | peaking | 1.889 | 1.889 us misses 1.5 us +/-20% |
| fs.wcs-wcs.85C.1.20V | peaking | 1.872 | 1.872 us misses 1.5 us +/-20% |
| fs.wcs-wcs.85C.1.32V | peaking | 1.858 | 1.858 us misses 1.5 us +/-20% |

## Headroom: the three tightest devices at every point

|V_DS| - |V_DSsat| (PSP vdss) of every MOS but the diode-connected ones; limit 50 mV (doc/adr/0010). Least margin: M1 74 mV at ff.wcs-wcs.85C.1.08V; points below the limit: 0 of 225.

| point | tightest | second | third |
|---|---|---|---|
| tt.typ-typ.-40C.1.08V | M5T 100 mV | M1 204 mV | MI 229 mV |
| tt.typ-typ.-40C.1.20V | M5T 113 mV | M1 212 mV | M4 258 mV |
| tt.typ-typ.-40C.1.32V | M5T 125 mV | M1 220 mV | M4 262 mV |
| tt.typ-typ.27C.1.08V | M5T 110 mV | M1 154 mV | MI 217 mV |
| tt.typ-typ.27C.1.20V | M5T 124 mV | M1 164 mV | M6A 219 mV |
| tt.typ-typ.27C.1.32V | M5T 138 mV | M1 172 mV | M6A 218 mV |
| tt.typ-typ.85C.1.08V | M1 109 mV | M5T 116 mV | M6A 158 mV |
| tt.typ-typ.85C.1.20V | M1 120 mV | M5T 133 mV | M6A 158 mV |
| tt.typ-typ.85C.1.32V | M1 130 mV | M5T 149 mV | M6A 157 mV |
| tt.wcs-wcs.-40C.1.08V | M5T 98 mV | M1 200 mV | MI 241 mV |
| tt.wcs-wcs.-40C.1.20V | M5T 110 mV | M1 209 mV | M4 256 mV |
| tt.wcs-wcs.-40C.1.32V | M5T 122 mV | M1 216 mV | M4 259 mV |
| tt.wcs-wcs.27C.1.08V | M5T 108 mV | M1 150 mV | M6A 219 mV |
| tt.wcs-wcs.27C.1.20V | M5T 122 mV | M1 159 mV | M6A 218 mV |
| tt.wcs-wcs.27C.1.32V | M5T 136 mV | M1 168 mV | M6A 218 mV |
| tt.wcs-wcs.85C.1.08V | M1 104 mV | M5T 115 mV | M6A 158 mV |
| tt.wcs-wcs.85C.1.20V | M1 115 mV | M5T 131 mV | M6A 157 mV |
| tt.wcs-wcs.85C.1.32V | M1 124 mV | M5T 147 mV | M6A 157 mV |
| tt.bcs-bcs.-40C.1.08V | M5T 102 mV | M1 208 mV | MI 216 mV |
| tt.bcs-bcs.-40C.1.20V | M5T 116 mV | M1 216 mV | M4 261 mV |
| tt.bcs-bcs.-40C.1.32V | M5T 128 mV | M1 224 mV | M4 264 mV |
| tt.bcs-bcs.27C.1.08V | M5T 111 mV | M1 159 mV | MI 202 mV |
| tt.bcs-bcs.27C.1.20V | M5T 127 mV | M1 169 mV | M6A 219 mV |
| tt.bcs-bcs.27C.1.32V | M5T 141 mV | M1 178 mV | M6A 218 mV |
| tt.bcs-bcs.85C.1.08V | M1 115 mV | M5T 117 mV | M5B 148 mV |
| tt.bcs-bcs.85C.1.20V | M1 126 mV | M5T 135 mV | M6A 158 mV |
| tt.bcs-bcs.85C.1.32V | M1 136 mV | M5T 152 mV | M6A 157 mV |
| tt.wcs-bcs.-40C.1.08V | M5T 98 mV | M1 200 mV | MI 241 mV |
| tt.wcs-bcs.-40C.1.20V | M5T 110 mV | M1 209 mV | M4 256 mV |
| tt.wcs-bcs.-40C.1.32V | M5T 122 mV | M1 216 mV | M4 259 mV |
| tt.wcs-bcs.27C.1.08V | M5T 108 mV | M1 150 mV | M6A 219 mV |
| tt.wcs-bcs.27C.1.20V | M5T 122 mV | M1 159 mV | M6A 218 mV |
| tt.wcs-bcs.27C.1.32V | M5T 136 mV | M1 168 mV | M6A 218 mV |
| tt.wcs-bcs.85C.1.08V | M1 104 mV | M5T 115 mV | M6A 158 mV |
| tt.wcs-bcs.85C.1.20V | M1 115 mV | M5T 131 mV | M6A 157 mV |
| tt.wcs-bcs.85C.1.32V | M1 124 mV | M5T 147 mV | M6A 157 mV |
| tt.bcs-wcs.-40C.1.08V | M5T 102 mV | M1 208 mV | MI 216 mV |
| tt.bcs-wcs.-40C.1.20V | M5T 116 mV | M1 216 mV | M4 261 mV |
| tt.bcs-wcs.-40C.1.32V | M5T 128 mV | M1 224 mV | M4 264 mV |
| tt.bcs-wcs.27C.1.08V | M5T 111 mV | M1 159 mV | MI 202 mV |
| tt.bcs-wcs.27C.1.20V | M5T 127 mV | M1 169 mV | M6A 219 mV |
| tt.bcs-wcs.27C.1.32V | M5T 141 mV | M1 178 mV | M6A 218 mV |
| tt.bcs-wcs.85C.1.08V | M1 115 mV | M5T 117 mV | M5B 148 mV |
| tt.bcs-wcs.85C.1.20V | M1 126 mV | M5T 135 mV | M6A 158 mV |
| tt.bcs-wcs.85C.1.32V | M1 136 mV | M5T 152 mV | M6A 157 mV |
| ss.typ-typ.-40C.1.08V | M5T 97 mV | MI 173 mV | M1 238 mV |
| ss.typ-typ.-40C.1.20V | M5T 110 mV | M1 247 mV | MI 273 mV |
| ss.typ-typ.-40C.1.32V | M5T 122 mV | M1 255 mV | M4 285 mV |
| ss.typ-typ.27C.1.08V | M5T 106 mV | MI 149 mV | M5B 186 mV |
| ss.typ-typ.27C.1.20V | M5T 121 mV | M1 197 mV | MI 247 mV |
| ss.typ-typ.27C.1.32V | M5T 135 mV | M1 207 mV | M6A 265 mV |
| ss.typ-typ.85C.1.08V | MI 93 mV | M5T 111 mV | M5B 127 mV |
| ss.typ-typ.85C.1.20V | M5T 129 mV | M1 153 mV | MI 189 mV |
| ss.typ-typ.85C.1.32V | M5T 146 mV | M1 164 mV | M6A 204 mV |
| ss.wcs-wcs.-40C.1.08V | M5T 95 mV | MI 186 mV | M1 234 mV |
| ss.wcs-wcs.-40C.1.20V | M5T 108 mV | M1 244 mV | M4 276 mV |
| ss.wcs-wcs.-40C.1.32V | M5T 119 mV | M1 252 mV | M4 281 mV |
| ss.wcs-wcs.27C.1.08V | M5T 104 mV | MI 164 mV | M1 183 mV |
| ss.wcs-wcs.27C.1.20V | M5T 119 mV | M1 193 mV | M4 258 mV |
| ss.wcs-wcs.27C.1.32V | M5T 133 mV | M1 202 mV | M4 263 mV |
| ss.wcs-wcs.85C.1.08V | MI 105 mV | M5T 110 mV | M1 137 mV |
| ss.wcs-wcs.85C.1.20V | M5T 127 mV | M1 148 mV | MI 202 mV |
| ss.wcs-wcs.85C.1.32V | M5T 143 mV | M1 158 mV | M6A 204 mV |
| ss.bcs-bcs.-40C.1.08V | M5T 99 mV | MI 159 mV | M1 241 mV |
| ss.bcs-bcs.-40C.1.20V | M5T 113 mV | M1 251 mV | MI 258 mV |
| ss.bcs-bcs.-40C.1.32V | M5T 125 mV | M1 260 mV | M4 289 mV |
| ss.bcs-bcs.27C.1.08V | M5T 107 mV | MI 133 mV | M5B 170 mV |
| ss.bcs-bcs.27C.1.20V | M5T 123 mV | M1 202 mV | MI 230 mV |
| ss.bcs-bcs.27C.1.32V | M5T 138 mV | M1 212 mV | M6A 265 mV |
| ss.bcs-bcs.85C.1.08V | MI 79 mV | M5B 109 mV | M5T 112 mV |
| ss.bcs-bcs.85C.1.20V | M5T 131 mV | M1 159 mV | MI 174 mV |
| ss.bcs-bcs.85C.1.32V | M5T 148 mV | M1 170 mV | M6A 204 mV |
| ss.wcs-bcs.-40C.1.08V | M5T 95 mV | MI 186 mV | M1 234 mV |
| ss.wcs-bcs.-40C.1.20V | M5T 108 mV | M1 244 mV | M4 276 mV |
| ss.wcs-bcs.-40C.1.32V | M5T 119 mV | M1 252 mV | M4 281 mV |
| ss.wcs-bcs.27C.1.08V | M5T 104 mV | MI 164 mV | M1 183 mV |
| ss.wcs-bcs.27C.1.20V | M5T 119 mV | M1 193 mV | M4 258 mV |
| ss.wcs-bcs.27C.1.32V | M5T 133 mV | M1 202 mV | M4 263 mV |
| ss.wcs-bcs.85C.1.08V | MI 105 mV | M5T 110 mV | M1 137 mV |
| ss.wcs-bcs.85C.1.20V | M5T 127 mV | M1 148 mV | MI 202 mV |
| ss.wcs-bcs.85C.1.32V | M5T 143 mV | M1 158 mV | M6A 204 mV |
| ss.bcs-wcs.-40C.1.08V | M5T 99 mV | MI 159 mV | M1 241 mV |
| ss.bcs-wcs.-40C.1.20V | M5T 113 mV | M1 251 mV | MI 258 mV |
| ss.bcs-wcs.-40C.1.32V | M5T 125 mV | M1 260 mV | M4 289 mV |
| ss.bcs-wcs.27C.1.08V | M5T 107 mV | MI 133 mV | M5B 170 mV |
| ss.bcs-wcs.27C.1.20V | M5T 123 mV | M1 202 mV | MI 230 mV |
| ss.bcs-wcs.27C.1.32V | M5T 138 mV | M1 212 mV | M6A 265 mV |
| ss.bcs-wcs.85C.1.08V | MI 79 mV | M5B 109 mV | M5T 112 mV |
| ss.bcs-wcs.85C.1.20V | M5T 131 mV | M1 159 mV | MI 174 mV |
| ss.bcs-wcs.85C.1.32V | M5T 148 mV | M1 170 mV | M6A 204 mV |
| ff.typ-typ.-40C.1.08V | M5T 103 mV | M1 172 mV | M4 225 mV |
| ff.typ-typ.-40C.1.20V | M5T 115 mV | M1 180 mV | M4 228 mV |
| ff.typ-typ.-40C.1.32V | M5T 126 mV | M1 187 mV | M4 231 mV |
| ff.typ-typ.27C.1.08V | M5T 113 mV | M1 124 mV | M6A 171 mV |
| ff.typ-typ.27C.1.20V | M5T 128 mV | M1 132 mV | M6A 171 mV |
| ff.typ-typ.27C.1.32V | M1 141 mV | M5T 141 mV | M6A 170 mV |
| ff.typ-typ.85C.1.08V | M1 80 mV | M6A 110 mV | M5T 120 mV |
| ff.typ-typ.85C.1.20V | M1 90 mV | M6A 110 mV | M5T 137 mV |
| ff.typ-typ.85C.1.32V | M1 99 mV | M6A 109 mV | M5T 152 mV |
| ff.wcs-wcs.-40C.1.08V | M5T 101 mV | M1 169 mV | M4 224 mV |
| ff.wcs-wcs.-40C.1.20V | M5T 113 mV | M1 177 mV | M4 227 mV |
| ff.wcs-wcs.-40C.1.32V | M5T 124 mV | M1 183 mV | M4 229 mV |
| ff.wcs-wcs.27C.1.08V | M5T 111 mV | M1 119 mV | M6A 171 mV |
| ff.wcs-wcs.27C.1.20V | M5T 125 mV | M1 128 mV | M6A 170 mV |
| ff.wcs-wcs.27C.1.32V | M1 136 mV | M5T 138 mV | M6A 170 mV |
| ff.wcs-wcs.85C.1.08V | M1 74 mV | M6A 110 mV | M5T 119 mV |
| ff.wcs-wcs.85C.1.20V | M1 84 mV | M6A 109 mV | M5T 135 mV |
| ff.wcs-wcs.85C.1.32V | M1 93 mV | M6A 109 mV | M5T 150 mV |
| ff.bcs-bcs.-40C.1.08V | M5T 105 mV | M1 176 mV | M4 227 mV |
| ff.bcs-bcs.-40C.1.20V | M5T 118 mV | M1 184 mV | M4 230 mV |
| ff.bcs-bcs.-40C.1.32V | M5T 130 mV | M1 192 mV | M6A 232 mV |
| ff.bcs-bcs.27C.1.08V | M5T 115 mV | M1 128 mV | M6A 171 mV |
| ff.bcs-bcs.27C.1.20V | M5T 130 mV | M1 138 mV | M6A 171 mV |
| ff.bcs-bcs.27C.1.32V | M5T 144 mV | M1 146 mV | M6A 170 mV |
| ff.bcs-bcs.85C.1.08V | M1 86 mV | M6A 110 mV | M5T 122 mV |
| ff.bcs-bcs.85C.1.20V | M1 96 mV | M6A 110 mV | M5T 139 mV |
| ff.bcs-bcs.85C.1.32V | M1 106 mV | M6A 109 mV | M5T 155 mV |
| ff.wcs-bcs.-40C.1.08V | M5T 101 mV | M1 169 mV | M4 224 mV |
| ff.wcs-bcs.-40C.1.20V | M5T 113 mV | M1 177 mV | M4 227 mV |
| ff.wcs-bcs.-40C.1.32V | M5T 124 mV | M1 183 mV | M4 229 mV |
| ff.wcs-bcs.27C.1.08V | M5T 111 mV | M1 119 mV | M6A 171 mV |
| ff.wcs-bcs.27C.1.20V | M5T 125 mV | M1 128 mV | M6A 170 mV |
| ff.wcs-bcs.27C.1.32V | M1 136 mV | M5T 138 mV | M6A 170 mV |
| ff.wcs-bcs.85C.1.08V | M1 74 mV | M6A 110 mV | M5T 119 mV |
| ff.wcs-bcs.85C.1.20V | M1 84 mV | M6A 109 mV | M5T 135 mV |
| ff.wcs-bcs.85C.1.32V | M1 93 mV | M6A 109 mV | M5T 150 mV |
| ff.bcs-wcs.-40C.1.08V | M5T 105 mV | M1 176 mV | M4 227 mV |
| ff.bcs-wcs.-40C.1.20V | M5T 118 mV | M1 184 mV | M4 230 mV |
| ff.bcs-wcs.-40C.1.32V | M5T 130 mV | M1 192 mV | M6A 232 mV |
| ff.bcs-wcs.27C.1.08V | M5T 115 mV | M1 128 mV | M6A 171 mV |
| ff.bcs-wcs.27C.1.20V | M5T 130 mV | M1 138 mV | M6A 171 mV |
| ff.bcs-wcs.27C.1.32V | M5T 144 mV | M1 146 mV | M6A 170 mV |
| ff.bcs-wcs.85C.1.08V | M1 86 mV | M6A 110 mV | M5T 122 mV |
| ff.bcs-wcs.85C.1.20V | M1 96 mV | M6A 110 mV | M5T 139 mV |
| ff.bcs-wcs.85C.1.32V | M1 106 mV | M6A 109 mV | M5T 155 mV |
| sf.typ-typ.-40C.1.08V | M5T 99 mV | M1 221 mV | MI 225 mV |
| sf.typ-typ.-40C.1.20V | M5T 112 mV | M1 230 mV | M4 244 mV |
| sf.typ-typ.-40C.1.32V | M5T 124 mV | M1 238 mV | M4 247 mV |
| sf.typ-typ.27C.1.08V | M5T 108 mV | M1 170 mV | M6A 196 mV |
| sf.typ-typ.27C.1.20V | M5T 123 mV | M1 180 mV | M6A 196 mV |
| sf.typ-typ.27C.1.32V | M5T 137 mV | M1 190 mV | M6A 195 mV |
| sf.typ-typ.85C.1.08V | M5T 114 mV | M1 126 mV | M6A 135 mV |
| sf.typ-typ.85C.1.20V | M5T 131 mV | M6A 134 mV | M1 137 mV |
| sf.typ-typ.85C.1.32V | M6A 134 mV | M1 147 mV | M5T 148 mV |
| sf.wcs-wcs.-40C.1.08V | M5T 97 mV | M1 217 mV | MI 236 mV |
| sf.wcs-wcs.-40C.1.20V | M5T 109 mV | M1 226 mV | M4 242 mV |
| sf.wcs-wcs.-40C.1.32V | M5T 121 mV | M1 234 mV | M4 245 mV |
| sf.wcs-wcs.27C.1.08V | M5T 106 mV | M1 166 mV | M6A 196 mV |
| sf.wcs-wcs.27C.1.20V | M5T 121 mV | M1 176 mV | M6A 195 mV |
| sf.wcs-wcs.27C.1.32V | M5T 134 mV | M1 185 mV | M6A 195 mV |
| sf.wcs-wcs.85C.1.08V | M5T 113 mV | M1 121 mV | M6A 134 mV |
| sf.wcs-wcs.85C.1.20V | M5T 130 mV | M1 131 mV | M6A 134 mV |
| sf.wcs-wcs.85C.1.32V | M6A 134 mV | M1 141 mV | M5T 145 mV |
| sf.bcs-bcs.-40C.1.08V | M5T 101 mV | MI 213 mV | M1 224 mV |
| sf.bcs-bcs.-40C.1.20V | M5T 114 mV | M1 234 mV | M4 246 mV |
| sf.bcs-bcs.-40C.1.32V | M5T 127 mV | M1 242 mV | M4 249 mV |
| sf.bcs-bcs.27C.1.08V | M5T 109 mV | M1 175 mV | M6A 196 mV |
| sf.bcs-bcs.27C.1.20V | M5T 125 mV | M1 186 mV | M6A 196 mV |
| sf.bcs-bcs.27C.1.32V | M5T 140 mV | M6A 195 mV | M1 195 mV |
| sf.bcs-bcs.85C.1.08V | M5T 115 mV | M1 131 mV | M6A 135 mV |
| sf.bcs-bcs.85C.1.20V | M5T 133 mV | M6A 134 mV | M1 143 mV |
| sf.bcs-bcs.85C.1.32V | M6A 134 mV | M5T 150 mV | M1 153 mV |
| sf.wcs-bcs.-40C.1.08V | M5T 97 mV | M1 217 mV | MI 236 mV |
| sf.wcs-bcs.-40C.1.20V | M5T 109 mV | M1 226 mV | M4 242 mV |
| sf.wcs-bcs.-40C.1.32V | M5T 121 mV | M1 234 mV | M4 245 mV |
| sf.wcs-bcs.27C.1.08V | M5T 106 mV | M1 166 mV | M6A 196 mV |
| sf.wcs-bcs.27C.1.20V | M5T 121 mV | M1 176 mV | M6A 195 mV |
| sf.wcs-bcs.27C.1.32V | M5T 134 mV | M1 185 mV | M6A 195 mV |
| sf.wcs-bcs.85C.1.08V | M5T 113 mV | M1 121 mV | M6A 134 mV |
| sf.wcs-bcs.85C.1.20V | M5T 130 mV | M1 131 mV | M6A 134 mV |
| sf.wcs-bcs.85C.1.32V | M6A 134 mV | M1 141 mV | M5T 145 mV |
| sf.bcs-wcs.-40C.1.08V | M5T 101 mV | MI 213 mV | M1 224 mV |
| sf.bcs-wcs.-40C.1.20V | M5T 114 mV | M1 234 mV | M4 246 mV |
| sf.bcs-wcs.-40C.1.32V | M5T 127 mV | M1 242 mV | M4 249 mV |
| sf.bcs-wcs.27C.1.08V | M5T 109 mV | M1 175 mV | M6A 196 mV |
| sf.bcs-wcs.27C.1.20V | M5T 125 mV | M1 186 mV | M6A 196 mV |
| sf.bcs-wcs.27C.1.32V | M5T 140 mV | M6A 195 mV | M1 195 mV |
| sf.bcs-wcs.85C.1.08V | M5T 115 mV | M1 131 mV | M6A 135 mV |
| sf.bcs-wcs.85C.1.20V | M5T 133 mV | M6A 134 mV | M1 143 mV |
| sf.bcs-wcs.85C.1.32V | M6A 134 mV | M5T 150 mV | M1 153 mV |
| fs.typ-typ.-40C.1.08V | M5T 102 mV | M1 188 mV | MI 232 mV |
| fs.typ-typ.-40C.1.20V | M5T 114 mV | M1 196 mV | M4 274 mV |
| fs.typ-typ.-40C.1.32V | M5T 125 mV | M1 204 mV | M4 277 mV |
| fs.typ-typ.27C.1.08V | M5T 111 mV | M1 139 mV | M5B 199 mV |
| fs.typ-typ.27C.1.20V | M5T 126 mV | M1 148 mV | M6A 241 mV |
| fs.typ-typ.27C.1.32V | M5T 140 mV | M1 157 mV | M6A 241 mV |
| fs.typ-typ.85C.1.08V | M1 95 mV | M5T 118 mV | M5B 140 mV |
| fs.typ-typ.85C.1.20V | M1 105 mV | M5T 135 mV | M6A 180 mV |
| fs.typ-typ.85C.1.32V | M1 114 mV | M5T 151 mV | M6A 180 mV |
| fs.wcs-wcs.-40C.1.08V | M5T 100 mV | M1 185 mV | MI 243 mV |
| fs.wcs-wcs.-40C.1.20V | M5T 111 mV | M1 193 mV | M4 271 mV |
| fs.wcs-wcs.-40C.1.32V | M5T 122 mV | M1 200 mV | M4 274 mV |
| fs.wcs-wcs.27C.1.08V | M5T 109 mV | M1 134 mV | M5B 212 mV |
| fs.wcs-wcs.27C.1.20V | M5T 124 mV | M1 144 mV | M6A 241 mV |
| fs.wcs-wcs.27C.1.32V | M5T 137 mV | M1 152 mV | M6A 241 mV |
| fs.wcs-wcs.85C.1.08V | M1 90 mV | M5T 117 mV | M5B 156 mV |
| fs.wcs-wcs.85C.1.20V | M1 100 mV | M5T 133 mV | M6A 180 mV |
| fs.wcs-wcs.85C.1.32V | M1 109 mV | M5T 148 mV | M6A 180 mV |
| fs.bcs-bcs.-40C.1.08V | M5T 104 mV | M1 192 mV | MI 218 mV |
| fs.bcs-bcs.-40C.1.20V | M5T 117 mV | M1 200 mV | M4 277 mV |
| fs.bcs-bcs.-40C.1.32V | M5T 129 mV | M1 208 mV | M4 280 mV |
| fs.bcs-bcs.27C.1.08V | M5T 113 mV | M1 144 mV | M5B 183 mV |
| fs.bcs-bcs.27C.1.20V | M5T 128 mV | M1 153 mV | M6A 241 mV |
| fs.bcs-bcs.27C.1.32V | M5T 143 mV | M1 162 mV | M6A 241 mV |
| fs.bcs-bcs.85C.1.08V | M1 100 mV | M5T 119 mV | M5B 122 mV |
| fs.bcs-bcs.85C.1.20V | M1 111 mV | M5T 137 mV | M6A 180 mV |
| fs.bcs-bcs.85C.1.32V | M1 121 mV | M5T 153 mV | M6A 180 mV |
| fs.wcs-bcs.-40C.1.08V | M5T 100 mV | M1 185 mV | MI 243 mV |
| fs.wcs-bcs.-40C.1.20V | M5T 111 mV | M1 193 mV | M4 271 mV |
| fs.wcs-bcs.-40C.1.32V | M5T 122 mV | M1 200 mV | M4 274 mV |
| fs.wcs-bcs.27C.1.08V | M5T 109 mV | M1 134 mV | M5B 212 mV |
| fs.wcs-bcs.27C.1.20V | M5T 124 mV | M1 144 mV | M6A 241 mV |
| fs.wcs-bcs.27C.1.32V | M5T 137 mV | M1 152 mV | M6A 241 mV |
| fs.wcs-bcs.85C.1.08V | M1 90 mV | M5T 117 mV | M5B 156 mV |
| fs.wcs-bcs.85C.1.20V | M1 100 mV | M5T 133 mV | M6A 180 mV |
| fs.wcs-bcs.85C.1.32V | M1 109 mV | M5T 148 mV | M6A 180 mV |
| fs.bcs-wcs.-40C.1.08V | M5T 104 mV | M1 192 mV | MI 218 mV |
| fs.bcs-wcs.-40C.1.20V | M5T 117 mV | M1 200 mV | M4 277 mV |
| fs.bcs-wcs.-40C.1.32V | M5T 129 mV | M1 208 mV | M4 280 mV |
| fs.bcs-wcs.27C.1.08V | M5T 113 mV | M1 144 mV | M5B 183 mV |
| fs.bcs-wcs.27C.1.20V | M5T 128 mV | M1 153 mV | M6A 241 mV |
| fs.bcs-wcs.27C.1.32V | M5T 143 mV | M1 162 mV | M6A 241 mV |
| fs.bcs-wcs.85C.1.08V | M1 100 mV | M5T 119 mV | M5B 122 mV |
| fs.bcs-wcs.85C.1.20V | M1 111 mV | M5T 137 mV | M6A 180 mV |
| fs.bcs-wcs.85C.1.32V | M1 121 mV | M5T 153 mV | M6A 180 mV |
