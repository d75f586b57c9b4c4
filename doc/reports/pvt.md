# PVT sweep of the channel (pre-layout)

Written by `make pvt` (necsa/benches/pvt.py); the data is in the .json beside this file.

- grid: 5 MOS corners (mos_tt, mos_ss, mos_ff, mos_sf, mos_fs) x 5 RES/CAP pairings (res_typ/cap_typ, res_wcs/cap_wcs, res_bcs/cap_bcs, res_wcs/cap_bcs, res_bcs/cap_wcs) x 3 temperatures (-40, 27, 85 C) x 3 supplies (1.08, 1.2, 1.32 V) = 225 points
- run: 94 s on 7 parallel ngspice runs (8 cores), INL on 0.2, 2, 10, 20 fC
- points meeting every binding row: 195 of 225
- detector leakage at the typical point: the gain row holds up to 5 nA

## Worst point of each binding row, on each side

| row | limit | side | worst point | value | verdict |
|---|---|---|---|---|---|
| gain | 20 mV/fC +/-15% | below | sf.bcs-wcs.85C.1.08V | 17.73 | ok |
| gain | 20 mV/fC +/-15% | above | fs.wcs-bcs.-40C.1.32V | 22.85 | ok |
| peaking | 1.5 us +/-20% | below | fs.bcs-bcs.-40C.1.32V | 1.184 | MISS |
| peaking | 1.5 us +/-20% | above | ss.wcs-wcs.85C.1.08V | 1.839 | MISS |
| enc | <= 300 e- | above | ff.wcs-wcs.85C.1.08V | 265.6 | ok |
| inl | <= 1 % | above | sf.wcs-bcs.85C.1.08V | 0.5913 | ok |
| dynamic_range | >= 400 | below | ff.wcs-wcs.85C.1.08V | 469.9 | ok |
| power | <= 0.6 mW | above | ff.bcs-bcs.85C.1.32V | 0.3561 | ok |

Short set for CI (the worst points above, [pvt.short] in spec/channel.toml): sf.bcs-wcs.85C.1.08V, fs.wcs-bcs.-40C.1.32V, fs.bcs-bcs.-40C.1.32V, ss.wcs-wcs.85C.1.08V, ff.wcs-wcs.85C.1.08V, sf.wcs-bcs.85C.1.08V, ff.bcs-bcs.85C.1.32V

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
| tt.wcs-wcs.85C.1.08V | peaking | 1.835 | 1.835 us misses 1.5 us +/-20% |
| tt.wcs-wcs.85C.1.20V | peaking | 1.825 | 1.825 us misses 1.5 us +/-20% |
| tt.wcs-wcs.85C.1.32V | peaking | 1.816 | 1.816 us misses 1.5 us +/-20% |
| tt.bcs-bcs.-40C.1.08V | peaking | 1.197 | 1.197 us misses 1.5 us +/-20% |
| tt.bcs-bcs.-40C.1.20V | peaking | 1.19 | 1.19 us misses 1.5 us +/-20% |
| tt.bcs-bcs.-40C.1.32V | peaking | 1.185 | 1.185 us misses 1.5 us +/-20% |
| ss.wcs-wcs.85C.1.08V | peaking | 1.839 | 1.839 us misses 1.5 us +/-20% |
| ss.wcs-wcs.85C.1.20V | peaking | 1.828 | 1.828 us misses 1.5 us +/-20% |
| ss.wcs-wcs.85C.1.32V | peaking | 1.819 | 1.819 us misses 1.5 us +/-20% |
| ss.bcs-bcs.-40C.1.08V | peaking | 1.199 | 1.199 us misses 1.5 us +/-20% |
| ss.bcs-bcs.-40C.1.20V | peaking | 1.192 | 1.192 us misses 1.5 us +/-20% |
| ss.bcs-bcs.-40C.1.32V | peaking | 1.186 | 1.186 us misses 1.5 us +/-20% |
| ff.wcs-wcs.85C.1.08V | peaking | 1.836 | 1.836 us misses 1.5 us +/-20% |
| ff.wcs-wcs.85C.1.20V | peaking | 1.826 | 1.826 us misses 1.5 us +/-20% |
| ff.wcs-wcs.85C.1.32V | peaking | 1.818 | 1.818 us misses 1.5 us +/-20% |
| ff.bcs-bcs.-40C.1.08V | peaking | 1.199 | 1.199 us misses 1.5 us +/-20% |
| ff.bcs-bcs.-40C.1.20V | peaking | 1.193 | 1.193 us misses 1.5 us +/-20% |
| ff.bcs-bcs.-40C.1.32V | peaking | 1.187 | 1.187 us misses 1.5 us +/-20% |
| sf.wcs-wcs.85C.1.08V | peaking | 1.836 | 1.836 us misses 1.5 us +/-20% |
| sf.wcs-wcs.85C.1.20V | peaking | 1.826 | 1.826 us misses 1.5 us +/-20% |
| sf.wcs-wcs.85C.1.32V | peaking | 1.817 | 1.817 us misses 1.5 us +/-20% |
| sf.bcs-bcs.-40C.1.08V | peaking | 1.198 | 1.198 us misses 1.5 us +/-20% |
| sf.bcs-bcs.-40C.1.20V | peaking | 1.191 | 1.191 us misses 1.5 us +/-20% |
| sf.bcs-bcs.-40C.1.32V | peaking | 1.185 | 1.185 us misses 1.5 us +/-20% |
| fs.wcs-wcs.85C.1.08V | peaking | 1.835 | 1.835 us misses 1.5 us +/-20% |
| fs.wcs-wcs.85C.1.20V | peaking | 1.825 | 1.825 us misses 1.5 us +/-20% |
| fs.wcs-wcs.85C.1.32V | peaking | 1.816 | 1.816 us misses 1.5 us +/-20% |
| fs.bcs-bcs.-40C.1.08V | peaking | 1.197 | 1.197 us misses 1.5 us +/-20% |
| fs.bcs-bcs.-40C.1.20V | peaking | 1.19 | 1.19 us misses 1.5 us +/-20% |
| fs.bcs-bcs.-40C.1.32V | peaking | 1.184 | 1.184 us misses 1.5 us +/-20% |

## Headroom: the three tightest devices at every point

|V_DS| - |V_DSsat| (PSP vdss) of every MOS but the diode-connected ones; limit 50 mV (doc/adr/0010). Least margin: M0 66 mV at ff.wcs-wcs.85C.1.08V; points below the limit: 0 of 225.

| point | tightest | second | third |
|---|---|---|---|
| tt.typ-typ.-40C.1.08V | M5T 89 mV | MI 179 mV | M7 219 mV |
| tt.typ-typ.-40C.1.20V | M5T 108 mV | M1 227 mV | M4 234 mV |
| tt.typ-typ.-40C.1.32V | M5T 126 mV | M1 234 mV | M4 237 mV |
| tt.typ-typ.27C.1.08V | M5T 111 mV | M1 166 mV | M0 173 mV |
| tt.typ-typ.27C.1.20V | M5T 134 mV | M1 175 mV | M0 179 mV |
| tt.typ-typ.27C.1.32V | M5T 155 mV | M1 183 mV | M0 184 mV |
| tt.typ-typ.85C.1.08V | M0 117 mV | M1 118 mV | M5T 131 mV |
| tt.typ-typ.85C.1.20V | M0 124 mV | M1 128 mV | M4 152 mV |
| tt.typ-typ.85C.1.32V | M0 130 mV | M1 137 mV | M4 155 mV |
| tt.wcs-wcs.-40C.1.08V | M5T 81 mV | MI 191 mV | M7 204 mV |
| tt.wcs-wcs.-40C.1.20V | M5T 100 mV | M1 224 mV | M0 233 mV |
| tt.wcs-wcs.-40C.1.32V | M5T 117 mV | M1 231 mV | M4 237 mV |
| tt.wcs-wcs.27C.1.08V | M5T 102 mV | M1 162 mV | M0 169 mV |
| tt.wcs-wcs.27C.1.20V | M5T 124 mV | M1 171 mV | M0 175 mV |
| tt.wcs-wcs.27C.1.32V | M5T 144 mV | M1 179 mV | M0 180 mV |
| tt.wcs-wcs.85C.1.08V | M0 113 mV | M1 114 mV | M5T 121 mV |
| tt.wcs-wcs.85C.1.20V | M0 119 mV | M1 123 mV | M5T 146 mV |
| tt.wcs-wcs.85C.1.32V | M0 125 mV | M1 132 mV | M4 156 mV |
| tt.bcs-bcs.-40C.1.08V | M5T 98 mV | MI 167 mV | M1 222 mV |
| tt.bcs-bcs.-40C.1.20V | M5T 118 mV | M1 230 mV | M4 234 mV |
| tt.bcs-bcs.-40C.1.32V | M5T 136 mV | M4 237 mV | M1 238 mV |
| tt.bcs-bcs.27C.1.08V | M5T 121 mV | MI 163 mV | M1 170 mV |
| tt.bcs-bcs.27C.1.20V | M5T 145 mV | M1 179 mV | M4 181 mV |
| tt.bcs-bcs.27C.1.32V | M5T 167 mV | M4 184 mV | M1 187 mV |
| tt.bcs-bcs.85C.1.08V | M0 122 mV | M1 123 mV | M5B 129 mV |
| tt.bcs-bcs.85C.1.20V | M0 129 mV | M1 133 mV | M4 152 mV |
| tt.bcs-bcs.85C.1.32V | M0 135 mV | M1 142 mV | M4 154 mV |
| tt.wcs-bcs.-40C.1.08V | M5T 81 mV | MI 191 mV | M7 204 mV |
| tt.wcs-bcs.-40C.1.20V | M5T 100 mV | M1 224 mV | M0 233 mV |
| tt.wcs-bcs.-40C.1.32V | M5T 117 mV | M1 231 mV | M4 237 mV |
| tt.wcs-bcs.27C.1.08V | M5T 102 mV | M1 162 mV | M0 169 mV |
| tt.wcs-bcs.27C.1.20V | M5T 124 mV | M1 171 mV | M0 175 mV |
| tt.wcs-bcs.27C.1.32V | M5T 144 mV | M1 179 mV | M0 180 mV |
| tt.wcs-bcs.85C.1.08V | M0 113 mV | M1 114 mV | M5T 121 mV |
| tt.wcs-bcs.85C.1.20V | M0 119 mV | M1 123 mV | M5T 146 mV |
| tt.wcs-bcs.85C.1.32V | M0 125 mV | M1 132 mV | M4 156 mV |
| tt.bcs-wcs.-40C.1.08V | M5T 98 mV | MI 167 mV | M1 222 mV |
| tt.bcs-wcs.-40C.1.20V | M5T 118 mV | M1 230 mV | M4 234 mV |
| tt.bcs-wcs.-40C.1.32V | M5T 136 mV | M4 237 mV | M1 238 mV |
| tt.bcs-wcs.27C.1.08V | M5T 121 mV | MI 163 mV | M1 170 mV |
| tt.bcs-wcs.27C.1.20V | M5T 145 mV | M1 179 mV | M4 181 mV |
| tt.bcs-wcs.27C.1.32V | M5T 167 mV | M4 184 mV | M1 187 mV |
| tt.bcs-wcs.85C.1.08V | M0 122 mV | M1 123 mV | M5B 129 mV |
| tt.bcs-wcs.85C.1.20V | M0 129 mV | M1 133 mV | M4 152 mV |
| tt.bcs-wcs.85C.1.32V | M0 135 mV | M1 142 mV | M4 154 mV |
| ss.typ-typ.-40C.1.08V | M5T 80 mV | MI 98 mV | M7 152 mV |
| ss.typ-typ.-40C.1.20V | M5T 100 mV | MI 194 mV | M7 252 mV |
| ss.typ-typ.-40C.1.32V | M5T 118 mV | M1 273 mV | M0 286 mV |
| ss.typ-typ.27C.1.08V | MI 95 mV | M5T 100 mV | M7 132 mV |
| ss.typ-typ.27C.1.20V | M5T 124 mV | MI 187 mV | M1 212 mV |
| ss.typ-typ.27C.1.32V | M5T 146 mV | M1 221 mV | M0 228 mV |
| ss.typ-typ.85C.1.08V | MI 83 mV | M5B 108 mV | M7 111 mV |
| ss.typ-typ.85C.1.20V | M5T 146 mV | M1 164 mV | M0 168 mV |
| ss.typ-typ.85C.1.32V | M5T 172 mV | M1 174 mV | M0 174 mV |
| ss.wcs-wcs.-40C.1.08V | M5T 72 mV | MI 109 mV | M7 134 mV |
| ss.wcs-wcs.-40C.1.20V | M5T 91 mV | MI 206 mV | M7 235 mV |
| ss.wcs-wcs.-40C.1.32V | M5T 109 mV | M1 270 mV | M0 282 mV |
| ss.wcs-wcs.27C.1.08V | M5T 91 mV | MI 107 mV | M7 116 mV |
| ss.wcs-wcs.27C.1.20V | M5T 114 mV | MI 201 mV | M1 208 mV |
| ss.wcs-wcs.27C.1.32V | M5T 135 mV | M1 217 mV | M0 224 mV |
| ss.wcs-wcs.85C.1.08V | MI 97 mV | M7 98 mV | M5T 109 mV |
| ss.wcs-wcs.85C.1.20V | M5T 136 mV | M1 160 mV | M0 163 mV |
| ss.wcs-wcs.85C.1.32V | M5T 160 mV | M1 169 mV | M0 170 mV |
| ss.bcs-bcs.-40C.1.08V | MI 85 mV | M5T 88 mV | M7 169 mV |
| ss.bcs-bcs.-40C.1.20V | M5T 109 mV | MI 181 mV | M1 268 mV |
| ss.bcs-bcs.-40C.1.32V | M5T 128 mV | M1 276 mV | MI 278 mV |
| ss.bcs-bcs.27C.1.08V | MI 81 mV | M5T 110 mV | M7 146 mV |
| ss.bcs-bcs.27C.1.20V | M5T 135 mV | MI 172 mV | M1 216 mV |
| ss.bcs-bcs.27C.1.32V | M5T 158 mV | M1 225 mV | M0 232 mV |
| ss.bcs-bcs.85C.1.08V | MI 68 mV | M5B 96 mV | M7 123 mV |
| ss.bcs-bcs.85C.1.20V | MI 156 mV | M5T 159 mV | M1 169 mV |
| ss.bcs-bcs.85C.1.32V | M1 179 mV | M0 180 mV | M5T 186 mV |
| ss.wcs-bcs.-40C.1.08V | M5T 72 mV | MI 109 mV | M7 134 mV |
| ss.wcs-bcs.-40C.1.20V | M5T 91 mV | MI 206 mV | M7 235 mV |
| ss.wcs-bcs.-40C.1.32V | M5T 109 mV | M1 270 mV | M0 282 mV |
| ss.wcs-bcs.27C.1.08V | M5T 91 mV | MI 107 mV | M7 116 mV |
| ss.wcs-bcs.27C.1.20V | M5T 114 mV | MI 201 mV | M1 208 mV |
| ss.wcs-bcs.27C.1.32V | M5T 135 mV | M1 217 mV | M0 224 mV |
| ss.wcs-bcs.85C.1.08V | MI 97 mV | M7 98 mV | M5T 109 mV |
| ss.wcs-bcs.85C.1.20V | M5T 136 mV | M1 160 mV | M0 163 mV |
| ss.wcs-bcs.85C.1.32V | M5T 160 mV | M1 169 mV | M0 170 mV |
| ss.bcs-wcs.-40C.1.08V | MI 85 mV | M5T 88 mV | M7 169 mV |
| ss.bcs-wcs.-40C.1.20V | M5T 109 mV | MI 181 mV | M1 268 mV |
| ss.bcs-wcs.-40C.1.32V | M5T 128 mV | M1 276 mV | MI 278 mV |
| ss.bcs-wcs.27C.1.08V | MI 81 mV | M5T 110 mV | M7 146 mV |
| ss.bcs-wcs.27C.1.20V | M5T 135 mV | MI 172 mV | M1 216 mV |
| ss.bcs-wcs.27C.1.32V | M5T 158 mV | M1 225 mV | M0 232 mV |
| ss.bcs-wcs.85C.1.08V | MI 68 mV | M5B 96 mV | M7 123 mV |
| ss.bcs-wcs.85C.1.20V | MI 156 mV | M5T 159 mV | M1 169 mV |
| ss.bcs-wcs.85C.1.32V | M1 179 mV | M0 180 mV | M5T 186 mV |
| ff.typ-typ.-40C.1.08V | M5T 97 mV | M4 182 mV | M0 184 mV |
| ff.typ-typ.-40C.1.20V | M5T 116 mV | M4 184 mV | M0 189 mV |
| ff.typ-typ.-40C.1.32V | M5T 133 mV | M4 187 mV | M0 193 mV |
| ff.typ-typ.27C.1.08V | M5T 120 mV | M0 128 mV | M4 128 mV |
| ff.typ-typ.27C.1.20V | M4 131 mV | M0 133 mV | M1 140 mV |
| ff.typ-typ.27C.1.32V | M4 134 mV | M0 138 mV | M1 147 mV |
| ff.typ-typ.85C.1.08V | M0 71 mV | M1 85 mV | M4 110 mV |
| ff.typ-typ.85C.1.20V | M0 77 mV | M1 94 mV | M4 113 mV |
| ff.typ-typ.85C.1.32V | M0 83 mV | M1 102 mV | M4 116 mV |
| ff.wcs-wcs.-40C.1.08V | M5T 90 mV | M0 181 mV | M1 181 mV |
| ff.wcs-wcs.-40C.1.20V | M5T 107 mV | M4 185 mV | M0 186 mV |
| ff.wcs-wcs.-40C.1.32V | M5T 124 mV | M4 187 mV | M0 190 mV |
| ff.wcs-wcs.27C.1.08V | M5T 111 mV | M0 124 mV | M1 128 mV |
| ff.wcs-wcs.27C.1.20V | M0 129 mV | M4 131 mV | M5T 132 mV |
| ff.wcs-wcs.27C.1.32V | M4 134 mV | M0 134 mV | M1 143 mV |
| ff.wcs-wcs.85C.1.08V | M0 66 mV | M1 80 mV | M4 110 mV |
| ff.wcs-wcs.85C.1.20V | M0 73 mV | M1 89 mV | M4 113 mV |
| ff.wcs-wcs.85C.1.32V | M0 78 mV | M1 97 mV | M4 116 mV |
| ff.bcs-bcs.-40C.1.08V | M5T 106 mV | M4 182 mV | M1 187 mV |
| ff.bcs-bcs.-40C.1.20V | M5T 126 mV | M4 184 mV | M0 192 mV |
| ff.bcs-bcs.-40C.1.32V | M5T 143 mV | M4 187 mV | M0 197 mV |
| ff.bcs-bcs.27C.1.08V | M4 128 mV | M5T 131 mV | M0 132 mV |
| ff.bcs-bcs.27C.1.20V | M4 131 mV | M0 138 mV | M1 144 mV |
| ff.bcs-bcs.27C.1.32V | M4 134 mV | M0 143 mV | M1 152 mV |
| ff.bcs-bcs.85C.1.08V | M0 76 mV | M1 90 mV | M4 110 mV |
| ff.bcs-bcs.85C.1.20V | M0 82 mV | M1 99 mV | M4 113 mV |
| ff.bcs-bcs.85C.1.32V | M0 89 mV | M1 107 mV | M4 115 mV |
| ff.wcs-bcs.-40C.1.08V | M5T 90 mV | M0 181 mV | M1 181 mV |
| ff.wcs-bcs.-40C.1.20V | M5T 107 mV | M4 185 mV | M0 186 mV |
| ff.wcs-bcs.-40C.1.32V | M5T 124 mV | M4 187 mV | M0 190 mV |
| ff.wcs-bcs.27C.1.08V | M5T 111 mV | M0 124 mV | M1 128 mV |
| ff.wcs-bcs.27C.1.20V | M0 129 mV | M4 131 mV | M5T 132 mV |
| ff.wcs-bcs.27C.1.32V | M4 134 mV | M0 134 mV | M1 143 mV |
| ff.wcs-bcs.85C.1.08V | M0 66 mV | M1 80 mV | M4 110 mV |
| ff.wcs-bcs.85C.1.20V | M0 73 mV | M1 89 mV | M4 113 mV |
| ff.wcs-bcs.85C.1.32V | M0 78 mV | M1 97 mV | M4 116 mV |
| ff.bcs-wcs.-40C.1.08V | M5T 106 mV | M4 182 mV | M1 187 mV |
| ff.bcs-wcs.-40C.1.20V | M5T 126 mV | M4 184 mV | M0 192 mV |
| ff.bcs-wcs.-40C.1.32V | M5T 143 mV | M4 187 mV | M0 197 mV |
| ff.bcs-wcs.27C.1.08V | M4 128 mV | M5T 131 mV | M0 132 mV |
| ff.bcs-wcs.27C.1.20V | M4 131 mV | M0 138 mV | M1 144 mV |
| ff.bcs-wcs.27C.1.32V | M4 134 mV | M0 143 mV | M1 152 mV |
| ff.bcs-wcs.85C.1.08V | M0 76 mV | M1 90 mV | M4 110 mV |
| ff.bcs-wcs.85C.1.20V | M0 82 mV | M1 99 mV | M4 113 mV |
| ff.bcs-wcs.85C.1.32V | M0 89 mV | M1 107 mV | M4 115 mV |
| sf.typ-typ.-40C.1.08V | M5T 86 mV | MI 172 mV | M7 188 mV |
| sf.typ-typ.-40C.1.20V | M5T 105 mV | M4 225 mV | M1 246 mV |
| sf.typ-typ.-40C.1.32V | M5T 123 mV | M4 228 mV | M1 254 mV |
| sf.typ-typ.27C.1.08V | M5T 107 mV | M7 165 mV | M4 170 mV |
| sf.typ-typ.27C.1.20V | M5T 130 mV | M4 173 mV | M1 193 mV |
| sf.typ-typ.27C.1.32V | M5T 152 mV | M4 176 mV | M1 202 mV |
| sf.typ-typ.85C.1.08V | M5T 127 mV | M4 132 mV | M1 136 mV |
| sf.typ-typ.85C.1.20V | M4 135 mV | M0 146 mV | M1 146 mV |
| sf.typ-typ.85C.1.32V | M4 138 mV | M0 152 mV | M1 155 mV |
| sf.wcs-wcs.-40C.1.08V | M5T 78 mV | M7 171 mV | MI 184 mV |
| sf.wcs-wcs.-40C.1.20V | M5T 97 mV | M4 225 mV | M1 244 mV |
| sf.wcs-wcs.-40C.1.32V | M5T 114 mV | M4 228 mV | M1 251 mV |
| sf.wcs-wcs.27C.1.08V | M5T 98 mV | M7 151 mV | M4 170 mV |
| sf.wcs-wcs.27C.1.20V | M5T 120 mV | M4 173 mV | M1 190 mV |
| sf.wcs-wcs.27C.1.32V | M5T 141 mV | M4 176 mV | M1 198 mV |
| sf.wcs-wcs.85C.1.08V | M5T 117 mV | M7 131 mV | M1 132 mV |
| sf.wcs-wcs.85C.1.20V | M4 135 mV | M0 141 mV | M1 142 mV |
| sf.wcs-wcs.85C.1.32V | M4 138 mV | M0 147 mV | M1 150 mV |
| sf.bcs-bcs.-40C.1.08V | M5T 94 mV | MI 160 mV | M7 203 mV |
| sf.bcs-bcs.-40C.1.20V | M5T 114 mV | M4 225 mV | M1 249 mV |
| sf.bcs-bcs.-40C.1.32V | M5T 133 mV | M4 228 mV | M1 257 mV |
| sf.bcs-bcs.27C.1.08V | M5T 117 mV | MI 156 mV | M4 170 mV |
| sf.bcs-bcs.27C.1.20V | M5T 141 mV | M4 173 mV | M1 198 mV |
| sf.bcs-bcs.27C.1.32V | M5T 164 mV | M4 175 mV | M1 206 mV |
| sf.bcs-bcs.85C.1.08V | M4 132 mV | M5T 139 mV | M1 140 mV |
| sf.bcs-bcs.85C.1.20V | M4 135 mV | M0 151 mV | M1 151 mV |
| sf.bcs-bcs.85C.1.32V | M4 137 mV | M0 157 mV | M1 160 mV |
| sf.wcs-bcs.-40C.1.08V | M5T 78 mV | M7 171 mV | MI 184 mV |
| sf.wcs-bcs.-40C.1.20V | M5T 97 mV | M4 225 mV | M1 244 mV |
| sf.wcs-bcs.-40C.1.32V | M5T 114 mV | M4 228 mV | M1 251 mV |
| sf.wcs-bcs.27C.1.08V | M5T 98 mV | M7 151 mV | M4 170 mV |
| sf.wcs-bcs.27C.1.20V | M5T 120 mV | M4 173 mV | M1 190 mV |
| sf.wcs-bcs.27C.1.32V | M5T 141 mV | M4 176 mV | M1 198 mV |
| sf.wcs-bcs.85C.1.08V | M5T 117 mV | M7 131 mV | M1 132 mV |
| sf.wcs-bcs.85C.1.20V | M4 135 mV | M0 141 mV | M1 142 mV |
| sf.wcs-bcs.85C.1.32V | M4 138 mV | M0 147 mV | M1 150 mV |
| sf.bcs-wcs.-40C.1.08V | M5T 94 mV | MI 160 mV | M7 203 mV |
| sf.bcs-wcs.-40C.1.20V | M5T 114 mV | M4 225 mV | M1 249 mV |
| sf.bcs-wcs.-40C.1.32V | M5T 133 mV | M4 228 mV | M1 257 mV |
| sf.bcs-wcs.27C.1.08V | M5T 117 mV | MI 156 mV | M4 170 mV |
| sf.bcs-wcs.27C.1.20V | M5T 141 mV | M4 173 mV | M1 198 mV |
| sf.bcs-wcs.27C.1.32V | M5T 164 mV | M4 175 mV | M1 206 mV |
| sf.bcs-wcs.85C.1.08V | M4 132 mV | M5T 139 mV | M1 140 mV |
| sf.bcs-wcs.85C.1.20V | M4 135 mV | M0 151 mV | M1 151 mV |
| sf.bcs-wcs.85C.1.32V | M4 137 mV | M0 157 mV | M1 160 mV |
| fs.typ-typ.-40C.1.08V | M5T 92 mV | MI 186 mV | M1 202 mV |
| fs.typ-typ.-40C.1.20V | M5T 111 mV | M1 210 mV | M0 216 mV |
| fs.typ-typ.-40C.1.32V | M5T 128 mV | M1 216 mV | M0 220 mV |
| fs.typ-typ.27C.1.08V | M5T 114 mV | M1 149 mV | M0 152 mV |
| fs.typ-typ.27C.1.20V | M5T 136 mV | M1 158 mV | M0 158 mV |
| fs.typ-typ.27C.1.32V | M5T 158 mV | M0 163 mV | M1 165 mV |
| fs.typ-typ.85C.1.08V | M0 96 mV | M1 101 mV | M5B 112 mV |
| fs.typ-typ.85C.1.20V | M0 102 mV | M1 111 mV | M5T 161 mV |
| fs.typ-typ.85C.1.32V | M0 108 mV | M1 119 mV | M4 176 mV |
| fs.wcs-wcs.-40C.1.08V | M5T 84 mV | MI 197 mV | M1 199 mV |
| fs.wcs-wcs.-40C.1.20V | M5T 102 mV | M1 207 mV | M0 212 mV |
| fs.wcs-wcs.-40C.1.32V | M5T 119 mV | M1 213 mV | M0 216 mV |
| fs.wcs-wcs.27C.1.08V | M5T 105 mV | M1 145 mV | M0 148 mV |
| fs.wcs-wcs.27C.1.20V | M5T 127 mV | M1 154 mV | M0 154 mV |
| fs.wcs-wcs.27C.1.32V | M5T 147 mV | M0 159 mV | M1 161 mV |
| fs.wcs-wcs.85C.1.08V | M0 91 mV | M1 97 mV | M5B 123 mV |
| fs.wcs-wcs.85C.1.20V | M0 97 mV | M1 106 mV | M5T 150 mV |
| fs.wcs-wcs.85C.1.32V | M0 103 mV | M1 114 mV | M5T 173 mV |
| fs.bcs-bcs.-40C.1.08V | M5T 101 mV | MI 174 mV | M1 205 mV |
| fs.bcs-bcs.-40C.1.20V | M5T 120 mV | M1 213 mV | M0 219 mV |
| fs.bcs-bcs.-40C.1.32V | M5T 139 mV | M1 220 mV | M0 224 mV |
| fs.bcs-bcs.27C.1.08V | M5T 124 mV | M5B 153 mV | M1 153 mV |
| fs.bcs-bcs.27C.1.20V | M5T 148 mV | M1 162 mV | M0 162 mV |
| fs.bcs-bcs.27C.1.32V | M0 168 mV | M1 170 mV | M5T 170 mV |
| fs.bcs-bcs.85C.1.08V | M5B 100 mV | M0 100 mV | M1 106 mV |
| fs.bcs-bcs.85C.1.20V | M0 107 mV | M1 116 mV | M4 173 mV |
| fs.bcs-bcs.85C.1.32V | M0 114 mV | M1 124 mV | M4 176 mV |
| fs.wcs-bcs.-40C.1.08V | M5T 84 mV | MI 197 mV | M1 199 mV |
| fs.wcs-bcs.-40C.1.20V | M5T 102 mV | M1 207 mV | M0 212 mV |
| fs.wcs-bcs.-40C.1.32V | M5T 119 mV | M1 213 mV | M0 216 mV |
| fs.wcs-bcs.27C.1.08V | M5T 105 mV | M1 145 mV | M0 148 mV |
| fs.wcs-bcs.27C.1.20V | M5T 127 mV | M1 154 mV | M0 154 mV |
| fs.wcs-bcs.27C.1.32V | M5T 147 mV | M0 159 mV | M1 161 mV |
| fs.wcs-bcs.85C.1.08V | M0 91 mV | M1 97 mV | M5B 123 mV |
| fs.wcs-bcs.85C.1.20V | M0 97 mV | M1 106 mV | M5T 150 mV |
| fs.wcs-bcs.85C.1.32V | M0 103 mV | M1 114 mV | M5T 173 mV |
| fs.bcs-wcs.-40C.1.08V | M5T 101 mV | MI 174 mV | M1 205 mV |
| fs.bcs-wcs.-40C.1.20V | M5T 120 mV | M1 213 mV | M0 219 mV |
| fs.bcs-wcs.-40C.1.32V | M5T 139 mV | M1 220 mV | M0 224 mV |
| fs.bcs-wcs.27C.1.08V | M5T 124 mV | M5B 153 mV | M1 153 mV |
| fs.bcs-wcs.27C.1.20V | M5T 148 mV | M1 162 mV | M0 162 mV |
| fs.bcs-wcs.27C.1.32V | M0 168 mV | M1 170 mV | M5T 170 mV |
| fs.bcs-wcs.85C.1.08V | M5B 100 mV | M0 100 mV | M1 106 mV |
| fs.bcs-wcs.85C.1.20V | M0 107 mV | M1 116 mV | M4 173 mV |
| fs.bcs-wcs.85C.1.32V | M0 114 mV | M1 124 mV | M4 176 mV |
