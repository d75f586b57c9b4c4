# PVT sweep of the channel (pre-layout, on the system bench)

Written by `make pvt` (necsa/benches/pvt.py); the data is in the .json beside this file. The channel is fed through tap t0 by the bias block (its schematic), the other taps loaded as a channel loads them; the power row carries a quarter of the bias block's current.

- grid: 5 MOS corners (mos_tt, mos_ss, mos_ff, mos_sf, mos_fs) x 5 RES/CAP pairings (res_typ/cap_typ, res_wcs/cap_wcs, res_bcs/cap_bcs, res_wcs/cap_bcs, res_bcs/cap_wcs) x 3 temperatures (-40, 27, 85 C) x 3 supplies (1.08, 1.2, 1.32 V) = 225 points
- run: 208 s on 5 parallel ngspice runs (8 cores), INL on 0.2, 2, 10, 20 fC
- points meeting every binding row: 196 of 225
- detector leakage at the typical point: the gain row holds up to 5 nA

## Worst point of each binding row, on each side

| row | limit | side | worst point | value | verdict |
|---|---|---|---|---|---|
| gain | 20 mV/fC +/-15% | below | ss.bcs-wcs.85C.1.08V | 17.73 | ok |
| gain | 20 mV/fC +/-15% | above | ff.wcs-bcs.-40C.1.32V | 22.84 | ok |
| peaking | 1.5 us +/-20% | below | fs.bcs-bcs.-40C.1.32V | 1.197 | MISS |
| peaking | 1.5 us +/-20% | above | ss.wcs-wcs.85C.1.08V | 1.856 | MISS |
| enc | <= 300 e- | above | ff.wcs-wcs.85C.1.08V | 277.5 | ok |
| inl | <= 1 % | above | sf.bcs-bcs.85C.1.08V | 0.1608 | ok |
| dynamic_range | >= 400 | below | ff.wcs-wcs.85C.1.08V | 449.9 | ok |
| power | <= 0.6 mW | above | ff.bcs-bcs.85C.1.32V | 0.3812 | ok |

Short set for CI (the worst points above, [pvt.short] in spec/channel.toml): ss.bcs-wcs.85C.1.08V, ff.wcs-bcs.-40C.1.32V, fs.bcs-bcs.-40C.1.32V, ss.wcs-wcs.85C.1.08V, ff.wcs-wcs.85C.1.08V, sf.bcs-bcs.85C.1.08V, ff.bcs-bcs.85C.1.32V, ss.bcs-bcs.85C.1.08V

## Misses per row

| row | points missing it |
|---|---|
| gain | 0 of 225 |
| peaking | 29 of 225 |
| enc | 0 of 225 |
| inl | 0 of 225 |
| dynamic_range | 0 of 225 |
| power | 0 of 225 |

## Every miss

| point | row | value | reason |
|---|---|---|---|
| tt.wcs-wcs.27C.1.08V | peaking | 1.814 | 1.814 us misses 1.5 us +/-20% |
| tt.wcs-wcs.27C.1.20V | peaking | 1.802 | 1.802 us misses 1.5 us +/-20% |
| tt.wcs-wcs.85C.1.08V | peaking | 1.851 | 1.851 us misses 1.5 us +/-20% |
| tt.wcs-wcs.85C.1.20V | peaking | 1.838 | 1.838 us misses 1.5 us +/-20% |
| tt.wcs-wcs.85C.1.32V | peaking | 1.828 | 1.828 us misses 1.5 us +/-20% |
| tt.bcs-bcs.-40C.1.32V | peaking | 1.198 | 1.198 us misses 1.5 us +/-20% |
| ss.wcs-wcs.27C.1.08V | peaking | 1.82 | 1.82 us misses 1.5 us +/-20% |
| ss.wcs-wcs.27C.1.20V | peaking | 1.807 | 1.807 us misses 1.5 us +/-20% |
| ss.wcs-wcs.85C.1.08V | peaking | 1.856 | 1.856 us misses 1.5 us +/-20% |
| ss.wcs-wcs.85C.1.20V | peaking | 1.843 | 1.843 us misses 1.5 us +/-20% |
| ss.wcs-wcs.85C.1.32V | peaking | 1.832 | 1.832 us misses 1.5 us +/-20% |
| ff.wcs-wcs.27C.1.08V | peaking | 1.812 | 1.812 us misses 1.5 us +/-20% |
| ff.wcs-wcs.27C.1.20V | peaking | 1.801 | 1.801 us misses 1.5 us +/-20% |
| ff.wcs-wcs.85C.1.08V | peaking | 1.849 | 1.849 us misses 1.5 us +/-20% |
| ff.wcs-wcs.85C.1.20V | peaking | 1.837 | 1.837 us misses 1.5 us +/-20% |
| ff.wcs-wcs.85C.1.32V | peaking | 1.827 | 1.827 us misses 1.5 us +/-20% |
| ff.bcs-bcs.-40C.1.32V | peaking | 1.198 | 1.198 us misses 1.5 us +/-20% |
| sf.wcs-wcs.27C.1.08V | peaking | 1.816 | 1.816 us misses 1.5 us +/-20% |
| sf.wcs-wcs.27C.1.20V | peaking | 1.804 | 1.804 us misses 1.5 us +/-20% |
| sf.wcs-wcs.85C.1.08V | peaking | 1.852 | 1.852 us misses 1.5 us +/-20% |
| sf.wcs-wcs.85C.1.20V | peaking | 1.839 | 1.839 us misses 1.5 us +/-20% |
| sf.wcs-wcs.85C.1.32V | peaking | 1.828 | 1.828 us misses 1.5 us +/-20% |
| sf.bcs-bcs.-40C.1.32V | peaking | 1.199 | 1.199 us misses 1.5 us +/-20% |
| fs.wcs-wcs.27C.1.08V | peaking | 1.813 | 1.813 us misses 1.5 us +/-20% |
| fs.wcs-wcs.27C.1.20V | peaking | 1.801 | 1.801 us misses 1.5 us +/-20% |
| fs.wcs-wcs.85C.1.08V | peaking | 1.85 | 1.85 us misses 1.5 us +/-20% |
| fs.wcs-wcs.85C.1.20V | peaking | 1.838 | 1.838 us misses 1.5 us +/-20% |
| fs.wcs-wcs.85C.1.32V | peaking | 1.827 | 1.827 us misses 1.5 us +/-20% |
| fs.bcs-bcs.-40C.1.32V | peaking | 1.197 | 1.197 us misses 1.5 us +/-20% |

## Headroom: the three tightest devices at every point

|V_DS| - |V_DSsat| (PSP vdss) of every MOS but the diode-connected ones; limit 50 mV (doc/adr/0010). Least margin: MI 64 mV at ss.bcs-bcs.85C.1.08V; points below the limit: 0 of 225.

| point | tightest | second | third |
|---|---|---|---|
| tt.typ-typ.-40C.1.08V | M5T 106 mV | MI 197 mV | M1 221 mV |
| tt.typ-typ.-40C.1.20V | M5T 122 mV | M1 229 mV | M0 236 mV |
| tt.typ-typ.-40C.1.32V | M5T 136 mV | M1 236 mV | M0 240 mV |
| tt.typ-typ.27C.1.08V | M5T 121 mV | M1 167 mV | M0 172 mV |
| tt.typ-typ.27C.1.20V | M5T 139 mV | M1 176 mV | M0 178 mV |
| tt.typ-typ.27C.1.32V | M5T 156 mV | M0 184 mV | M1 184 mV |
| tt.typ-typ.85C.1.08V | M0 117 mV | M1 118 mV | M5T 132 mV |
| tt.typ-typ.85C.1.20V | M0 124 mV | M1 127 mV | M5T 153 mV |
| tt.typ-typ.85C.1.32V | M0 130 mV | M1 136 mV | M5T 173 mV |
| tt.wcs-wcs.-40C.1.08V | M5T 104 mV | MI 208 mV | M1 219 mV |
| tt.wcs-wcs.-40C.1.20V | M5T 118 mV | M1 227 mV | M0 232 mV |
| tt.wcs-wcs.-40C.1.32V | M5T 132 mV | M1 233 mV | M0 237 mV |
| tt.wcs-wcs.27C.1.08V | M5T 118 mV | M1 164 mV | M0 168 mV |
| tt.wcs-wcs.27C.1.20V | M5T 136 mV | M1 173 mV | M0 174 mV |
| tt.wcs-wcs.27C.1.32V | M5T 153 mV | M0 179 mV | M1 180 mV |
| tt.wcs-wcs.85C.1.08V | M0 112 mV | M1 114 mV | M5T 130 mV |
| tt.wcs-wcs.85C.1.20V | M0 119 mV | M1 124 mV | M5T 150 mV |
| tt.wcs-wcs.85C.1.32V | M0 125 mV | M1 132 mV | M5T 169 mV |
| tt.bcs-bcs.-40C.1.08V | M5T 110 mV | MI 183 mV | M1 224 mV |
| tt.bcs-bcs.-40C.1.20V | M5T 125 mV | M1 232 mV | M0 240 mV |
| tt.bcs-bcs.-40C.1.32V | M5T 140 mV | M1 239 mV | M0 244 mV |
| tt.bcs-bcs.27C.1.08V | M5T 124 mV | M1 170 mV | MI 173 mV |
| tt.bcs-bcs.27C.1.20V | M5T 143 mV | M1 179 mV | M0 183 mV |
| tt.bcs-bcs.27C.1.32V | M5T 161 mV | M1 187 mV | M0 189 mV |
| tt.bcs-bcs.85C.1.08V | M1 121 mV | M0 123 mV | M5B 125 mV |
| tt.bcs-bcs.85C.1.20V | M0 130 mV | M1 131 mV | M5T 156 mV |
| tt.bcs-bcs.85C.1.32V | M0 136 mV | M1 140 mV | M5T 177 mV |
| tt.wcs-bcs.-40C.1.08V | M5T 104 mV | MI 208 mV | M1 219 mV |
| tt.wcs-bcs.-40C.1.20V | M5T 118 mV | M1 227 mV | M0 232 mV |
| tt.wcs-bcs.-40C.1.32V | M5T 132 mV | M1 233 mV | M0 237 mV |
| tt.wcs-bcs.27C.1.08V | M5T 118 mV | M1 164 mV | M0 168 mV |
| tt.wcs-bcs.27C.1.20V | M5T 136 mV | M1 173 mV | M0 174 mV |
| tt.wcs-bcs.27C.1.32V | M5T 153 mV | M0 179 mV | M1 180 mV |
| tt.wcs-bcs.85C.1.08V | M0 112 mV | M1 114 mV | M5T 130 mV |
| tt.wcs-bcs.85C.1.20V | M0 119 mV | M1 124 mV | M5T 150 mV |
| tt.wcs-bcs.85C.1.32V | M0 125 mV | M1 132 mV | M5T 169 mV |
| tt.bcs-wcs.-40C.1.08V | M5T 110 mV | MI 183 mV | M1 224 mV |
| tt.bcs-wcs.-40C.1.20V | M5T 125 mV | M1 232 mV | M0 240 mV |
| tt.bcs-wcs.-40C.1.32V | M5T 140 mV | M1 239 mV | M0 244 mV |
| tt.bcs-wcs.27C.1.08V | M5T 124 mV | M1 170 mV | MI 173 mV |
| tt.bcs-wcs.27C.1.20V | M5T 143 mV | M1 179 mV | M0 183 mV |
| tt.bcs-wcs.27C.1.32V | M5T 161 mV | M1 187 mV | M0 189 mV |
| tt.bcs-wcs.85C.1.08V | M1 121 mV | M0 123 mV | M5B 125 mV |
| tt.bcs-wcs.85C.1.20V | M0 130 mV | M1 131 mV | M5T 156 mV |
| tt.bcs-wcs.85C.1.32V | M0 136 mV | M1 140 mV | M5T 177 mV |
| ss.typ-typ.-40C.1.08V | M5T 99 mV | MI 112 mV | M3 214 mV |
| ss.typ-typ.-40C.1.20V | M5T 115 mV | MI 209 mV | M1 267 mV |
| ss.typ-typ.-40C.1.32V | M5T 129 mV | M1 275 mV | M0 284 mV |
| ss.typ-typ.27C.1.08V | MI 102 mV | M5T 112 mV | M5B 175 mV |
| ss.typ-typ.27C.1.20V | M5T 131 mV | MI 196 mV | M1 213 mV |
| ss.typ-typ.27C.1.32V | M5T 149 mV | M1 222 mV | M0 227 mV |
| ss.typ-typ.85C.1.08V | MI 81 mV | M5B 112 mV | M5T 122 mV |
| ss.typ-typ.85C.1.20V | M5T 144 mV | M1 164 mV | M0 168 mV |
| ss.typ-typ.85C.1.32V | M5T 164 mV | M1 173 mV | M0 175 mV |
| ss.wcs-wcs.-40C.1.08V | M5T 96 mV | MI 124 mV | M3 222 mV |
| ss.wcs-wcs.-40C.1.20V | M5T 111 mV | MI 222 mV | M1 265 mV |
| ss.wcs-wcs.-40C.1.32V | M5T 126 mV | M1 272 mV | M0 280 mV |
| ss.wcs-wcs.27C.1.08V | M5T 110 mV | MI 116 mV | M5B 189 mV |
| ss.wcs-wcs.27C.1.20V | M5T 128 mV | M1 210 mV | MI 211 mV |
| ss.wcs-wcs.27C.1.32V | M5T 145 mV | M1 218 mV | M0 222 mV |
| ss.wcs-wcs.85C.1.08V | MI 96 mV | M5T 120 mV | M5B 129 mV |
| ss.wcs-wcs.85C.1.20V | M5T 141 mV | M1 160 mV | M0 163 mV |
| ss.wcs-wcs.85C.1.32V | M5T 161 mV | M0 169 mV | M1 170 mV |
| ss.bcs-bcs.-40C.1.08V | MI 98 mV | M5T 102 mV | M3 206 mV |
| ss.bcs-bcs.-40C.1.20V | M5T 118 mV | MI 195 mV | M1 270 mV |
| ss.bcs-bcs.-40C.1.32V | M5T 134 mV | M1 278 mV | M0 288 mV |
| ss.bcs-bcs.27C.1.08V | MI 86 mV | M5T 114 mV | M5B 159 mV |
| ss.bcs-bcs.27C.1.20V | M5T 134 mV | MI 178 mV | M1 216 mV |
| ss.bcs-bcs.27C.1.32V | M5T 153 mV | M1 225 mV | M0 232 mV |
| ss.bcs-bcs.85C.1.08V | MI 64 mV | M5B 93 mV | M5T 124 mV |
| ss.bcs-bcs.85C.1.20V | M5T 146 mV | MI 154 mV | M1 167 mV |
| ss.bcs-bcs.85C.1.32V | M5T 168 mV | M1 177 mV | M0 181 mV |
| ss.wcs-bcs.-40C.1.08V | M5T 96 mV | MI 124 mV | M3 222 mV |
| ss.wcs-bcs.-40C.1.20V | M5T 111 mV | MI 222 mV | M1 265 mV |
| ss.wcs-bcs.-40C.1.32V | M5T 126 mV | M1 272 mV | M0 280 mV |
| ss.wcs-bcs.27C.1.08V | M5T 110 mV | MI 116 mV | M5B 189 mV |
| ss.wcs-bcs.27C.1.20V | M5T 128 mV | M1 210 mV | MI 211 mV |
| ss.wcs-bcs.27C.1.32V | M5T 145 mV | M1 218 mV | M0 222 mV |
| ss.wcs-bcs.85C.1.08V | MI 96 mV | M5T 120 mV | M5B 129 mV |
| ss.wcs-bcs.85C.1.20V | M5T 141 mV | M1 160 mV | M0 163 mV |
| ss.wcs-bcs.85C.1.32V | M5T 161 mV | M0 169 mV | M1 170 mV |
| ss.bcs-wcs.-40C.1.08V | MI 98 mV | M5T 102 mV | M3 206 mV |
| ss.bcs-wcs.-40C.1.20V | M5T 118 mV | MI 195 mV | M1 270 mV |
| ss.bcs-wcs.-40C.1.32V | M5T 134 mV | M1 278 mV | M0 288 mV |
| ss.bcs-wcs.27C.1.08V | MI 86 mV | M5T 114 mV | M5B 159 mV |
| ss.bcs-wcs.27C.1.20V | M5T 134 mV | MI 178 mV | M1 216 mV |
| ss.bcs-wcs.27C.1.32V | M5T 153 mV | M1 225 mV | M0 232 mV |
| ss.bcs-wcs.85C.1.08V | MI 64 mV | M5B 93 mV | M5T 124 mV |
| ss.bcs-wcs.85C.1.20V | M5T 146 mV | MI 154 mV | M1 167 mV |
| ss.bcs-wcs.85C.1.32V | M5T 168 mV | M1 177 mV | M0 181 mV |
| ff.typ-typ.-40C.1.08V | M5T 114 mV | M0 184 mV | M1 186 mV |
| ff.typ-typ.-40C.1.20V | M5T 128 mV | M0 189 mV | M1 193 mV |
| ff.typ-typ.-40C.1.32V | M5T 142 mV | M0 193 mV | M1 199 mV |
| ff.typ-typ.27C.1.08V | M0 128 mV | M5T 129 mV | M1 133 mV |
| ff.typ-typ.27C.1.20V | M0 133 mV | M1 141 mV | M5T 147 mV |
| ff.typ-typ.27C.1.32V | M0 138 mV | M1 148 mV | M5T 163 mV |
| ff.typ-typ.85C.1.08V | M0 71 mV | M1 84 mV | M5T 141 mV |
| ff.typ-typ.85C.1.20V | M0 78 mV | M1 93 mV | M5T 161 mV |
| ff.typ-typ.85C.1.32V | M0 84 mV | M1 101 mV | M4 172 mV |
| ff.wcs-wcs.-40C.1.08V | M5T 111 mV | M0 181 mV | M1 184 mV |
| ff.wcs-wcs.-40C.1.20V | M5T 125 mV | M0 186 mV | M1 191 mV |
| ff.wcs-wcs.-40C.1.32V | M5T 138 mV | M0 190 mV | M1 197 mV |
| ff.wcs-wcs.27C.1.08V | M0 124 mV | M5T 126 mV | M1 130 mV |
| ff.wcs-wcs.27C.1.20V | M0 129 mV | M1 138 mV | M5T 143 mV |
| ff.wcs-wcs.27C.1.32V | M0 134 mV | M1 144 mV | M5T 159 mV |
| ff.wcs-wcs.85C.1.08V | M0 66 mV | M1 81 mV | M5T 138 mV |
| ff.wcs-wcs.85C.1.20V | M0 72 mV | M1 89 mV | M5T 158 mV |
| ff.wcs-wcs.85C.1.32V | M0 78 mV | M1 97 mV | M4 172 mV |
| ff.bcs-bcs.-40C.1.08V | M5T 117 mV | M0 188 mV | M1 189 mV |
| ff.bcs-bcs.-40C.1.20V | M5T 132 mV | M0 193 mV | M1 196 mV |
| ff.bcs-bcs.-40C.1.32V | M5T 146 mV | M0 197 mV | M1 202 mV |
| ff.bcs-bcs.27C.1.08V | M5T 132 mV | M0 132 mV | M1 136 mV |
| ff.bcs-bcs.27C.1.20V | M0 138 mV | M1 144 mV | M5T 150 mV |
| ff.bcs-bcs.27C.1.32V | M0 143 mV | M1 152 mV | M5T 168 mV |
| ff.bcs-bcs.85C.1.08V | M0 77 mV | M1 88 mV | M5T 143 mV |
| ff.bcs-bcs.85C.1.20V | M0 83 mV | M1 97 mV | M5T 164 mV |
| ff.bcs-bcs.85C.1.32V | M0 90 mV | M1 105 mV | M4 172 mV |
| ff.wcs-bcs.-40C.1.08V | M5T 111 mV | M0 181 mV | M1 184 mV |
| ff.wcs-bcs.-40C.1.20V | M5T 125 mV | M0 186 mV | M1 191 mV |
| ff.wcs-bcs.-40C.1.32V | M5T 138 mV | M0 190 mV | M1 197 mV |
| ff.wcs-bcs.27C.1.08V | M0 124 mV | M5T 126 mV | M1 130 mV |
| ff.wcs-bcs.27C.1.20V | M0 129 mV | M1 138 mV | M5T 143 mV |
| ff.wcs-bcs.27C.1.32V | M0 134 mV | M1 144 mV | M5T 159 mV |
| ff.wcs-bcs.85C.1.08V | M0 66 mV | M1 81 mV | M5T 138 mV |
| ff.wcs-bcs.85C.1.20V | M0 72 mV | M1 89 mV | M5T 158 mV |
| ff.wcs-bcs.85C.1.32V | M0 78 mV | M1 97 mV | M4 172 mV |
| ff.bcs-wcs.-40C.1.08V | M5T 117 mV | M0 188 mV | M1 189 mV |
| ff.bcs-wcs.-40C.1.20V | M5T 132 mV | M0 193 mV | M1 196 mV |
| ff.bcs-wcs.-40C.1.32V | M5T 146 mV | M0 197 mV | M1 202 mV |
| ff.bcs-wcs.27C.1.08V | M5T 132 mV | M0 132 mV | M1 136 mV |
| ff.bcs-wcs.27C.1.20V | M0 138 mV | M1 144 mV | M5T 150 mV |
| ff.bcs-wcs.27C.1.32V | M0 143 mV | M1 152 mV | M5T 168 mV |
| ff.bcs-wcs.85C.1.08V | M0 77 mV | M1 88 mV | M5T 143 mV |
| ff.bcs-wcs.85C.1.20V | M0 83 mV | M1 97 mV | M5T 164 mV |
| ff.bcs-wcs.85C.1.32V | M0 90 mV | M1 105 mV | M4 172 mV |
| sf.typ-typ.-40C.1.08V | M5T 103 mV | MI 194 mV | M1 240 mV |
| sf.typ-typ.-40C.1.20V | M5T 119 mV | M1 248 mV | M4 255 mV |
| sf.typ-typ.-40C.1.32V | M5T 133 mV | M1 255 mV | M4 259 mV |
| sf.typ-typ.27C.1.08V | M5T 117 mV | M1 185 mV | MI 187 mV |
| sf.typ-typ.27C.1.20V | M5T 136 mV | M1 194 mV | M0 199 mV |
| sf.typ-typ.27C.1.32V | M5T 153 mV | M1 203 mV | M0 205 mV |
| sf.typ-typ.85C.1.08V | M5T 128 mV | M1 136 mV | M0 139 mV |
| sf.typ-typ.85C.1.20V | M1 146 mV | M0 146 mV | M5T 149 mV |
| sf.typ-typ.85C.1.32V | M0 152 mV | M1 154 mV | M5T 169 mV |
| sf.wcs-wcs.-40C.1.08V | M5T 100 mV | MI 205 mV | M1 238 mV |
| sf.wcs-wcs.-40C.1.20V | M5T 115 mV | M1 246 mV | M4 253 mV |
| sf.wcs-wcs.-40C.1.32V | M5T 129 mV | M1 253 mV | M4 257 mV |
| sf.wcs-wcs.27C.1.08V | M5T 115 mV | M1 182 mV | M0 189 mV |
| sf.wcs-wcs.27C.1.20V | M5T 133 mV | M1 191 mV | M0 195 mV |
| sf.wcs-wcs.27C.1.32V | M5T 149 mV | M1 199 mV | M0 200 mV |
| sf.wcs-wcs.85C.1.08V | M5T 126 mV | M1 132 mV | M0 134 mV |
| sf.wcs-wcs.85C.1.20V | M0 141 mV | M1 142 mV | M5T 146 mV |
| sf.wcs-wcs.85C.1.32V | M0 147 mV | M1 151 mV | M5T 166 mV |
| sf.bcs-bcs.-40C.1.08V | M5T 106 mV | MI 181 mV | M1 242 mV |
| sf.bcs-bcs.-40C.1.20V | M5T 122 mV | M1 251 mV | M4 257 mV |
| sf.bcs-bcs.-40C.1.32V | M5T 137 mV | M1 258 mV | M4 261 mV |
| sf.bcs-bcs.27C.1.08V | M5T 120 mV | MI 171 mV | M1 188 mV |
| sf.bcs-bcs.27C.1.20V | M5T 139 mV | M1 198 mV | M0 204 mV |
| sf.bcs-bcs.27C.1.32V | M5T 157 mV | M1 206 mV | M0 210 mV |
| sf.bcs-bcs.85C.1.08V | M5T 130 mV | M1 139 mV | M0 145 mV |
| sf.bcs-bcs.85C.1.20V | M1 149 mV | M5T 152 mV | M0 152 mV |
| sf.bcs-bcs.85C.1.32V | M0 158 mV | M1 159 mV | M5T 173 mV |
| sf.wcs-bcs.-40C.1.08V | M5T 100 mV | MI 205 mV | M1 238 mV |
| sf.wcs-bcs.-40C.1.20V | M5T 115 mV | M1 246 mV | M4 253 mV |
| sf.wcs-bcs.-40C.1.32V | M5T 129 mV | M1 253 mV | M4 257 mV |
| sf.wcs-bcs.27C.1.08V | M5T 115 mV | M1 182 mV | M0 189 mV |
| sf.wcs-bcs.27C.1.20V | M5T 133 mV | M1 191 mV | M0 195 mV |
| sf.wcs-bcs.27C.1.32V | M5T 149 mV | M1 199 mV | M0 200 mV |
| sf.wcs-bcs.85C.1.08V | M5T 126 mV | M1 132 mV | M0 134 mV |
| sf.wcs-bcs.85C.1.20V | M0 141 mV | M1 142 mV | M5T 146 mV |
| sf.wcs-bcs.85C.1.32V | M0 147 mV | M1 151 mV | M5T 166 mV |
| sf.bcs-wcs.-40C.1.08V | M5T 106 mV | MI 181 mV | M1 242 mV |
| sf.bcs-wcs.-40C.1.20V | M5T 122 mV | M1 251 mV | M4 257 mV |
| sf.bcs-wcs.-40C.1.32V | M5T 137 mV | M1 258 mV | M4 261 mV |
| sf.bcs-wcs.27C.1.08V | M5T 120 mV | MI 171 mV | M1 188 mV |
| sf.bcs-wcs.27C.1.20V | M5T 139 mV | M1 198 mV | M0 204 mV |
| sf.bcs-wcs.27C.1.32V | M5T 157 mV | M1 206 mV | M0 210 mV |
| sf.bcs-wcs.85C.1.08V | M5T 130 mV | M1 139 mV | M0 145 mV |
| sf.bcs-wcs.85C.1.20V | M1 149 mV | M5T 152 mV | M0 152 mV |
| sf.bcs-wcs.85C.1.32V | M0 158 mV | M1 159 mV | M5T 173 mV |
| fs.typ-typ.-40C.1.08V | M5T 110 mV | MI 201 mV | M1 204 mV |
| fs.typ-typ.-40C.1.20V | M5T 125 mV | M1 211 mV | M0 215 mV |
| fs.typ-typ.-40C.1.32V | M5T 139 mV | M1 218 mV | M0 220 mV |
| fs.typ-typ.27C.1.08V | M5T 124 mV | M1 150 mV | M0 152 mV |
| fs.typ-typ.27C.1.20V | M5T 142 mV | M0 157 mV | M1 158 mV |
| fs.typ-typ.27C.1.32V | M5T 159 mV | M0 163 mV | M1 166 mV |
| fs.typ-typ.85C.1.08V | M0 96 mV | M1 101 mV | M5B 116 mV |
| fs.typ-typ.85C.1.20V | M0 102 mV | M1 110 mV | M5T 156 mV |
| fs.typ-typ.85C.1.32V | M0 108 mV | M1 118 mV | M5T 176 mV |
| fs.wcs-wcs.-40C.1.08V | M5T 107 mV | M1 202 mV | M0 207 mV |
| fs.wcs-wcs.-40C.1.20V | M5T 121 mV | M1 209 mV | M0 212 mV |
| fs.wcs-wcs.-40C.1.32V | M5T 135 mV | M1 215 mV | M0 216 mV |
| fs.wcs-wcs.27C.1.08V | M5T 122 mV | M1 147 mV | M0 147 mV |
| fs.wcs-wcs.27C.1.20V | M5T 139 mV | M0 153 mV | M1 155 mV |
| fs.wcs-wcs.27C.1.32V | M5T 156 mV | M0 158 mV | M1 162 mV |
| fs.wcs-wcs.85C.1.08V | M0 90 mV | M1 98 mV | M5B 133 mV |
| fs.wcs-wcs.85C.1.20V | M0 97 mV | M1 106 mV | M5T 154 mV |
| fs.wcs-wcs.85C.1.32V | M0 103 mV | M1 114 mV | M5T 172 mV |
| fs.bcs-bcs.-40C.1.08V | M5T 113 mV | MI 187 mV | M1 206 mV |
| fs.bcs-bcs.-40C.1.20V | M5T 128 mV | M1 214 mV | M0 219 mV |
| fs.bcs-bcs.-40C.1.32V | M5T 143 mV | M1 221 mV | M0 224 mV |
| fs.bcs-bcs.27C.1.08V | M5T 127 mV | M1 153 mV | M0 156 mV |
| fs.bcs-bcs.27C.1.20V | M5T 146 mV | M1 162 mV | M0 162 mV |
| fs.bcs-bcs.27C.1.32V | M5T 164 mV | M0 168 mV | M1 170 mV |
| fs.bcs-bcs.85C.1.08V | M5B 96 mV | M0 101 mV | M1 105 mV |
| fs.bcs-bcs.85C.1.20V | M0 108 mV | M1 114 mV | M5T 160 mV |
| fs.bcs-bcs.85C.1.32V | M0 114 mV | M1 123 mV | M5T 180 mV |
| fs.wcs-bcs.-40C.1.08V | M5T 107 mV | M1 202 mV | M0 207 mV |
| fs.wcs-bcs.-40C.1.20V | M5T 121 mV | M1 209 mV | M0 212 mV |
| fs.wcs-bcs.-40C.1.32V | M5T 135 mV | M1 215 mV | M0 216 mV |
| fs.wcs-bcs.27C.1.08V | M5T 122 mV | M1 147 mV | M0 147 mV |
| fs.wcs-bcs.27C.1.20V | M5T 139 mV | M0 153 mV | M1 155 mV |
| fs.wcs-bcs.27C.1.32V | M5T 156 mV | M0 158 mV | M1 162 mV |
| fs.wcs-bcs.85C.1.08V | M0 90 mV | M1 98 mV | M5B 133 mV |
| fs.wcs-bcs.85C.1.20V | M0 97 mV | M1 106 mV | M5T 154 mV |
| fs.wcs-bcs.85C.1.32V | M0 103 mV | M1 114 mV | M5T 172 mV |
| fs.bcs-wcs.-40C.1.08V | M5T 113 mV | MI 187 mV | M1 206 mV |
| fs.bcs-wcs.-40C.1.20V | M5T 128 mV | M1 214 mV | M0 219 mV |
| fs.bcs-wcs.-40C.1.32V | M5T 143 mV | M1 221 mV | M0 224 mV |
| fs.bcs-wcs.27C.1.08V | M5T 127 mV | M1 153 mV | M0 156 mV |
| fs.bcs-wcs.27C.1.20V | M5T 146 mV | M1 162 mV | M0 162 mV |
| fs.bcs-wcs.27C.1.32V | M5T 164 mV | M0 168 mV | M1 170 mV |
| fs.bcs-wcs.85C.1.08V | M5B 96 mV | M0 101 mV | M1 105 mV |
| fs.bcs-wcs.85C.1.20V | M0 108 mV | M1 114 mV | M5T 160 mV |
| fs.bcs-wcs.85C.1.32V | M0 114 mV | M1 123 mV | M5T 180 mV |
