# Specification table of the line models

The rows below are the figures that `signoff run signoff/lines.toml` judges at tt, ss and ff. The binding rows of the line, ladder, driven-line and solver benches are locked in `signoff/lines.limits.toml`, except ladder_readback and cascade_band_converged, which stand in `signoff/lines.toml` with the comparison rows of the paper. Each bound is the specification's or the architecture's, except ladder_playback, whose bound is ours and is fixed here with its reason.

| Row | Figure | Bound | Binding | Bench |
|---|---|---|---|---|
| dc_resistance | R at 50 MHz against signal plus both returns and the silicon in parallel, at the corner's temperature | 1 % | yes | line |
| low_capacitance | C at 50 MHz against the area, perimeter and sidewall capacitance of the layer record | 1 % | yes | line |
| loop_inductance | L at 40 GHz against the coplanar loop inductance with surface inductance, met5 | 20 % | yes | line |
| silicon_conductance | G at 40 GHz against the oxide in series with a strip on the grounded slab | 20 % | yes | line |
| recovery_{r,l,g,c}_type{1,2} | worst recovery error of eq. 2 and 4 over the band | 2.9, 1.2, 4.7, 2.0 % (the paper's) | no | line |
| fine_line_twoport | R, L, G and C of the fine line at 500 µm from its open and shorted input impedances against the one-segment values, complex, worst over the band | 0.5 % | yes | ladder |
| cascade_converged | written ladder against a ladder of max(128, 2N) cells of the same cell at 8000 µm, far-end delay and slew, the study's driver that the committed rule names (the strongest of the library) driving and agate_inv_4 loading | 1 % | yes | ladder |
| cascade_band_converged | written ladder against a ladder of 2N cells of the same cell, largest complex difference of S11 and S21 (50 Ω ports) at every band point, both from ngspice AC, at 500 and 8000 µm | 0.01 | yes | band |
| ladder_playback | written ladder against the fine line, largest complex difference of S21 (50 Ω ports) at the band points from 10 GHz to 40 GHz, at 500 and 8000 µm; the main job holds every studied length at every corner to the same bound and writes no ladder that misses | 0.3 | yes | ladder |
| ladder_readback | every ladder that the ladder bench writes (both types at 500 and 8000 µm, and the max(128, 2N)-cell ladders at 8000 µm; the band bench stops on any of its ladders past the limit), read back from its text: each element against the extracted cell scaled to ℓ/N, the series DC resistance against R_l ℓ and the C1 total against C_l ℓ, worst relative difference | 1e-9 | yes | ladder |
| solver_waveform | our transient solver against ngspice on the written ladders of the CI sample (both types at 500 and 8000 µm), each driven by a rising and a falling ramp behind a resistance into a load capacitor, worst far-end difference in percent of the swing | 0.5 % | yes, at tt | solver |
| solver_edges | the same runs, far-end delay and slew of each edge, worst difference over the larger of 0.5 % and 0.1 ps | 100 % | yes, at tt | solver |
| far_end_error_pct_of_bound | written Type-I and Type-II ladders against the fine line behind agate_inv_2 and agate_buf_4, agate_inv_4 loading, at 700, 1500, 3000 and 6000 µm on met1 at minimum width and met5 at 4 µm, worst far-end delay or slew error over the larger of 5 % of the fine line's value and 2 ps | 100 % | yes, accuracy gate | driven |

The solver rows are judged at tt only. The solver is linear, and the ladders of ss and ff differ from those of tt only in their element values.

## The bound of ladder_playback

The written ladder is the paper's lumped cell, extracted with no optimisation from the band edges, so its S21 differs from the fine line by the cell's own recovery error and never by less. That floor is not removed by more cells: in the design review of the plan, the worst S21 difference of the lumped model against the fine line was 0.238 and moved only to 0.245 when N was halved (finding 4). The bound is set at 0.3, which is that floor with a quarter of headroom. It is there to catch a shunt that is wrong at high frequency, such as a slip in C2, which hardly moves a nanosecond edge because G2 shorts C2 (finding 5). The bound was written here before the row's first run and is not changed afterwards.
