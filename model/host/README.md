# Chosel host code (`chosel::host`)

What the controller runs when the logic raises `host_req`: the preset DFE before the scan
(kind 1) and the placement after it (kind 2), as the logic design's section "The host" lays
them out. It is built into the model's library (`make -C model`) and tested by
`make -C model test` (`tests/test_host.cpp`, cases in `tests/cases/host/`). C++17, standard
library only.

| file | holds |
|---|---|
| `host.h` | the interface below |
| `regs.cpp` | register addresses, encoders and decoders |
| `tables.cpp` | the DAC and vref tables, `scan_limits`, the typical levels reader |
| `fit.cpp` | `fit_taps`, `isi_levels_mv` |
| `map.cpp` | `map_groups`, `preset`, `place_phase`, `recentre_vref` |

## Functions

- `read_tables(dac.txt, vref.txt)`: the bench's tables (`code mv`, DAC threshold relative to
  vref; `code v`, vref), every code 0..63 once, each strictly above the one before.
- Registers, bit for bit as the logic design's register map: `decode_`/`encode_` `scan`,
  `calres`, `vref`, `dac`, `asgn`, `scanlim`, and `addr_*` for the word addresses (CALRES at
  0x080 + 8i + 4p + s, where the corrected map puts it).
- `offset_mv(k, tables)`: the DAC value at which a slicer whose calibration (or a cloud whose
  centre) ended at code k trips on its input, (dac(k) + dac(k + 1)) / 2: both searches end at
  the largest code whose threshold lies below the input, so the input lies in the interval
  above k, taken at its middle, half a step above dac(k) (the design review, U3).
- `fit_taps(phase, scan, cal, vref_trained, tables)`: each cloud c = 2h + b in reach becomes a
  level in mV relative to the trained vref,

      L = (vref(m) - vref(t)) + offset_mv(centre) - offset_mv(cal of the slicer that measured it)

  (m the vref code of the measurement; on an even table dac(centre) - dac(cal) plus the vref
  move); least squares for dc, h0..h3 with

      L(h, b) = dc + (2b - 1) h0 + (2 d1 - 1) h1 + (2 d2 - 1) h2 + (2 d3 - 1) h3

  (d1 = bit 2 of h, d2 bit 1, d3 bit 0), solved by Gauss-Jordan with diagonal pivoting on the
  normal matrix. Returns the taps, the clouds used and the rms residual.
- `isi_levels_mv(fit)`: T(h) = dc + sum over k of (2 dk - 1) hk, the eight thresholds.
- `map_groups(phase, placement, cal, tables)`: slicer s corrects by offset_mv(cal_s) (mV); the
  groups, ascending, go to the slicers in descending correction (the top group to the most
  negative; equal corrections by slicer number): of all pairings it gives the least largest and
  the greatest smallest T + offset_mv(cal_s), so when it leaves the reach every pairing does.
  Each threshold T becomes the code c with dac(c) - offset_mv(cal_s) nearest T (the lower of
  two as near). A slicer's trip then lies within half a step of `placed_mv` either way (with
  dac(cal_s), the rule before, 0 to 1 step below it). Returns the 4 codes by slicer and the assignment, a[2h+1:2h] = slicer of history h.
- `preset(phase, levels, cal, tables)`: `place_thresholds(levels, 4)` (the min-max-span
  dynamic program of "Equalizer Design and Performance Trade-Offs in ADC-Based Serial Links",
  Section III, equations 4 and 5) on a phase's typical levels, then `map_groups`.
- `place_phase(phase, scan, cal, vref_trained, tables[, vref_shift_mv])`: the kind-2 answer for
  one phase: fit, placement of the ISI levels (less vref's move, if given), mapping.
- `recentre_vref(dc_mv, vref_trained, tables)`: the vref code nearest vref(trained) + dc and the
  move it makes (mV); the trainer gives it the mean of a bit's two fitted dc and writes the code
  with the placement (docs/notes/vref-window-clipped.md).
- `scan_limits(tables, cm_lo = 0.61, cm_hi = 1.07)`: SCANLIM's lowest and highest vref codes
  with vref + dac(0) >= cm_lo and vref + dac(63) <= cm_hi, so the slicer's common mode stays
  in the range its bench tests (the second review, S1).
- `read_preset(path)`: the typical levels file, `p0.levels_mv = ` and `p1.levels_mv = ` eight
  numbers each (mV relative to vref, by history), `#` comments. The file itself comes with
  its generator from a transistor run; only the reader is here.

## Refusals

- `ScanFail` ("scan_fail: ..."; HOST_RESULT 1): fewer than 5 clouds in reach; a normal matrix of
  rank below 5 (the message names the taps not determined and the directions in which the
  levels do not change, e.g. (0 1 1 0 0) for S1's h0 + h1); a word marked in reach but not
  measured or with its centre outside 1..62; fitted ISI levels that `place_thresholds` refuses.
  The rank is judged by a pivot below 1e-9 of the largest diagonal entry; the normal matrix has
  integer entries, so a true pivot is at least about 1e-6 of that (the reasoning is in
  `fit.cpp`).
- `PlaceFail` ("place_fail: ..."; HOST_RESULT 2): a threshold whose code would lie more than
  half a step past code 0 or 63, naming the phase, group, threshold, slicer, its calibration
  code and its reach in threshold terms (the design review, R7).
- `Error` (anything else): a garbled table, register word (bits set outside its fields, a field
  out of range), typical levels file (missing, repeated or unknown key, not 8 levels, not a
  number, not finite, beyond +-600 mV), a calibration code outside 1..62 (the logic's
  `cal_fail`: the offset is not known), an argument out of range. The host has no answer for
  these; the logic's time-out ends such a request.

## Tests (`make -C model test`)

Hand-worked cases (`tests/cases/host/`, the working in each file's comments): exact levels from
known taps give them back; S1's clipped clouds (rank 4) refused; the same with one cloud
rescanned at a moved vref, full rank; four clouds refused; the mapping by correction order; a
threshold within half a step past code 63 kept; overflow past 63 and below 0 refused; the
calibration's search and the half step (slicers 0.2 and 0.8 of a step above a code: the search's
code, the mapped codes, each trip within half a step of its threshold); SCANLIM
on a table, at its ends and with no code fitting; the typical levels file and eight garbled
forms. In code: the registers bit for bit against hand-computed words and addresses (and no
address shared), garbled tables and scan words, the place request on exact levels, and a fit,
placement and mapping through slicer offsets on an uneven DAC table (each level within a step,
each trip within one step of its threshold, every noiseless cloud decided right).
