# PVT sweep of the channel (pre-layout)

Written by `make pvt` (necsa/benches/pvt.py); the data is in the .json beside this file.

- grid: 5 MOS corners (mos_tt, mos_ss, mos_ff, mos_sf, mos_fs) x 5 RES/CAP pairings (res_typ/cap_typ, res_wcs/cap_wcs, res_bcs/cap_bcs, res_wcs/cap_bcs, res_bcs/cap_wcs) x 3 temperatures (-40, 27, 85 C) x 3 supplies (1.08, 1.2, 1.32 V) = 225 points
- run: 94 s on 7 parallel ngspice runs (8 cores), INL on 0.2, 2, 10, 20 fC
- points meeting every binding row: 195 of 225
- detector leakage at the typical point: the gain row holds up to 5 nA

## Worst point of each binding row, on each side

| row | limit | side | worst point | value | verdict |
|---|---|---|---|---|---|
| gain | 20 mV/fC +/-15% | below | ss.bcs-wcs.85C.1.08V | 17.81 | ok |
| gain | 20 mV/fC +/-15% | above | fs.wcs-bcs.-40C.1.32V | 22.89 | ok |
| peaking | 1.5 us +/-20% | below | fs.bcs-bcs.-40C.1.32V | 1.183 | MISS |
| peaking | 1.5 us +/-20% | above | ss.wcs-wcs.85C.1.08V | 1.838 | MISS |
| enc | <= 300 e- | above | ff.wcs-wcs.85C.1.08V | 265.8 | ok |
| inl | <= 1 % | above | sf.wcs-bcs.85C.1.08V | 0.2823 | ok |
| dynamic_range | >= 400 | below | ff.wcs-wcs.85C.1.08V | 469.6 | ok |
| power | <= 0.6 mW | above | ff.bcs-bcs.85C.1.32V | 0.3596 | ok |

Short set for CI (the worst points above, [pvt.short] in spec/channel.toml): ss.bcs-wcs.85C.1.08V, fs.wcs-bcs.-40C.1.32V, fs.bcs-bcs.-40C.1.32V, ss.wcs-wcs.85C.1.08V, ff.wcs-wcs.85C.1.08V, sf.wcs-bcs.85C.1.08V, ff.bcs-bcs.85C.1.32V, ss.bcs-bcs.85C.1.08V

## Misses per row

| row | points missing it |
|---|---|
| gain | 0 of 225 |
| peaking | 30 of 225 |
| enc | 0 of 225 |
| inl | 0 of 225 |
| dynamic_range | 0 of 225 |
| power | 0 of 225 |

## Every miss

| point | row | value | reason |
|---|---|---|---|
| tt.wcs-wcs.85C.1.08V | peaking | 1.834 | 1.834 us misses 1.5 us +/-20% |
| tt.wcs-wcs.85C.1.20V | peaking | 1.824 | 1.824 us misses 1.5 us +/-20% |
| tt.wcs-wcs.85C.1.32V | peaking | 1.815 | 1.815 us misses 1.5 us +/-20% |
| tt.bcs-bcs.-40C.1.08V | peaking | 1.197 | 1.197 us misses 1.5 us +/-20% |
| tt.bcs-bcs.-40C.1.20V | peaking | 1.19 | 1.19 us misses 1.5 us +/-20% |
| tt.bcs-bcs.-40C.1.32V | peaking | 1.184 | 1.184 us misses 1.5 us +/-20% |
| ss.wcs-wcs.85C.1.08V | peaking | 1.838 | 1.838 us misses 1.5 us +/-20% |
| ss.wcs-wcs.85C.1.20V | peaking | 1.827 | 1.827 us misses 1.5 us +/-20% |
| ss.wcs-wcs.85C.1.32V | peaking | 1.818 | 1.818 us misses 1.5 us +/-20% |
| ss.bcs-bcs.-40C.1.08V | peaking | 1.199 | 1.199 us misses 1.5 us +/-20% |
| ss.bcs-bcs.-40C.1.20V | peaking | 1.191 | 1.191 us misses 1.5 us +/-20% |
| ss.bcs-bcs.-40C.1.32V | peaking | 1.185 | 1.185 us misses 1.5 us +/-20% |
| ff.wcs-wcs.85C.1.08V | peaking | 1.834 | 1.834 us misses 1.5 us +/-20% |
| ff.wcs-wcs.85C.1.20V | peaking | 1.824 | 1.824 us misses 1.5 us +/-20% |
| ff.wcs-wcs.85C.1.32V | peaking | 1.816 | 1.816 us misses 1.5 us +/-20% |
| ff.bcs-bcs.-40C.1.08V | peaking | 1.198 | 1.198 us misses 1.5 us +/-20% |
| ff.bcs-bcs.-40C.1.20V | peaking | 1.192 | 1.192 us misses 1.5 us +/-20% |
| ff.bcs-bcs.-40C.1.32V | peaking | 1.186 | 1.186 us misses 1.5 us +/-20% |
| sf.wcs-wcs.85C.1.08V | peaking | 1.835 | 1.835 us misses 1.5 us +/-20% |
| sf.wcs-wcs.85C.1.20V | peaking | 1.824 | 1.824 us misses 1.5 us +/-20% |
| sf.wcs-wcs.85C.1.32V | peaking | 1.815 | 1.815 us misses 1.5 us +/-20% |
| sf.bcs-bcs.-40C.1.08V | peaking | 1.197 | 1.197 us misses 1.5 us +/-20% |
| sf.bcs-bcs.-40C.1.20V | peaking | 1.19 | 1.19 us misses 1.5 us +/-20% |
| sf.bcs-bcs.-40C.1.32V | peaking | 1.184 | 1.184 us misses 1.5 us +/-20% |
| fs.wcs-wcs.85C.1.08V | peaking | 1.833 | 1.833 us misses 1.5 us +/-20% |
| fs.wcs-wcs.85C.1.20V | peaking | 1.823 | 1.823 us misses 1.5 us +/-20% |
| fs.wcs-wcs.85C.1.32V | peaking | 1.814 | 1.814 us misses 1.5 us +/-20% |
| fs.bcs-bcs.-40C.1.08V | peaking | 1.196 | 1.196 us misses 1.5 us +/-20% |
| fs.bcs-bcs.-40C.1.20V | peaking | 1.189 | 1.189 us misses 1.5 us +/-20% |
| fs.bcs-bcs.-40C.1.32V | peaking | 1.183 | 1.183 us misses 1.5 us +/-20% |

## Headroom: the three tightest devices at every point

|V_DS| - |V_DSsat| (PSP vdss) of every MOS but the diode-connected ones; limit 50 mV (doc/adr/0010). Least margin: MI 66 mV at ss.bcs-bcs.85C.1.08V; points below the limit: 0 of 225.

| point | tightest | second | third |
|---|---|---|---|
| tt.typ-typ.-40C.1.08V | M5T 85 mV | MI 188 mV | M1 219 mV |
| tt.typ-typ.-40C.1.20V | M5T 102 mV | M1 227 mV | M0 237 mV |
| tt.typ-typ.-40C.1.32V | M5T 118 mV | M1 234 mV | M0 241 mV |
| tt.typ-typ.27C.1.08V | M5T 109 mV | M1 166 mV | M0 173 mV |
| tt.typ-typ.27C.1.20V | M5T 129 mV | M1 175 mV | M0 179 mV |
| tt.typ-typ.27C.1.32V | M5T 148 mV | M1 183 mV | M0 184 mV |
| tt.typ-typ.85C.1.08V | M0 117 mV | M1 118 mV | M5T 131 mV |
| tt.typ-typ.85C.1.20V | M0 124 mV | M1 128 mV | M5T 154 mV |
| tt.typ-typ.85C.1.32V | M0 130 mV | M1 136 mV | M5T 177 mV |
| tt.wcs-wcs.-40C.1.08V | M5T 78 mV | MI 199 mV | M1 216 mV |
| tt.wcs-wcs.-40C.1.20V | M5T 94 mV | M1 224 mV | M0 233 mV |
| tt.wcs-wcs.-40C.1.32V | M5T 109 mV | M1 231 mV | M0 238 mV |
| tt.wcs-wcs.27C.1.08V | M5T 100 mV | M1 162 mV | M0 169 mV |
| tt.wcs-wcs.27C.1.20V | M5T 120 mV | M1 171 mV | M0 175 mV |
| tt.wcs-wcs.27C.1.32V | M5T 138 mV | M1 179 mV | M0 180 mV |
| tt.wcs-wcs.85C.1.08V | M0 113 mV | M1 114 mV | M5T 121 mV |
| tt.wcs-wcs.85C.1.20V | M0 119 mV | M1 123 mV | M5T 144 mV |
| tt.wcs-wcs.85C.1.32V | M0 125 mV | M1 132 mV | M5T 165 mV |
| tt.bcs-bcs.-40C.1.08V | M5T 93 mV | MI 176 mV | M1 222 mV |
| tt.bcs-bcs.-40C.1.20V | M5T 111 mV | M1 230 mV | M0 240 mV |
| tt.bcs-bcs.-40C.1.32V | M5T 127 mV | M1 238 mV | M0 245 mV |
| tt.bcs-bcs.27C.1.08V | M5T 118 mV | M1 170 mV | MI 171 mV |
| tt.bcs-bcs.27C.1.20V | M5T 140 mV | M1 179 mV | M0 183 mV |
| tt.bcs-bcs.27C.1.32V | M5T 159 mV | M1 187 mV | M0 189 mV |
| tt.bcs-bcs.85C.1.08V | M0 122 mV | M1 123 mV | M5B 132 mV |
| tt.bcs-bcs.85C.1.20V | M0 129 mV | M1 133 mV | M5T 166 mV |
| tt.bcs-bcs.85C.1.32V | M0 135 mV | M1 142 mV | M5T 189 mV |
| tt.wcs-bcs.-40C.1.08V | M5T 78 mV | MI 199 mV | M1 216 mV |
| tt.wcs-bcs.-40C.1.20V | M5T 94 mV | M1 224 mV | M0 233 mV |
| tt.wcs-bcs.-40C.1.32V | M5T 109 mV | M1 231 mV | M0 238 mV |
| tt.wcs-bcs.27C.1.08V | M5T 100 mV | M1 162 mV | M0 169 mV |
| tt.wcs-bcs.27C.1.20V | M5T 120 mV | M1 171 mV | M0 175 mV |
| tt.wcs-bcs.27C.1.32V | M5T 138 mV | M1 179 mV | M0 180 mV |
| tt.wcs-bcs.85C.1.08V | M0 113 mV | M1 114 mV | M5T 121 mV |
| tt.wcs-bcs.85C.1.20V | M0 119 mV | M1 123 mV | M5T 144 mV |
| tt.wcs-bcs.85C.1.32V | M0 125 mV | M1 132 mV | M5T 165 mV |
| tt.bcs-wcs.-40C.1.08V | M5T 93 mV | MI 176 mV | M1 222 mV |
| tt.bcs-wcs.-40C.1.20V | M5T 111 mV | M1 230 mV | M0 240 mV |
| tt.bcs-wcs.-40C.1.32V | M5T 127 mV | M1 238 mV | M0 245 mV |
| tt.bcs-wcs.27C.1.08V | M5T 118 mV | M1 170 mV | MI 171 mV |
| tt.bcs-wcs.27C.1.20V | M5T 140 mV | M1 179 mV | M0 183 mV |
| tt.bcs-wcs.27C.1.32V | M5T 159 mV | M1 187 mV | M0 189 mV |
| tt.bcs-wcs.85C.1.08V | M0 122 mV | M1 123 mV | M5B 132 mV |
| tt.bcs-wcs.85C.1.20V | M0 129 mV | M1 133 mV | M5T 166 mV |
| tt.bcs-wcs.85C.1.32V | M0 135 mV | M1 142 mV | M5T 189 mV |
| ss.typ-typ.-40C.1.08V | M5T 75 mV | MI 100 mV | M7 185 mV |
| ss.typ-typ.-40C.1.20V | M5T 93 mV | MI 199 mV | M1 265 mV |
| ss.typ-typ.-40C.1.32V | M5T 110 mV | M1 273 mV | M0 286 mV |
| ss.typ-typ.27C.1.08V | MI 95 mV | M5T 98 mV | M5B 162 mV |
| ss.typ-typ.27C.1.20V | M5T 119 mV | MI 190 mV | M1 212 mV |
| ss.typ-typ.27C.1.32V | M5T 139 mV | M1 221 mV | M0 228 mV |
| ss.typ-typ.85C.1.08V | MI 80 mV | M5B 110 mV | M5T 119 mV |
| ss.typ-typ.85C.1.20V | M5T 144 mV | M1 164 mV | M0 168 mV |
| ss.typ-typ.85C.1.32V | M5T 166 mV | M1 174 mV | M0 174 mV |
| ss.wcs-wcs.-40C.1.08V | M5T 68 mV | MI 111 mV | M7 166 mV |
| ss.wcs-wcs.-40C.1.20V | M5T 85 mV | MI 210 mV | M1 262 mV |
| ss.wcs-wcs.-40C.1.32V | M5T 101 mV | M1 270 mV | M0 282 mV |
| ss.wcs-wcs.27C.1.08V | M5T 90 mV | MI 107 mV | M7 153 mV |
| ss.wcs-wcs.27C.1.20V | M5T 110 mV | MI 203 mV | M1 208 mV |
| ss.wcs-wcs.27C.1.32V | M5T 129 mV | M1 217 mV | M0 224 mV |
| ss.wcs-wcs.85C.1.08V | MI 94 mV | M5T 110 mV | M5B 119 mV |
| ss.wcs-wcs.85C.1.20V | M5T 133 mV | M1 160 mV | M0 164 mV |
| ss.wcs-wcs.85C.1.32V | M5T 155 mV | M1 169 mV | M0 170 mV |
| ss.bcs-bcs.-40C.1.08V | M5T 83 mV | MI 89 mV | M3 188 mV |
| ss.bcs-bcs.-40C.1.20V | M5T 102 mV | MI 186 mV | M1 268 mV |
| ss.bcs-bcs.-40C.1.32V | M5T 119 mV | M1 276 mV | MI 285 mV |
| ss.bcs-bcs.27C.1.08V | MI 82 mV | M5T 107 mV | M5B 152 mV |
| ss.bcs-bcs.27C.1.20V | M5T 129 mV | MI 176 mV | M1 216 mV |
| ss.bcs-bcs.27C.1.32V | M5T 150 mV | M1 225 mV | M0 232 mV |
| ss.bcs-bcs.85C.1.08V | MI 66 mV | M5B 98 mV | M5T 130 mV |
| ss.bcs-bcs.85C.1.20V | M5T 155 mV | MI 156 mV | M1 169 mV |
| ss.bcs-bcs.85C.1.32V | M1 179 mV | M5T 179 mV | M0 180 mV |
| ss.wcs-bcs.-40C.1.08V | M5T 68 mV | MI 111 mV | M7 166 mV |
| ss.wcs-bcs.-40C.1.20V | M5T 85 mV | MI 210 mV | M1 262 mV |
| ss.wcs-bcs.-40C.1.32V | M5T 101 mV | M1 270 mV | M0 282 mV |
| ss.wcs-bcs.27C.1.08V | M5T 90 mV | MI 107 mV | M7 153 mV |
| ss.wcs-bcs.27C.1.20V | M5T 110 mV | MI 203 mV | M1 208 mV |
| ss.wcs-bcs.27C.1.32V | M5T 129 mV | M1 217 mV | M0 224 mV |
| ss.wcs-bcs.85C.1.08V | MI 94 mV | M5T 110 mV | M5B 119 mV |
| ss.wcs-bcs.85C.1.20V | M5T 133 mV | M1 160 mV | M0 164 mV |
| ss.wcs-bcs.85C.1.32V | M5T 155 mV | M1 169 mV | M0 170 mV |
| ss.bcs-wcs.-40C.1.08V | M5T 83 mV | MI 89 mV | M3 188 mV |
| ss.bcs-wcs.-40C.1.20V | M5T 102 mV | MI 186 mV | M1 268 mV |
| ss.bcs-wcs.-40C.1.32V | M5T 119 mV | M1 276 mV | MI 285 mV |
| ss.bcs-wcs.27C.1.08V | MI 82 mV | M5T 107 mV | M5B 152 mV |
| ss.bcs-wcs.27C.1.20V | M5T 129 mV | MI 176 mV | M1 216 mV |
| ss.bcs-wcs.27C.1.32V | M5T 150 mV | M1 225 mV | M0 232 mV |
| ss.bcs-wcs.85C.1.08V | MI 66 mV | M5B 98 mV | M5T 130 mV |
| ss.bcs-wcs.85C.1.20V | M5T 155 mV | MI 156 mV | M1 169 mV |
| ss.bcs-wcs.85C.1.32V | M1 179 mV | M5T 179 mV | M0 180 mV |
| ff.typ-typ.-40C.1.08V | M5T 93 mV | M0 184 mV | M1 184 mV |
| ff.typ-typ.-40C.1.20V | M5T 110 mV | M0 189 mV | M1 192 mV |
| ff.typ-typ.-40C.1.32V | M5T 125 mV | M0 193 mV | M1 198 mV |
| ff.typ-typ.27C.1.08V | M5T 118 mV | M0 128 mV | M1 132 mV |
| ff.typ-typ.27C.1.20V | M0 133 mV | M5T 138 mV | M1 140 mV |
| ff.typ-typ.27C.1.32V | M0 138 mV | M1 147 mV | M4 155 mV |
| ff.typ-typ.85C.1.08V | M0 71 mV | M1 85 mV | M5T 142 mV |
| ff.typ-typ.85C.1.20V | M0 77 mV | M1 94 mV | M4 145 mV |
| ff.typ-typ.85C.1.32V | M0 83 mV | M1 102 mV | M4 148 mV |
| ff.wcs-wcs.-40C.1.08V | M5T 86 mV | M0 181 mV | M1 181 mV |
| ff.wcs-wcs.-40C.1.20V | M5T 102 mV | M0 186 mV | M1 188 mV |
| ff.wcs-wcs.-40C.1.32V | M5T 116 mV | M0 190 mV | M1 195 mV |
| ff.wcs-wcs.27C.1.08V | M5T 110 mV | M0 124 mV | M1 128 mV |
| ff.wcs-wcs.27C.1.20V | M5T 128 mV | M0 129 mV | M1 136 mV |
| ff.wcs-wcs.27C.1.32V | M0 134 mV | M1 143 mV | M5T 146 mV |
| ff.wcs-wcs.85C.1.08V | M0 66 mV | M1 80 mV | M5T 132 mV |
| ff.wcs-wcs.85C.1.20V | M0 73 mV | M1 89 mV | M4 146 mV |
| ff.wcs-wcs.85C.1.32V | M0 78 mV | M1 97 mV | M4 149 mV |
| ff.bcs-bcs.-40C.1.08V | M5T 102 mV | M1 187 mV | M0 188 mV |
| ff.bcs-bcs.-40C.1.20V | M5T 118 mV | M0 192 mV | M1 195 mV |
| ff.bcs-bcs.-40C.1.32V | M5T 134 mV | M0 197 mV | M4 201 mV |
| ff.bcs-bcs.27C.1.08V | M5T 128 mV | M0 132 mV | M1 136 mV |
| ff.bcs-bcs.27C.1.20V | M0 138 mV | M1 144 mV | M5T 148 mV |
| ff.bcs-bcs.27C.1.32V | M0 143 mV | M1 152 mV | M4 154 mV |
| ff.bcs-bcs.85C.1.08V | M0 76 mV | M1 90 mV | M4 141 mV |
| ff.bcs-bcs.85C.1.20V | M0 82 mV | M1 99 mV | M4 145 mV |
| ff.bcs-bcs.85C.1.32V | M0 89 mV | M1 107 mV | M4 148 mV |
| ff.wcs-bcs.-40C.1.08V | M5T 86 mV | M0 181 mV | M1 181 mV |
| ff.wcs-bcs.-40C.1.20V | M5T 102 mV | M0 186 mV | M1 188 mV |
| ff.wcs-bcs.-40C.1.32V | M5T 116 mV | M0 190 mV | M1 195 mV |
| ff.wcs-bcs.27C.1.08V | M5T 110 mV | M0 124 mV | M1 128 mV |
| ff.wcs-bcs.27C.1.20V | M5T 128 mV | M0 129 mV | M1 136 mV |
| ff.wcs-bcs.27C.1.32V | M0 134 mV | M1 143 mV | M5T 146 mV |
| ff.wcs-bcs.85C.1.08V | M0 66 mV | M1 80 mV | M5T 132 mV |
| ff.wcs-bcs.85C.1.20V | M0 73 mV | M1 89 mV | M4 146 mV |
| ff.wcs-bcs.85C.1.32V | M0 78 mV | M1 97 mV | M4 149 mV |
| ff.bcs-wcs.-40C.1.08V | M5T 102 mV | M1 187 mV | M0 188 mV |
| ff.bcs-wcs.-40C.1.20V | M5T 118 mV | M0 192 mV | M1 195 mV |
| ff.bcs-wcs.-40C.1.32V | M5T 134 mV | M0 197 mV | M4 201 mV |
| ff.bcs-wcs.27C.1.08V | M5T 128 mV | M0 132 mV | M1 136 mV |
| ff.bcs-wcs.27C.1.20V | M0 138 mV | M1 144 mV | M5T 148 mV |
| ff.bcs-wcs.27C.1.32V | M0 143 mV | M1 152 mV | M4 154 mV |
| ff.bcs-wcs.85C.1.08V | M0 76 mV | M1 90 mV | M4 141 mV |
| ff.bcs-wcs.85C.1.20V | M0 82 mV | M1 99 mV | M4 145 mV |
| ff.bcs-wcs.85C.1.32V | M0 89 mV | M1 107 mV | M4 148 mV |
| sf.typ-typ.-40C.1.08V | M5T 81 mV | MI 186 mV | M7 221 mV |
| sf.typ-typ.-40C.1.20V | M5T 99 mV | M4 242 mV | M1 246 mV |
| sf.typ-typ.-40C.1.32V | M5T 115 mV | M4 245 mV | M1 254 mV |
| sf.typ-typ.27C.1.08V | M5T 105 mV | MI 182 mV | M1 184 mV |
| sf.typ-typ.27C.1.20V | M5T 126 mV | M1 193 mV | M4 197 mV |
| sf.typ-typ.27C.1.32V | M5T 145 mV | M4 200 mV | M1 202 mV |
| sf.typ-typ.85C.1.08V | M5T 127 mV | M1 136 mV | M0 139 mV |
| sf.typ-typ.85C.1.20V | M0 146 mV | M1 146 mV | M5T 151 mV |
| sf.typ-typ.85C.1.32V | M0 152 mV | M1 155 mV | M4 170 mV |
| sf.wcs-wcs.-40C.1.08V | M5T 74 mV | MI 197 mV | M7 204 mV |
| sf.wcs-wcs.-40C.1.20V | M5T 91 mV | M4 242 mV | M1 243 mV |
| sf.wcs-wcs.-40C.1.32V | M5T 106 mV | M4 246 mV | M1 251 mV |
| sf.wcs-wcs.27C.1.08V | M5T 96 mV | M1 180 mV | M7 188 mV |
| sf.wcs-wcs.27C.1.20V | M5T 116 mV | M1 190 mV | M0 196 mV |
| sf.wcs-wcs.27C.1.32V | M5T 135 mV | M1 198 mV | M4 200 mV |
| sf.wcs-wcs.85C.1.08V | M5T 118 mV | M1 131 mV | M0 135 mV |
| sf.wcs-wcs.85C.1.20V | M5T 140 mV | M0 141 mV | M1 142 mV |
| sf.wcs-wcs.85C.1.32V | M0 147 mV | M1 150 mV | M5T 162 mV |
| sf.bcs-bcs.-40C.1.08V | M5T 89 mV | MI 175 mV | M7 236 mV |
| sf.bcs-bcs.-40C.1.20V | M5T 107 mV | M4 242 mV | M1 249 mV |
| sf.bcs-bcs.-40C.1.32V | M5T 124 mV | M4 245 mV | M1 257 mV |
| sf.bcs-bcs.27C.1.08V | M5T 114 mV | MI 169 mV | M1 187 mV |
| sf.bcs-bcs.27C.1.20V | M5T 136 mV | M4 196 mV | M1 197 mV |
| sf.bcs-bcs.27C.1.32V | M5T 156 mV | M4 200 mV | M1 206 mV |
| sf.bcs-bcs.85C.1.08V | M5T 138 mV | M1 140 mV | M0 144 mV |
| sf.bcs-bcs.85C.1.20V | M1 151 mV | M0 151 mV | M5T 163 mV |
| sf.bcs-bcs.85C.1.32V | M0 157 mV | M1 160 mV | M4 169 mV |
| sf.wcs-bcs.-40C.1.08V | M5T 74 mV | MI 197 mV | M7 204 mV |
| sf.wcs-bcs.-40C.1.20V | M5T 91 mV | M4 242 mV | M1 243 mV |
| sf.wcs-bcs.-40C.1.32V | M5T 106 mV | M4 246 mV | M1 251 mV |
| sf.wcs-bcs.27C.1.08V | M5T 96 mV | M1 180 mV | M7 188 mV |
| sf.wcs-bcs.27C.1.20V | M5T 116 mV | M1 190 mV | M0 196 mV |
| sf.wcs-bcs.27C.1.32V | M5T 135 mV | M1 198 mV | M4 200 mV |
| sf.wcs-bcs.85C.1.08V | M5T 118 mV | M1 131 mV | M0 135 mV |
| sf.wcs-bcs.85C.1.20V | M5T 140 mV | M0 141 mV | M1 142 mV |
| sf.wcs-bcs.85C.1.32V | M0 147 mV | M1 150 mV | M5T 162 mV |
| sf.bcs-wcs.-40C.1.08V | M5T 89 mV | MI 175 mV | M7 236 mV |
| sf.bcs-wcs.-40C.1.20V | M5T 107 mV | M4 242 mV | M1 249 mV |
| sf.bcs-wcs.-40C.1.32V | M5T 124 mV | M4 245 mV | M1 257 mV |
| sf.bcs-wcs.27C.1.08V | M5T 114 mV | MI 169 mV | M1 187 mV |
| sf.bcs-wcs.27C.1.20V | M5T 136 mV | M4 196 mV | M1 197 mV |
| sf.bcs-wcs.27C.1.32V | M5T 156 mV | M4 200 mV | M1 206 mV |
| sf.bcs-wcs.85C.1.08V | M5T 138 mV | M1 140 mV | M0 144 mV |
| sf.bcs-wcs.85C.1.20V | M1 151 mV | M0 151 mV | M5T 163 mV |
| sf.bcs-wcs.85C.1.32V | M0 157 mV | M1 160 mV | M4 169 mV |
| fs.typ-typ.-40C.1.08V | M5T 88 mV | MI 191 mV | M1 202 mV |
| fs.typ-typ.-40C.1.20V | M5T 105 mV | M1 209 mV | M0 216 mV |
| fs.typ-typ.-40C.1.32V | M5T 120 mV | M1 216 mV | M0 220 mV |
| fs.typ-typ.27C.1.08V | M5T 112 mV | M1 149 mV | M0 152 mV |
| fs.typ-typ.27C.1.20V | M5T 132 mV | M1 157 mV | M0 158 mV |
| fs.typ-typ.27C.1.32V | M5T 151 mV | M0 163 mV | M1 165 mV |
| fs.typ-typ.85C.1.08V | M0 96 mV | M1 101 mV | M5B 115 mV |
| fs.typ-typ.85C.1.20V | M0 102 mV | M1 111 mV | M5T 158 mV |
| fs.typ-typ.85C.1.32V | M0 108 mV | M1 119 mV | M5T 180 mV |
| fs.wcs-wcs.-40C.1.08V | M5T 81 mV | M1 199 mV | MI 202 mV |
| fs.wcs-wcs.-40C.1.20V | M5T 97 mV | M1 206 mV | M0 212 mV |
| fs.wcs-wcs.-40C.1.32V | M5T 112 mV | M1 213 mV | M0 216 mV |
| fs.wcs-wcs.27C.1.08V | M5T 103 mV | M1 145 mV | M0 148 mV |
| fs.wcs-wcs.27C.1.20V | M5T 123 mV | M1 154 mV | M0 154 mV |
| fs.wcs-wcs.27C.1.32V | M5T 141 mV | M0 159 mV | M1 161 mV |
| fs.wcs-wcs.85C.1.08V | M0 91 mV | M1 97 mV | M5T 125 mV |
| fs.wcs-wcs.85C.1.20V | M0 97 mV | M1 106 mV | M5T 147 mV |
| fs.wcs-wcs.85C.1.32V | M0 103 mV | M1 114 mV | M5T 168 mV |
| fs.bcs-bcs.-40C.1.08V | M5T 96 mV | MI 180 mV | M1 205 mV |
| fs.bcs-bcs.-40C.1.20V | M5T 114 mV | M1 213 mV | M0 219 mV |
| fs.bcs-bcs.-40C.1.32V | M5T 130 mV | M1 220 mV | M0 224 mV |
| fs.bcs-bcs.27C.1.08V | M5T 122 mV | M1 153 mV | M0 157 mV |
| fs.bcs-bcs.27C.1.20V | M5T 142 mV | M1 162 mV | M0 162 mV |
| fs.bcs-bcs.27C.1.32V | M5T 162 mV | M0 168 mV | M1 170 mV |
| fs.bcs-bcs.85C.1.08V | M0 101 mV | M5B 103 mV | M1 106 mV |
| fs.bcs-bcs.85C.1.20V | M0 107 mV | M1 116 mV | M5T 170 mV |
| fs.bcs-bcs.85C.1.32V | M0 114 mV | M1 124 mV | M5T 192 mV |
| fs.wcs-bcs.-40C.1.08V | M5T 81 mV | M1 199 mV | MI 202 mV |
| fs.wcs-bcs.-40C.1.20V | M5T 97 mV | M1 206 mV | M0 212 mV |
| fs.wcs-bcs.-40C.1.32V | M5T 112 mV | M1 213 mV | M0 216 mV |
| fs.wcs-bcs.27C.1.08V | M5T 103 mV | M1 145 mV | M0 148 mV |
| fs.wcs-bcs.27C.1.20V | M5T 123 mV | M1 154 mV | M0 154 mV |
| fs.wcs-bcs.27C.1.32V | M5T 141 mV | M0 159 mV | M1 161 mV |
| fs.wcs-bcs.85C.1.08V | M0 91 mV | M1 97 mV | M5T 125 mV |
| fs.wcs-bcs.85C.1.20V | M0 97 mV | M1 106 mV | M5T 147 mV |
| fs.wcs-bcs.85C.1.32V | M0 103 mV | M1 114 mV | M5T 168 mV |
| fs.bcs-wcs.-40C.1.08V | M5T 96 mV | MI 180 mV | M1 205 mV |
| fs.bcs-wcs.-40C.1.20V | M5T 114 mV | M1 213 mV | M0 219 mV |
| fs.bcs-wcs.-40C.1.32V | M5T 130 mV | M1 220 mV | M0 224 mV |
| fs.bcs-wcs.27C.1.08V | M5T 122 mV | M1 153 mV | M0 157 mV |
| fs.bcs-wcs.27C.1.20V | M5T 142 mV | M1 162 mV | M0 162 mV |
| fs.bcs-wcs.27C.1.32V | M5T 162 mV | M0 168 mV | M1 170 mV |
| fs.bcs-wcs.85C.1.08V | M0 101 mV | M5B 103 mV | M1 106 mV |
| fs.bcs-wcs.85C.1.20V | M0 107 mV | M1 116 mV | M5T 170 mV |
| fs.bcs-wcs.85C.1.32V | M0 114 mV | M1 124 mV | M5T 192 mV |
