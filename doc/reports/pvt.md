# PVT sweep of the channel (pre-layout, on the system bench)

Made at commit 07a7c5c by `make pvt`.

Written by `make pvt` (necsa/benches/pvt.py); the data is in the .json beside this file. The channel is fed through tap t0 by the bias block (its schematic), the other taps loaded as a channel loads them; the power row carries a quarter of the bias block's current.

- grid: 5 MOS corners (mos_tt, mos_ss, mos_ff, mos_sf, mos_fs) x 5 RES/CAP pairings (res_typ/cap_typ, res_wcs/cap_wcs, res_bcs/cap_bcs, res_wcs/cap_bcs, res_bcs/cap_wcs) x 3 temperatures (-40, 27, 85 C) x 3 supplies (1.08, 1.2, 1.32 V) = 225 points
- run: 75 s on 8 parallel ngspice runs (8 cores), INL on 0.2, 2, 10, 20 fC
- points meeting every binding row: 197 of 225
- detector leakage at the typical point: the gain row holds up to 5 nA

## Worst point of each binding row, on each side

| row | limit | side | worst point | value | verdict |
|---|---|---|---|---|---|
| gain | 20 mV/fC +/-15% | below | ss.bcs-wcs.85C.1.08V | 17.76 | ok |
| gain | 20 mV/fC +/-15% | above | ff.wcs-bcs.-40C.1.32V | 22.85 | ok |
| peaking | 1.5 us +/-20% | below | fs.bcs-bcs.-40C.1.32V | 1.199 | MISS |
| peaking | 1.5 us +/-20% | above | ss.wcs-wcs.85C.1.08V | 1.859 | MISS |
| enc | <= 300 e- | above | ff.wcs-wcs.85C.1.08V | 272.1 | ok |
| inl | <= 1 % | above | sf.bcs-bcs.85C.1.08V | 0.1929 | ok |
| dynamic_range | >= 400 | below | ff.wcs-wcs.85C.1.08V | 458.8 | ok |
| power | <= 0.6 mW | above | ff.bcs-bcs.85C.1.32V | 0.3795 | ok |

Short set for CI (the worst points above, [pvt.short] in spec/channel.toml): ss.bcs-wcs.85C.1.08V, ff.wcs-bcs.-40C.1.32V, fs.bcs-bcs.-40C.1.32V, ss.wcs-wcs.85C.1.08V, ff.wcs-wcs.85C.1.08V, sf.bcs-bcs.85C.1.08V, ff.bcs-bcs.85C.1.32V

## Misses per row

| row | points missing it |
|---|---|
| gain | 0 of 225 |
| peaking | 28 of 225 |
| enc | 0 of 225 |
| inl | 0 of 225 |
| dynamic_range | 0 of 225 |
| power | 0 of 225 |

## Every miss

| point | row | value | reason |
|---|---|---|---|
| tt.wcs-wcs.27C.1.08V | peaking | 1.816 | 1.816 us misses 1.5 us +/-20% |
| tt.wcs-wcs.27C.1.20V | peaking | 1.804 | 1.804 us misses 1.5 us +/-20% |
| tt.wcs-wcs.85C.1.08V | peaking | 1.853 | 1.853 us misses 1.5 us +/-20% |
| tt.wcs-wcs.85C.1.20V | peaking | 1.841 | 1.841 us misses 1.5 us +/-20% |
| tt.wcs-wcs.85C.1.32V | peaking | 1.83 | 1.83 us misses 1.5 us +/-20% |
| tt.bcs-bcs.-40C.1.32V | peaking | 1.199 | 1.199 us misses 1.5 us +/-20% |
| ss.wcs-wcs.27C.1.08V | peaking | 1.822 | 1.822 us misses 1.5 us +/-20% |
| ss.wcs-wcs.27C.1.20V | peaking | 1.809 | 1.809 us misses 1.5 us +/-20% |
| ss.wcs-wcs.85C.1.08V | peaking | 1.859 | 1.859 us misses 1.5 us +/-20% |
| ss.wcs-wcs.85C.1.20V | peaking | 1.846 | 1.846 us misses 1.5 us +/-20% |
| ss.wcs-wcs.85C.1.32V | peaking | 1.834 | 1.834 us misses 1.5 us +/-20% |
| ff.wcs-wcs.27C.1.08V | peaking | 1.814 | 1.814 us misses 1.5 us +/-20% |
| ff.wcs-wcs.27C.1.20V | peaking | 1.803 | 1.803 us misses 1.5 us +/-20% |
| ff.wcs-wcs.85C.1.08V | peaking | 1.851 | 1.851 us misses 1.5 us +/-20% |
| ff.wcs-wcs.85C.1.20V | peaking | 1.84 | 1.84 us misses 1.5 us +/-20% |
| ff.wcs-wcs.85C.1.32V | peaking | 1.83 | 1.83 us misses 1.5 us +/-20% |
| ff.bcs-bcs.-40C.1.32V | peaking | 1.2 | 1.1995 us misses 1.5 us +/-20% |
| sf.wcs-wcs.27C.1.08V | peaking | 1.818 | 1.818 us misses 1.5 us +/-20% |
| sf.wcs-wcs.27C.1.20V | peaking | 1.806 | 1.806 us misses 1.5 us +/-20% |
| sf.wcs-wcs.85C.1.08V | peaking | 1.854 | 1.854 us misses 1.5 us +/-20% |
| sf.wcs-wcs.85C.1.20V | peaking | 1.842 | 1.842 us misses 1.5 us +/-20% |
| sf.wcs-wcs.85C.1.32V | peaking | 1.831 | 1.831 us misses 1.5 us +/-20% |
| fs.wcs-wcs.27C.1.08V | peaking | 1.815 | 1.815 us misses 1.5 us +/-20% |
| fs.wcs-wcs.27C.1.20V | peaking | 1.803 | 1.803 us misses 1.5 us +/-20% |
| fs.wcs-wcs.85C.1.08V | peaking | 1.853 | 1.853 us misses 1.5 us +/-20% |
| fs.wcs-wcs.85C.1.20V | peaking | 1.84 | 1.84 us misses 1.5 us +/-20% |
| fs.wcs-wcs.85C.1.32V | peaking | 1.83 | 1.83 us misses 1.5 us +/-20% |
| fs.bcs-bcs.-40C.1.32V | peaking | 1.199 | 1.199 us misses 1.5 us +/-20% |

## Headroom: the three tightest devices at every point

|V_DS| - |V_DSsat| (PSP vdss) of every MOS but the diode-connected ones; limit 50 mV (doc/adr/0010). Least margin: M0 66 mV at ff.wcs-wcs.85C.1.08V; points below the limit: 0 of 225.

| point | tightest | second | third |
|---|---|---|---|
| tt.typ-typ.-40C.1.08V | M5T 106 mV | MI 204 mV | M1 221 mV |
| tt.typ-typ.-40C.1.20V | M5T 122 mV | M1 229 mV | M0 236 mV |
| tt.typ-typ.-40C.1.32V | M5T 136 mV | M1 236 mV | M0 241 mV |
| tt.typ-typ.27C.1.08V | M5T 121 mV | M1 167 mV | M0 172 mV |
| tt.typ-typ.27C.1.20V | M5T 139 mV | M1 176 mV | M0 178 mV |
| tt.typ-typ.27C.1.32V | M5T 156 mV | M0 184 mV | M1 184 mV |
| tt.typ-typ.85C.1.08V | M0 117 mV | M1 118 mV | M5T 132 mV |
| tt.typ-typ.85C.1.20V | M0 124 mV | M1 128 mV | M5T 153 mV |
| tt.typ-typ.85C.1.32V | M0 130 mV | M1 136 mV | M5T 173 mV |
| tt.wcs-wcs.-40C.1.08V | M5T 104 mV | MI 216 mV | M1 219 mV |
| tt.wcs-wcs.-40C.1.20V | M5T 118 mV | M1 227 mV | M0 233 mV |
| tt.wcs-wcs.-40C.1.32V | M5T 132 mV | M1 234 mV | M0 237 mV |
| tt.wcs-wcs.27C.1.08V | M5T 118 mV | M1 164 mV | M0 168 mV |
| tt.wcs-wcs.27C.1.20V | M5T 136 mV | M1 173 mV | M0 174 mV |
| tt.wcs-wcs.27C.1.32V | M5T 152 mV | M0 179 mV | M1 180 mV |
| tt.wcs-wcs.85C.1.08V | M0 112 mV | M1 115 mV | M5T 130 mV |
| tt.wcs-wcs.85C.1.20V | M0 119 mV | M1 124 mV | M5T 150 mV |
| tt.wcs-wcs.85C.1.32V | M0 125 mV | M1 132 mV | M5T 169 mV |
| tt.bcs-bcs.-40C.1.08V | M5T 109 mV | MI 191 mV | M1 224 mV |
| tt.bcs-bcs.-40C.1.20V | M5T 125 mV | M1 232 mV | M0 240 mV |
| tt.bcs-bcs.-40C.1.32V | M5T 140 mV | M1 239 mV | M0 245 mV |
| tt.bcs-bcs.27C.1.08V | M5T 123 mV | M1 170 mV | M0 177 mV |
| tt.bcs-bcs.27C.1.20V | M5T 142 mV | M1 179 mV | M0 183 mV |
| tt.bcs-bcs.27C.1.32V | M5T 160 mV | M1 188 mV | M0 189 mV |
| tt.bcs-bcs.85C.1.08V | M1 122 mV | M0 123 mV | M5B 130 mV |
| tt.bcs-bcs.85C.1.20V | M0 130 mV | M1 132 mV | M5T 156 mV |
| tt.bcs-bcs.85C.1.32V | M0 136 mV | M1 140 mV | M5T 176 mV |
| tt.wcs-bcs.-40C.1.08V | M5T 104 mV | MI 216 mV | M1 219 mV |
| tt.wcs-bcs.-40C.1.20V | M5T 118 mV | M1 227 mV | M0 233 mV |
| tt.wcs-bcs.-40C.1.32V | M5T 132 mV | M1 234 mV | M0 237 mV |
| tt.wcs-bcs.27C.1.08V | M5T 118 mV | M1 164 mV | M0 168 mV |
| tt.wcs-bcs.27C.1.20V | M5T 136 mV | M1 173 mV | M0 174 mV |
| tt.wcs-bcs.27C.1.32V | M5T 152 mV | M0 179 mV | M1 180 mV |
| tt.wcs-bcs.85C.1.08V | M0 112 mV | M1 115 mV | M5T 130 mV |
| tt.wcs-bcs.85C.1.20V | M0 119 mV | M1 124 mV | M5T 150 mV |
| tt.wcs-bcs.85C.1.32V | M0 125 mV | M1 132 mV | M5T 169 mV |
| tt.bcs-wcs.-40C.1.08V | M5T 109 mV | MI 191 mV | M1 224 mV |
| tt.bcs-wcs.-40C.1.20V | M5T 125 mV | M1 232 mV | M0 240 mV |
| tt.bcs-wcs.-40C.1.32V | M5T 140 mV | M1 239 mV | M0 245 mV |
| tt.bcs-wcs.27C.1.08V | M5T 123 mV | M1 170 mV | M0 177 mV |
| tt.bcs-wcs.27C.1.20V | M5T 142 mV | M1 179 mV | M0 183 mV |
| tt.bcs-wcs.27C.1.32V | M5T 160 mV | M1 188 mV | M0 189 mV |
| tt.bcs-wcs.85C.1.08V | M1 122 mV | M0 123 mV | M5B 130 mV |
| tt.bcs-wcs.85C.1.20V | M0 130 mV | M1 132 mV | M5T 156 mV |
| tt.bcs-wcs.85C.1.32V | M0 136 mV | M1 140 mV | M5T 176 mV |
| ss.typ-typ.-40C.1.08V | M5T 98 mV | MI 126 mV | M3 234 mV |
| ss.typ-typ.-40C.1.20V | M5T 114 mV | MI 223 mV | M1 267 mV |
| ss.typ-typ.-40C.1.32V | M5T 129 mV | M1 275 mV | M0 284 mV |
| ss.typ-typ.27C.1.08V | M5T 111 mV | MI 111 mV | M5B 177 mV |
| ss.typ-typ.27C.1.20V | M5T 130 mV | MI 205 mV | M1 213 mV |
| ss.typ-typ.27C.1.32V | M5T 148 mV | M1 222 mV | M0 227 mV |
| ss.typ-typ.85C.1.08V | MI 84 mV | M5B 116 mV | M5T 121 mV |
| ss.typ-typ.85C.1.20V | M5T 143 mV | M1 164 mV | M0 168 mV |
| ss.typ-typ.85C.1.32V | M5T 164 mV | M1 173 mV | M0 175 mV |
| ss.wcs-wcs.-40C.1.08V | M5T 96 mV | MI 138 mV | M3 242 mV |
| ss.wcs-wcs.-40C.1.20V | M5T 111 mV | MI 236 mV | M1 265 mV |
| ss.wcs-wcs.-40C.1.32V | M5T 125 mV | M1 272 mV | M0 280 mV |
| ss.wcs-wcs.27C.1.08V | M5T 109 mV | MI 126 mV | M5B 191 mV |
| ss.wcs-wcs.27C.1.20V | M5T 127 mV | M1 210 mV | M0 217 mV |
| ss.wcs-wcs.27C.1.32V | M5T 144 mV | M1 219 mV | M0 222 mV |
| ss.wcs-wcs.85C.1.08V | MI 99 mV | M5T 120 mV | M5B 132 mV |
| ss.wcs-wcs.85C.1.20V | M5T 140 mV | M1 160 mV | M0 163 mV |
| ss.wcs-wcs.85C.1.32V | M5T 160 mV | M0 169 mV | M1 170 mV |
| ss.bcs-bcs.-40C.1.08V | M5T 101 mV | MI 111 mV | M3 224 mV |
| ss.bcs-bcs.-40C.1.20V | M5T 118 mV | MI 208 mV | M1 270 mV |
| ss.bcs-bcs.-40C.1.32V | M5T 133 mV | M1 278 mV | M0 288 mV |
| ss.bcs-bcs.27C.1.08V | MI 95 mV | M5T 114 mV | M5B 161 mV |
| ss.bcs-bcs.27C.1.20V | M5T 134 mV | MI 188 mV | M1 216 mV |
| ss.bcs-bcs.27C.1.32V | M5T 152 mV | M1 225 mV | M0 232 mV |
| ss.bcs-bcs.85C.1.08V | MI 68 mV | M5B 97 mV | M5T 123 mV |
| ss.bcs-bcs.85C.1.20V | M5T 146 mV | MI 158 mV | M1 168 mV |
| ss.bcs-bcs.85C.1.32V | M5T 167 mV | M1 177 mV | M0 181 mV |
| ss.wcs-bcs.-40C.1.08V | M5T 96 mV | MI 138 mV | M3 242 mV |
| ss.wcs-bcs.-40C.1.20V | M5T 111 mV | MI 236 mV | M1 265 mV |
| ss.wcs-bcs.-40C.1.32V | M5T 125 mV | M1 272 mV | M0 280 mV |
| ss.wcs-bcs.27C.1.08V | M5T 109 mV | MI 126 mV | M5B 191 mV |
| ss.wcs-bcs.27C.1.20V | M5T 127 mV | M1 210 mV | M0 217 mV |
| ss.wcs-bcs.27C.1.32V | M5T 144 mV | M1 219 mV | M0 222 mV |
| ss.wcs-bcs.85C.1.08V | MI 99 mV | M5T 120 mV | M5B 132 mV |
| ss.wcs-bcs.85C.1.20V | M5T 140 mV | M1 160 mV | M0 163 mV |
| ss.wcs-bcs.85C.1.32V | M5T 160 mV | M0 169 mV | M1 170 mV |
| ss.bcs-wcs.-40C.1.08V | M5T 101 mV | MI 111 mV | M3 224 mV |
| ss.bcs-wcs.-40C.1.20V | M5T 118 mV | MI 208 mV | M1 270 mV |
| ss.bcs-wcs.-40C.1.32V | M5T 133 mV | M1 278 mV | M0 288 mV |
| ss.bcs-wcs.27C.1.08V | MI 95 mV | M5T 114 mV | M5B 161 mV |
| ss.bcs-wcs.27C.1.20V | M5T 134 mV | MI 188 mV | M1 216 mV |
| ss.bcs-wcs.27C.1.32V | M5T 152 mV | M1 225 mV | M0 232 mV |
| ss.bcs-wcs.85C.1.08V | MI 68 mV | M5B 97 mV | M5T 123 mV |
| ss.bcs-wcs.85C.1.20V | M5T 146 mV | MI 158 mV | M1 168 mV |
| ss.bcs-wcs.85C.1.32V | M5T 167 mV | M1 177 mV | M0 181 mV |
| ff.typ-typ.-40C.1.08V | M5T 114 mV | M0 185 mV | M1 186 mV |
| ff.typ-typ.-40C.1.20V | M5T 128 mV | M0 190 mV | M1 193 mV |
| ff.typ-typ.-40C.1.32V | M5T 142 mV | M0 194 mV | M1 200 mV |
| ff.typ-typ.27C.1.08V | M0 128 mV | M5T 129 mV | M1 133 mV |
| ff.typ-typ.27C.1.20V | M0 134 mV | M1 141 mV | M5T 147 mV |
| ff.typ-typ.27C.1.32V | M0 139 mV | M1 148 mV | M5T 163 mV |
| ff.typ-typ.85C.1.08V | M0 71 mV | M1 85 mV | M5T 141 mV |
| ff.typ-typ.85C.1.20V | M0 78 mV | M1 93 mV | M5T 161 mV |
| ff.typ-typ.85C.1.32V | M0 84 mV | M1 101 mV | M4 169 mV |
| ff.wcs-wcs.-40C.1.08V | M5T 111 mV | M0 182 mV | M1 184 mV |
| ff.wcs-wcs.-40C.1.20V | M5T 125 mV | M0 187 mV | M1 191 mV |
| ff.wcs-wcs.-40C.1.32V | M5T 138 mV | M0 191 mV | M1 197 mV |
| ff.wcs-wcs.27C.1.08V | M0 124 mV | M5T 126 mV | M1 130 mV |
| ff.wcs-wcs.27C.1.20V | M0 130 mV | M1 138 mV | M5T 144 mV |
| ff.wcs-wcs.27C.1.32V | M0 134 mV | M1 145 mV | M5T 160 mV |
| ff.wcs-wcs.85C.1.08V | M0 66 mV | M1 81 mV | M5T 138 mV |
| ff.wcs-wcs.85C.1.20V | M0 72 mV | M1 90 mV | M5T 158 mV |
| ff.wcs-wcs.85C.1.32V | M0 78 mV | M1 97 mV | M4 168 mV |
| ff.bcs-bcs.-40C.1.08V | M5T 117 mV | M0 189 mV | M1 189 mV |
| ff.bcs-bcs.-40C.1.20V | M5T 132 mV | M0 194 mV | M1 196 mV |
| ff.bcs-bcs.-40C.1.32V | M5T 147 mV | M0 198 mV | M1 203 mV |
| ff.bcs-bcs.27C.1.08V | M5T 132 mV | M0 133 mV | M1 136 mV |
| ff.bcs-bcs.27C.1.20V | M0 138 mV | M1 145 mV | M5T 150 mV |
| ff.bcs-bcs.27C.1.32V | M0 144 mV | M1 152 mV | M5T 168 mV |
| ff.bcs-bcs.85C.1.08V | M0 77 mV | M1 88 mV | M5T 143 mV |
| ff.bcs-bcs.85C.1.20V | M0 84 mV | M1 98 mV | M5T 164 mV |
| ff.bcs-bcs.85C.1.32V | M0 90 mV | M1 106 mV | M4 169 mV |
| ff.wcs-bcs.-40C.1.08V | M5T 111 mV | M0 182 mV | M1 184 mV |
| ff.wcs-bcs.-40C.1.20V | M5T 125 mV | M0 187 mV | M1 191 mV |
| ff.wcs-bcs.-40C.1.32V | M5T 138 mV | M0 191 mV | M1 197 mV |
| ff.wcs-bcs.27C.1.08V | M0 124 mV | M5T 126 mV | M1 130 mV |
| ff.wcs-bcs.27C.1.20V | M0 130 mV | M1 138 mV | M5T 144 mV |
| ff.wcs-bcs.27C.1.32V | M0 134 mV | M1 145 mV | M5T 160 mV |
| ff.wcs-bcs.85C.1.08V | M0 66 mV | M1 81 mV | M5T 138 mV |
| ff.wcs-bcs.85C.1.20V | M0 72 mV | M1 90 mV | M5T 158 mV |
| ff.wcs-bcs.85C.1.32V | M0 78 mV | M1 97 mV | M4 168 mV |
| ff.bcs-wcs.-40C.1.08V | M5T 117 mV | M0 189 mV | M1 189 mV |
| ff.bcs-wcs.-40C.1.20V | M5T 132 mV | M0 194 mV | M1 196 mV |
| ff.bcs-wcs.-40C.1.32V | M5T 147 mV | M0 198 mV | M1 203 mV |
| ff.bcs-wcs.27C.1.08V | M5T 132 mV | M0 133 mV | M1 136 mV |
| ff.bcs-wcs.27C.1.20V | M0 138 mV | M1 145 mV | M5T 150 mV |
| ff.bcs-wcs.27C.1.32V | M0 144 mV | M1 152 mV | M5T 168 mV |
| ff.bcs-wcs.85C.1.08V | M0 77 mV | M1 88 mV | M5T 143 mV |
| ff.bcs-wcs.85C.1.20V | M0 84 mV | M1 98 mV | M5T 164 mV |
| ff.bcs-wcs.85C.1.32V | M0 90 mV | M1 106 mV | M4 169 mV |
| sf.typ-typ.-40C.1.08V | M5T 103 mV | MI 201 mV | M4 238 mV |
| sf.typ-typ.-40C.1.20V | M5T 118 mV | M4 243 mV | M1 248 mV |
| sf.typ-typ.-40C.1.32V | M5T 133 mV | M4 246 mV | M1 256 mV |
| sf.typ-typ.27C.1.08V | M5T 117 mV | M1 185 mV | MI 194 mV |
| sf.typ-typ.27C.1.20V | M5T 135 mV | M1 194 mV | M0 200 mV |
| sf.typ-typ.27C.1.32V | M5T 153 mV | M1 203 mV | M0 205 mV |
| sf.typ-typ.85C.1.08V | M5T 127 mV | M1 136 mV | M0 139 mV |
| sf.typ-typ.85C.1.20V | M1 146 mV | M0 146 mV | M5T 148 mV |
| sf.typ-typ.85C.1.32V | M0 152 mV | M1 155 mV | M5T 169 mV |
| sf.wcs-wcs.-40C.1.08V | M5T 100 mV | MI 213 mV | M4 236 mV |
| sf.wcs-wcs.-40C.1.20V | M5T 115 mV | M4 241 mV | M1 246 mV |
| sf.wcs-wcs.-40C.1.32V | M5T 129 mV | M4 245 mV | M1 253 mV |
| sf.wcs-wcs.27C.1.08V | M5T 114 mV | M1 182 mV | M0 189 mV |
| sf.wcs-wcs.27C.1.20V | M5T 132 mV | M1 192 mV | M0 195 mV |
| sf.wcs-wcs.27C.1.32V | M5T 149 mV | M1 200 mV | M0 201 mV |
| sf.wcs-wcs.85C.1.08V | M5T 125 mV | M1 132 mV | M0 134 mV |
| sf.wcs-wcs.85C.1.20V | M0 141 mV | M1 142 mV | M5T 146 mV |
| sf.wcs-wcs.85C.1.32V | M0 147 mV | M1 151 mV | M5T 165 mV |
| sf.bcs-bcs.-40C.1.08V | M5T 106 mV | MI 188 mV | M4 240 mV |
| sf.bcs-bcs.-40C.1.20V | M5T 122 mV | M4 245 mV | M1 251 mV |
| sf.bcs-bcs.-40C.1.32V | M5T 137 mV | M4 248 mV | M1 258 mV |
| sf.bcs-bcs.27C.1.08V | M5T 119 mV | MI 178 mV | M1 188 mV |
| sf.bcs-bcs.27C.1.20V | M5T 138 mV | M1 198 mV | M0 205 mV |
| sf.bcs-bcs.27C.1.32V | M5T 157 mV | M1 206 mV | M4 210 mV |
| sf.bcs-bcs.85C.1.08V | M5T 129 mV | M1 139 mV | M0 145 mV |
| sf.bcs-bcs.85C.1.20V | M1 150 mV | M5T 151 mV | M0 152 mV |
| sf.bcs-bcs.85C.1.32V | M0 159 mV | M1 159 mV | M5T 172 mV |
| sf.wcs-bcs.-40C.1.08V | M5T 100 mV | MI 213 mV | M4 236 mV |
| sf.wcs-bcs.-40C.1.20V | M5T 115 mV | M4 241 mV | M1 246 mV |
| sf.wcs-bcs.-40C.1.32V | M5T 129 mV | M4 245 mV | M1 253 mV |
| sf.wcs-bcs.27C.1.08V | M5T 114 mV | M1 182 mV | M0 189 mV |
| sf.wcs-bcs.27C.1.20V | M5T 132 mV | M1 192 mV | M0 195 mV |
| sf.wcs-bcs.27C.1.32V | M5T 149 mV | M1 200 mV | M0 201 mV |
| sf.wcs-bcs.85C.1.08V | M5T 125 mV | M1 132 mV | M0 134 mV |
| sf.wcs-bcs.85C.1.20V | M0 141 mV | M1 142 mV | M5T 146 mV |
| sf.wcs-bcs.85C.1.32V | M0 147 mV | M1 151 mV | M5T 165 mV |
| sf.bcs-wcs.-40C.1.08V | M5T 106 mV | MI 188 mV | M4 240 mV |
| sf.bcs-wcs.-40C.1.20V | M5T 122 mV | M4 245 mV | M1 251 mV |
| sf.bcs-wcs.-40C.1.32V | M5T 137 mV | M4 248 mV | M1 258 mV |
| sf.bcs-wcs.27C.1.08V | M5T 119 mV | MI 178 mV | M1 188 mV |
| sf.bcs-wcs.27C.1.20V | M5T 138 mV | M1 198 mV | M0 205 mV |
| sf.bcs-wcs.27C.1.32V | M5T 157 mV | M1 206 mV | M4 210 mV |
| sf.bcs-wcs.85C.1.08V | M5T 129 mV | M1 139 mV | M0 145 mV |
| sf.bcs-wcs.85C.1.20V | M1 150 mV | M5T 151 mV | M0 152 mV |
| sf.bcs-wcs.85C.1.32V | M0 159 mV | M1 159 mV | M5T 172 mV |
| fs.typ-typ.-40C.1.08V | M5T 110 mV | M1 204 mV | MI 208 mV |
| fs.typ-typ.-40C.1.20V | M5T 125 mV | M1 211 mV | M0 216 mV |
| fs.typ-typ.-40C.1.32V | M5T 139 mV | M1 218 mV | M0 220 mV |
| fs.typ-typ.27C.1.08V | M5T 124 mV | M1 150 mV | M0 152 mV |
| fs.typ-typ.27C.1.20V | M5T 142 mV | M0 158 mV | M1 159 mV |
| fs.typ-typ.27C.1.32V | M5T 159 mV | M0 163 mV | M1 166 mV |
| fs.typ-typ.85C.1.08V | M0 96 mV | M1 101 mV | M5B 120 mV |
| fs.typ-typ.85C.1.20V | M0 102 mV | M1 110 mV | M5T 156 mV |
| fs.typ-typ.85C.1.32V | M0 108 mV | M1 119 mV | M5T 176 mV |
| fs.wcs-wcs.-40C.1.08V | M5T 107 mV | M1 202 mV | M0 207 mV |
| fs.wcs-wcs.-40C.1.20V | M5T 121 mV | M1 209 mV | M0 212 mV |
| fs.wcs-wcs.-40C.1.32V | M5T 135 mV | M1 215 mV | M0 216 mV |
| fs.wcs-wcs.27C.1.08V | M5T 122 mV | M1 147 mV | M0 148 mV |
| fs.wcs-wcs.27C.1.20V | M5T 139 mV | M0 153 mV | M1 155 mV |
| fs.wcs-wcs.27C.1.32V | M5T 156 mV | M0 158 mV | M1 163 mV |
| fs.wcs-wcs.85C.1.08V | M0 91 mV | M1 98 mV | M5T 133 mV |
| fs.wcs-wcs.85C.1.20V | M0 97 mV | M1 107 mV | M5T 154 mV |
| fs.wcs-wcs.85C.1.32V | M0 103 mV | M1 115 mV | M5T 172 mV |
| fs.bcs-bcs.-40C.1.08V | M5T 113 mV | MI 195 mV | M1 206 mV |
| fs.bcs-bcs.-40C.1.20V | M5T 128 mV | M1 214 mV | M0 220 mV |
| fs.bcs-bcs.-40C.1.32V | M5T 143 mV | M1 221 mV | M0 224 mV |
| fs.bcs-bcs.27C.1.08V | M5T 127 mV | M1 153 mV | M0 157 mV |
| fs.bcs-bcs.27C.1.20V | M5T 146 mV | M1 162 mV | M0 163 mV |
| fs.bcs-bcs.27C.1.32V | M5T 164 mV | M0 168 mV | M1 170 mV |
| fs.bcs-bcs.85C.1.08V | M5B 101 mV | M0 102 mV | M1 105 mV |
| fs.bcs-bcs.85C.1.20V | M0 108 mV | M1 115 mV | M5T 159 mV |
| fs.bcs-bcs.85C.1.32V | M0 115 mV | M1 123 mV | M5T 180 mV |
| fs.wcs-bcs.-40C.1.08V | M5T 107 mV | M1 202 mV | M0 207 mV |
| fs.wcs-bcs.-40C.1.20V | M5T 121 mV | M1 209 mV | M0 212 mV |
| fs.wcs-bcs.-40C.1.32V | M5T 135 mV | M1 215 mV | M0 216 mV |
| fs.wcs-bcs.27C.1.08V | M5T 122 mV | M1 147 mV | M0 148 mV |
| fs.wcs-bcs.27C.1.20V | M5T 139 mV | M0 153 mV | M1 155 mV |
| fs.wcs-bcs.27C.1.32V | M5T 156 mV | M0 158 mV | M1 163 mV |
| fs.wcs-bcs.85C.1.08V | M0 91 mV | M1 98 mV | M5T 133 mV |
| fs.wcs-bcs.85C.1.20V | M0 97 mV | M1 107 mV | M5T 154 mV |
| fs.wcs-bcs.85C.1.32V | M0 103 mV | M1 115 mV | M5T 172 mV |
| fs.bcs-wcs.-40C.1.08V | M5T 113 mV | MI 195 mV | M1 206 mV |
| fs.bcs-wcs.-40C.1.20V | M5T 128 mV | M1 214 mV | M0 220 mV |
| fs.bcs-wcs.-40C.1.32V | M5T 143 mV | M1 221 mV | M0 224 mV |
| fs.bcs-wcs.27C.1.08V | M5T 127 mV | M1 153 mV | M0 157 mV |
| fs.bcs-wcs.27C.1.20V | M5T 146 mV | M1 162 mV | M0 163 mV |
| fs.bcs-wcs.27C.1.32V | M5T 164 mV | M0 168 mV | M1 170 mV |
| fs.bcs-wcs.85C.1.08V | M5B 101 mV | M0 102 mV | M1 105 mV |
| fs.bcs-wcs.85C.1.20V | M0 108 mV | M1 115 mV | M5T 159 mV |
| fs.bcs-wcs.85C.1.32V | M0 115 mV | M1 123 mV | M5T 180 mV |
