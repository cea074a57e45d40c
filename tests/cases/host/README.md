# Host cases

Hand-worked cases of the host code (`model/host/`), read by `model/tests/test_host.cpp`. Each
`*.txt` here is one case: '#' lines hold the working, then `key = value` lines.

- `kind = fit | map | scanlim | trim | retry`; `phase = 0 | 1`.
- Tables: `dac_mv = linear A S` (code c at A + S c mV relative to vref) and
  `vref_v = linear A S` (code c at A + S c V); `dac_mv_set = C V` replaces code C. The test
  writes them in the bench's format (`code mv`, `code v`) and reads them back with
  `read_tables`.
- `cal = c0 c1 c2 c3`: the calibration codes by slicer.
- fit: `vref_trained = T`; `cloud = C CENTRE VREF SLICER` (a cloud in reach, measured);
  `clipped = C high|low VREF SLICER` (measured, out of reach, centre 63 or 0); a cloud not
  listed was not measured. Every cloud goes through `encode_scan` and `decode_scan`.
  Expected: `expect_taps_mv = dc h0 h1 h2 h3`, `expect_clouds = N`, `expect_rms_mv = R`.
- map: `levels_mv = L0 .. L7` (by history); expected `expect_codes = s0 s1 s2 s3` (by slicer),
  `expect_asgn = 0xHHHH`.
- scanlim: `cm_lo`, `cm_hi` (V); expected `expect_lo`, `expect_hi`.
- retry: the coarse sweep's retry preset (`retry_preset`) at `vref_code = V` with `levels_mv`,
  in the comparator's tested range 0.60 to 1.14 V unless `cm_lo`, `cm_hi` are given; expected
  `expect_scale` (the scale taken), `expect_codes`, `expect_asgn`.
- trim: `zero_code = z0 z1 z2 z3`, the code (between two) whose DAC value puts each slicer's trip
  on vref; the test runs the calibration's search on it (from code 32, a 1 keeps the trial bit)
  and maps `levels_mv`; expected `expect_cal` (the search's codes), `expect_codes`,
  `expect_asgn` and `expect_trip_error_mv` (each slicer's trip less the host's threshold for it,
  by slicer; within half a step).
- Any kind: `expect_error = TEXT`, a piece of the refusal's message, instead of the outcome.

`preset/`: files in the format of the typical levels file; `# expect_error = TEXT` in a
comment names the refusal (the reader skips comments), and `typical.txt` is read whole.
