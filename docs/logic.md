# The logic: rx_byte, its training, the host and the model around it

This is the design of Chosel's logic (`rtl/`), the host code that places the thresholds
(`model/host/`) and the bit-by-bit link model that closes the loops around them (`model/`). The
training order is the architecture's ("Logic, host and model"); the reasons for it are the
plan's review (R1 to R3, R6, R7) and the second review's cases S1, S3 and S4 (`docs/review.md`).
Every number here is a parameter of `rtl/chosel_pkg.sv` unless it says otherwise.

## Clocks and rates

| clock | rate | source | carries |
|---|---|---|---|
| `clk150` | 150 MHz (8 UI at 1.2 Gb/s) | the byte's `clkgen` | `deser16`, the FIFO's write side |
| `ctl_clk` | 100 MHz, free-running | the controller | everything else; time-outs, the 16 us settling wait |

Each DQ bit delivers two 4-bit words a `clk150` cycle, `q0[3:0]` from phase 0 and `q1[3:0]` from
phase 1 (bit 3 oldest). Each demux4 runs on its own phase's clock and loads its word half a
cycle of that clock after its shift (the demux4 cell, design review M1), so phase 1's word
holds the decisions of the DQS cycles one before phase 0's: of a `clk150` cycle whose phase-0
word covers DQS cycles c to c+3, the phase-1 word covers c-1 to c+2. In time order the 8 bits are
`q1[3] q0[3] q1[2] q0[2] q1[1] q0[1] q1[0] q0[0]`, which `deser16` takes under CFG `order` 0
(the reset value; the training writes no CFG field); `order` 1 takes `q0[3] q1[3] .. q0[0]
q1[0]`, for words of the same DQS cycles. In the lane at tt (`signoff sim signoff/lane.toml lane
--corner tt` on commit a20f8ac, window a) q1 moved 0.82 to 0.83 ns and q0 1.65 to 1.67 ns after
`clk150` rose, and each held until as long after the next rise. The bit-slip (`slip`,
0 to 15) takes the 16-bit window that many bits further back in the stream; `ph_first` is the
phase of the word's oldest bit. `deser16` makes 16-bit words at 75 MHz (a write every other
`clk150` cycle) and writes them, with their phase tags, into an asynchronous FIFO read on
`ctl_clk`. The link model frames both phases' words on the same DQS cycles; the Verilated byte
(`model/train/vbyte.cpp`) hands `rx_byte` phase 1's word one DQS cycle older, as the lane does.
`ctl_clk` must be faster than 75 MHz, so the FIFO never fills (a full FIFO drops the word and
sets a sticky `ovf` bit in `STATUS`).

## rx_byte's ports

```
rx_byte #(NB = 8)
  rst_n                       asynchronous reset, active low, for both domains (released
                              synchronously in each)
  clk150, q0[4NB], q1[4NB]    strobe domain: bit i's words at [4i+3:4i], bit 4i+3 oldest
  ctl_clk                     control domain
  addr[12], wdata[32], we     register port (synchronous to ctl_clk)
  rdata[32]                   the register at the addr of the previous cycle (registered)
  vref_code[6NB]              bit i's vref code at [6i+5:6i]
  dac_code[48NB]              bit i, phase p, slicer s at [48i + 24p + 6s +: 6]
  asgn[32NB]                  bit i, phase p at [32i + 16p +: 16]; a[2h+1:2h] is the slicer of
                              history h = 4 d[n-1] + 2 d[n-2] + d[n-3]
  dly_code[7]                 the byte's DQS delay code
  cal                         calsw: din on vref through the shunt (every bit)
  odt_en_b, dqs_en, dly_en    the lane's enables (dly_en = 0 gates the delay line's input)
  clk_rst_b                   clkgen's rst_b
  status[32]                  the STATUS register (below)
```

Every output is a register of the control domain, reset to a known value: the Icarus reset test
fails on any unknown output.

## Register map (word addresses)

R: read only for the port (the training writes it); RW: the port and the training write it.
The port's writes are taken only while the training is idle, done or failed, or while it waits
for the host (`host_req`), except CTRL, which is always taken.

| address | name | bits |
|---|---|---|
| 0x000 | CTRL (W) | [0] START (pulse: train from the start), [1] ABORT (back to idle), [2] HOST_ACK (pulse), [5:4] HOST_RESULT: 0 ok, 1 scan_fail, 2 place_fail |
| 0x001 | STATUS (R) | [0] done, [1] busy, [2] host_req, [3] cal_fail, [4] lock_fail, [5] vref_fail, [6] scan_fail, [7] place_fail, [8] centre_fail, [9] dqs_fail, [10] timed_out (the failing step ended by its time-out), [11] ovf, [15:12] step, [17:16] host_req kind: 1 preset, 2 place, 3 retry preset, [19:18] the coarse sweep's vref: 0 the vref held (the reset code), 1 the retry below, 2 the retry above; after step 3 the sweep that locked (kept until the next START) |
| 0x002 | DLY (RW) | [6:0] dly_code |
| 0x003 | CFG (RW) | [0] odt_en_b (reset 0), [1] order (deser16's interleave, reset 0), [5:2] slip (deser16's bit-slip, reset 0) |
| 0x004 | SCANLIM (RW) | [5:0] lowest, [13:8] highest vref code the scan may move to (S1); reset 22 and 42 |
| 0x005 | CALSW (RW) | [0] cal |
| 0x006 | LANECTL (RW) | [0] dqs_en (reset 1), [1] dly_en (reset 1), [2] clk_rst_b (reset 1) |
| 0x008 | CENTRE0 (R) | coarse sweep: [6:0] chosen code, [14:8] first, [22:16] last code of the longest locking run |
| 0x009 | CENTRE1 (R) | first centring: chosen, first, last as in CENTRE0 |
| 0x00A | CENTRE2 (R) | second centring (if the code moved more than 2 codes): as CENTRE0; 0 if not run |
| 0x00B | FAILMASK (R) | [7:0] cal_fail by bit, [15:8] vref_fail by bit, [23:16] scan_fail by bit (fewer than 5 clouds in reach in a phase) |
| 0x010 + i | VREF[i] (RW) | [5:0] vref code of bit i (reset 34) |
| 0x018 + i | VWIN[i] (R) | vref centring of bit i: [5:0] first, [13:8] last passing code |
| 0x040 + 8i + 4p + s | DAC[i][p][s] (RW) | [5:0] DAC code (reset 32) |
| 0x0C0 + 2i + p | ASGN[i][p] (RW) | [15:0] assignment (reset 0xE4E4: histories 0..3 to slicers 0..3, 4..7 again) |
| 0x080 + 8i + 4p + s | CALRES[i][p][s] (R) | [5:0] the calibration's trip code, [8] outside 1..62 |
| 0x100 + 32i + 16p + c | SCAN[i][p][c] (R) | cloud c = 2h + b: [5:0] centre code, [13:8] inner-edge code, [21:16] vref code of the measurement, [25:24] slicer, [28] in reach, [29] measured, [30] clipped low, [31] clipped high |
| 0x300 + i | ERR[i] (R; a write to 0x300 clears all) | errors of bit i against the flywheel since the clear, while locked |
| 0x308 | NBITS (R) | bits compared per DQ bit since the clear |

A read of an address that holds nothing gives 0.

## Training order and flags

`seq` runs the steps in this order; each has its own time-out (`ctl_clk` cycles), and a step
that fails or times out sets its flag, `timed_out` if by time-out, and stops (`busy` falls, no
`done`). `done` rises only after the last step succeeds.

| step | what | module | fails with | time-out |
|---|---|---|---|---|
| 1 | offset calibration at the reset vref | cal | cal_fail | 2 ms |
| 2 | preset DFE: the host maps the typical thresholds through the offsets | host (host_req kind 1) | place_fail | 1 ms |
| 3 | coarse sweep of all 128 delay codes; middle of the longest run of codes at which every bit locks; with no lock, again with every bit's vref a quarter of its range below the reset code, then above it, each after the host's retry preset (below) | centre (lock mode); seq and host (kind 3) for the retries | lock_fail (a refused retry preset: the host's result) | 5 ms, for the three sweeps and two host requests |
| 4 | vref centring of each bit: middle of its longest run of vref codes with no error | vtrain | vref_fail | 4 ms |
| 5 | offset calibration again at the trained vref | cal | cal_fail | 2 ms |
| 6 | preset again through the new offsets | host (kind 1) | place_fail | 1 ms |
| 7 | pattern-conditioned scan of every cloud, with the S1 rescan | scan | scan_fail | 24 ms |
| 8 | placement; each bit's vref moved to the eye's middle | host (kind 2) | scan_fail or place_fail (HOST_RESULT) | 1 ms |
| 9 | DQS centring with the DFE on | centre (error mode) | centre_fail | 4 ms |
| 10 | scan again at the centred code | scan | scan_fail | 24 ms |
| 11 | placement again | host (kind 2) | scan_fail or place_fail | 1 ms |
| 12 | centring again, only if step 9 moved the code more than 2 codes from step 3's | centre (error mode) | centre_fail | 4 ms |
| 13 | done | | | |

`dqs_fail`: in every step, no word for 20 us (the strobe-alive counter, counted on `ctl_clk`)
ends the training with `dqs_fail`, whatever the step. A delay-code change stops the words for
well under 1 us.

Settling (S4): any write to a VREF, DAC or CALSW register, by the port or the training, starts a
16 us wait (1600 cycles); the training reads no decision until it is over (`settled`).
Delay-code changes need no such wait: the delay line's code settles within its gated gap.

### A delay-code change (centre)

`dly_en` to 0; 8 cycles later the new `dly_code`; `clk_rst_b` to 0 for 8 cycles; `dly_en` to 1;
the next 4 words are discarded; then every bit's `prbs_chk` is re-seeded. This is the only
re-seed: a threshold or vref change leaves the flywheel running (a scan at a cloud's centre errs
on purpose).

### prbs_chk: the flywheel (R1)

Per bit. After a re-seed it takes the 7 newest bits of the next word as the state of a PRBS7
register (d[n] = d[n-6] xor d[n-7]) and from then on predicts every bit (it free-runs: its state
moves on its own predictions, never on what is received). It then counts the errors over the
next 1024 bits (64 words) and the ones and zeros received: it locks if the errors are at most 10
(under 1 in 100) and both ones and zeros were received, else it seeds again from the next word.
Once locked it stays locked until the next re-seed. For each word it hands on, one cycle later:
the bits received, the bits sent (its prediction), each bit's phase, and each bit's history
h = 4 d[n-1] + 2 d[n-2] + d[n-3] twice: from the bits sent (true) and from the bits received
(decided, the one that steered the selection tree).

### Calibration (cal)

`cal` = 1 (din on vref through the shunt), then for each slicer s = 0..3 in turn, every bit and
both phases at once: the phase's assignment sends every history to slicer s (0x0000, 0x5555,
0xAAAA, 0xFFFF); a 6-step successive approximation from code 32: at each trial code, after the
settling wait, the phase's next 256 decisions are counted; more than 128 ones keep the trial bit
(the trip is above). The search so ends at the largest code whose threshold lies below vref
(more than half of the decisions 1), and the slicer's zero-offset point lies between that code
and the next: the host takes its offset at the middle, half a step above the code found (below,
"The host"; the design review, U3: without noise every count is 0 or 256, so counting cannot
round to the nearer code). The logic itself applies no correction. The code found is written to
CALRES and to the slicer's DAC register; a code outside 1..62 is a `cal_fail` of that slicer.
Afterwards the assignments are put back and `cal` = 0 (with its settling wait).

### Delay sweeps (centre)

Lock mode (step 3): at each code 0..127, after the change, the code passes if every bit locks
within 4 attempts. Error mode (steps 9, 12): the code passes if every bit locks and then counts
no error over 2048 bits. The longest run of passing codes wins (the first, if two are as long);
the code chosen is floor((first + last) / 2). No passing code: the module fails, which is
`centre_fail` in steps 9 and 12 and, in step 3, a retry at another vref (below) until the third
sweep, then `lock_fail`. The chosen code is then set (with its re-seed) and lock is awaited.

### The coarse sweep's retry (design review T5, U5)

A far end with a markedly smaller swing leaves the reset vref above its ones (or, the swing taken
off the low level, below its zeros): the sweep finds no code at which every bit locks, although
the eye is open. So when the sweep at the vref held (the reset code, 34) ends with no passing
code, `seq` writes every bit's VREF to code 18 (VREF_RETRY_LO, a quarter of vref's 64 codes below
the reset code) and asks the host for the retry preset (host_req kind 3); on its answer the
sweep runs again (centre's own settling wait comes first). With no lock there either, the same
at code 50 (VREF_RETRY_HI, a quarter above). With no lock in the third sweep, `seq` writes the
reset code back to every bit's VREF and ends with `lock_fail`; it does the same on step 3's
time-out in a retry's sweep (with `timed_out`). A refused retry preset ends the training with the
host's result (scan_fail or place_fail) and VREF at the retry's code. STATUS[19:18] names the
sweep that is running or, after step 3, the one that locked. One time-out covers the step: three
sweeps of at most 1 ms each (a sweep that never locks takes about 0.5 ms in the logic bench,
docs/notes/lock-retry-smaller-swing.md) and the two host requests at the 1 ms that any host
request is given.

The retry preset is the host's (`host::retry_preset`): the typical levels' placement, grouped and
mapped to the slicers as the preset's, with every threshold taken toward vref by a half (a far
end with a smaller swing carries proportionally less ISI), and further, in steps of a sixteenth,
until every slicer's common mode, vref(code) + dac(its code) with its trim, lies inside the
comparator's tested 0.60 to 1.14 V (the architecture's strongarm row; the second review's S1
rule for the scan's own vref moves, applied to the slicers as set). If even thresholds on vref
leave a slicer outside, the host refuses with place_fail. The scaling is the host's and not the
logic's because the range is in volts: the logic holds codes only, while the host holds the
part's vref and DAC tables (the DAC's step and vref's move with VDDQ and the corner), so it can
check each slicer with its trim and refuse, where scaling in the logic (each code halved toward
its calibration code) could only be argued from the preset's size. It is also the preset's own
mapping on scaled levels, one code path with the preset, at the cost of a host request a retry.

The retry does not keep vref within SCANLIM: SCANLIM (22 to 42 at tt) is the vref range in which
every DAC code 0 to 63 stays inside the tested range, which the scan needs; the retry's slicers
sit at the scaled preset, a few tens of mV about vref, and the S1 rule is applied to them. On the
logic bench's channel at 0.45 of its swing the retry at code 18 trains to `done`, while one at
SCANLIM's code 22 does not (docs/notes/lock-retry-smaller-swing.md).

Between `seq`'s VREF writes and the host's DAC writes the slicers sit at the new vref with the
previous preset's codes; no decision is read then (the host's last write restarts the settling
wait, and the sweep begins after it).

### vref centring (vtrain)

At every vref code 0..63, written to every bit at once: after the settling wait, each bit counts
its errors over 1024 bits. A bit passes a code with no error. Each bit takes the middle
(floor) of its longest passing run (the first, if two are as long); a bit with none is a
`vref_fail`.

### The scan (S1)

For each phase p and cloud c = 2h + b (h the history, b the bit), every bit at once: the slicer
k that the assignment gives history h is moved, the others keep their codes. A qualifying bit is
one of phase p whose true history and decided history are both h and whose bit sent is b; the
decisions of qualifying bits are counted.

- Centre: the largest code at which more than 64 of 128 qualifying bits decide 1 (successive
  approximation; if even code 0 fails, the centre is 0 and the cloud is clipped low; code 63
  passing clips it high).
- Inner edge: for b = 1, the largest code at which all of 128 qualifying bits decide 1; for b = 0,
  the smallest code at which none of 128 decides 1.
- A cloud is in reach if its centre lies in 1..62 and it was measured (its counts were reached
  before the step's limit of 64 us; else `measured` = 0).
- The clouds of a run, h = 0 with b = 0 and h = 7 with b = 1, are left unmeasured when they are
  in reach: the bit before is decided by the same slicer, so while its threshold is on the far
  side of the cloud few bits qualify (docs/notes/scan-run-clouds.md). In this channel they lie
  beyond reach at about 286 mV from the middle, and 14 clouds remain for the fit elsewhere.

After all 16 clouds of both phases, the clouds clipped high are scanned again with that bit's
vref moved to SCANLIM's highest code, those clipped low with it at the lowest (the limits keep
the slicer's common mode inside the range that its bench tests; the host writes them), and the
vref code of each measurement is kept in SCAN. vref is then put back. A bit with fewer than 5
clouds in reach in a phase is a `scan_fail` (the host also refuses a fit that does not determine
every tap).

## The host (model/host)

On `host_req` kind 1 (preset): reads CALRES, maps the typical thresholds (per phase, four, from
the model's typical levels, `model/host/preset.txt`) through the offsets (below), writes DAC and
ASGN, acknowledges. On kind 3 (the coarse sweep's retry preset): reads VREF and CALRES and
writes DAC and ASGN as kind 1, with the thresholds scaled toward vref ("The coarse sweep's
retry", above). On kind 2 (place): reads SCAN, CALRES and VREF, converts each cloud in reach
to a level in mV relative to the trained vref,

    level = (vref(vref code of the measurement) - vref(trained code)) + mid(centre) - mid(cal code)
    mid(k) = (dac(k) + dac(k + 1)) / 2

(the centre and the calibration code are both the largest code whose threshold lies below the
input, so each is taken at the middle of the interval above it; on an even DAC table the half
steps cancel and the level is dac(centre) - dac(cal code) plus the vref move),

fits dc, h0, h1, h2, h3 per phase by least squares,

    level(h, b) = dc + (2b - 1) h0 + (2 d1 - 1) h1 + (2 d2 - 1) h2 + (2 d3 - 1) h3

and refuses with scan_fail unless the fit has full rank (every tap determined, S1). dc is the
eye's middle seen from the trained vref; vref's centring can miss it where its passing run is
cut by the end of vref's range (docs/notes/vref-window-clipped.md), so the host then moves each
bit's vref to the code nearest vref(trained) + dc (dc the mean of the two phases') and takes the
move off the levels. The eight
thresholds of the histories are their ISI levels, dc + sum over k of (2 dk - 1) hk, less that move; the
min-max-span dynamic program groups them into four; the groups are mapped to slicers through
their offsets: the correction of slicer s is mid(cal code of s) = (dac(cal) + dac(cal + 1)) / 2
(mV), the middle of the interval that its calibration ended in, half a step above dac(cal), so a
slicer's threshold lies within half a step of the host's figure either way (with dac(cal), the
rule before, it lay 0 to 1 step below it); the top group goes to the most negative correction;
each threshold T becomes the code c nearest to T + mid(cal code); a T beyond half a step past
code 0 or 63 is a place_fail (R7).

## The model (model/)

A bit-by-bit link simulator around the Verilated `rx_byte`: per DQ bit, the pulse and crosstalk
responses from the link bench, slicers with the DAC and vref tables, offsets and input noise,
sampling on the delay table's clock edges with RJ, DJ, per-bit DQ-DQS skew and the phase error,
the references' settling, the words into `rx_byte` on `clk150`, `ctl_clk` free-running, and the
host answering `host_req` through the register port.

## Internal interfaces (control domain)

One module a file in `rtl/`; `chosel_pkg` holds the constants. Every training module (`cal`,
`centre`, `vtrain`, `scan`) has the same frame:

```
input  clk, rst_n                  ctl_clk; asynchronous reset
input  start                       pulse from seq
input  abort                       pulse from seq (time-out or ABORT): back to idle at once
output busy                        high from start to done
output done, fail                  done pulses once at the end; fail is valid with it
output wr_en, wr_addr[12], wr_data[32]   writes into regs' registers (one a cycle), only while busy;
                                   rx_byte ORs the four modules' ports and seq's
input  cv                          a word of every bit is presented this cycle (from prbs_chk)
input  [NB][16] crx, cex, cph      bits received, bits sent (flywheel), phase of each bit
input  [NB][16][3] htrue, hdec     history from the bits sent / from the bits received
input  [NB] locked
input  settled                     no VREF, DAC or CALSW write for 16 us
input  [NB][6] vref_q; [NB][2][4][6] dac_q; [NB][2][16] asgn_q; [7] dly_q; [6] scanlim_lo, scanlim_hi
```

Packed arrays are indexed [bit][phase][slicer][code bit]; word bit 15 is the oldest. Extra ports:
`centre` has `mode` (0 lock, 1 error), `slot[2]` (which CENTRE register it writes: 0, 1, 2),
`reseed` (pulse to every `prbs_chk`) and `chosen[7]` (the code it set); `cal`, `vtrain` and
`scan` have `failmask[NB]` (held until the next start), which `regs` shows in FAILMASK.

`seq` takes `start`, `abort`, `host_ack`, `host_result[2]` (decoded by `regs` from CTRL), `wv`
(a word popped from the FIFO, for the strobe-alive counter), each module's `busy`, `done`,
`fail`, and `centre`'s `chosen`; it gives each module its `start` and `abort`, `centre` its
`mode` and `slot`, `status[32]` (STATUS without bit 11, which `rx_byte` ORs in) with
`busy`, and a write port of the frame's kind (`wr_en`, `wr_addr`, `wr_data`, at 0 while not
writing) for the coarse sweep's retry: every bit's VREF, one a cycle. `regs` takes the port, the ORed internal write port, `status`, the three fail masks,
and the flywheel's words for ERR and NBITS; it gives the code views, CFG, LANECTL, CALSW,
`settled`, and the CTRL pulses.

## The benches that train on the model

- `logic` (benches/logic.sh, no corners): `build/bin/logic_bench` runs the cases of
  tb/logic_bench.cpp on the channel of tests/cases/logic/tt (a lane run's responses and tables
  at tt): a clean channel trains to `done` and then carries 100 us of traffic with no error on
  any bit; an offset beyond the DAC ends in `cal_fail`; an inverted PRBS and a stuck-at-0 bit in
  `lock_fail` (after three sweeps, with every bit's vref back at the reset code); no strobe, and
  a strobe that stops in the coarse sweep, in `dqs_fail`; each within its steps' time-outs and
  with no other flag. On tests/cases/logic/tt_half, the same channel at half its swing (every
  response halved about the all-0 level, written by tests/cases/logic/make_half.sh; design
  review T5, U5), the case `halfswing` trains to `done` with the clean case's checks, its
  coarse sweep locked at the retry below the reset vref and every slicer's common mode inside
  0.60 to 1.14 V while the retry sweeps. With the Icarus reset test its figure is `failures`.
- `link` (benches/link.sh, every corner): the blocks at the corner (benches/chars.sh), the link
  model of 8 bits on them with the specification's jitter and +-20 ps of DQ-DQS skew, and
  `chosel_link margin`: six trainings, at three DQ-DQS arrival phases over one delay step (S3)
  and with phase 1's clock displaced by +-3 sigma of its mismatch spread (L5); after each, the
  margin at 1e-12 and 1e-15 from the BER expression. The worst is `margin_ui`, with its window
  and both sides.
- `lane`, `lane133` (benches/lane.sh): the same characterisation, one training with the lane's
  own conditions (no skew, no mismatch; `chosel_link codes`), and the transistor lane on DQ bit
  0's trained codes (L1); bench.log names them.

## Notes of the modules

The descriptions that opened each module's file, moved here so that the files open with a title
(each file's first line, repeated as the heading below); the modules themselves are the reference.

### afifo

afifo: asynchronous FIFO, depth 8, from the strobe domain (clk150) to the control domain

(ctl_clk). Gray-coded pointers, each crossing by two flops; first-word fall-through read.

The write side gets a word every other clk150 cycle (75 MHz) and the read side pops one a
ctl_clk cycle whenever one is there, so with ctl_clk above 75 MHz the FIFO does not fill. Depth
8 covers the two-flop pointer crossings both ways (about four words of latency). A write while
full is dropped and sets a sticky overflow bit, shown in the control domain (STATUS[11])
through a two-flop synchroniser; it clears only by reset. Each side resets asynchronously by
its own domain's reset.

### cal

cal: offset calibration of every slicer (docs/logic.md, "Calibration").

CALSW = 1 puts din on vref through the shunt. Then for each slicer s = 0..3 in turn, every bit
and both phases at once: the phase's assignment sends every history to s (ASGN = {8{s}}), and
a 6-step successive approximation from code 32 finds the trip. At each trial code, written to
DAC[i][p][s], the module waits for `settled` and counts the phase's next CAL_N decisions; more
than CAL_N/2 ones keep the trial bit (the trip is above). The code found goes to CALRES (bit 8:
outside 1..62, a cal_fail of that slicer) and to DAC. At the end the assignments saved at
start are put back and CALSW = 0, with its settling wait.

Sizes: one datapath per bit and phase (a 6-bit code and a 9-bit ones count) serves all four
slicers; the decisions are counted in whole words, CAL_N / PH_BITS of them (every word holds
PH_BITS decisions of each phase), so a single 5-bit word counter serves all datapaths. The
saved assignments (16 x 16 bits) are the only wide store.

### centre

centre: the DQS delay sweeps (docs/logic.md, "Delay sweeps" and "A delay-code change").

mode 0 (lock, step 3): a code passes if every bit locks within LOCK_TRIES attempts after the
change. mode 1 (error, steps 9 and 12): a code passes if every bit locks and then shows no
error over CENTRE_BITS bits. Codes 0..127 in turn; the longest run of passing codes wins (the
first of equal runs); the chosen code is floor((first + last) / 2) = first + (length - 1) / 2.
CENTRE[slot] gets {last, first, chosen}; the chosen code is then set, with its re-seed, and
lock is awaited (no lock within the attempts: fail). No passing code: CENTRE[slot] = 0, fail.

A delay-code change, on the write port: LANECTL dly_en = 0; DLY_GAP_CYC cycles later DLY;
the next cycle LANECTL clk_rst_b = 0, held DLY_GAP_CYC cycles; then clk_rst_b = 1 (the
divider released while its clock is still gated) and the next cycle dly_en = 1. Then
DISCARD_WORDS words are dropped and `reseed` pulses; this is the only re-seed. dqs_en is
written 1 (its reset value) in every LANECTL write: the frame has no view of LANECTL.

At start it clears the CENTRE registers of later slots (a run that stops before them leaves
0, "not run"), then waits for `settled`: the placement just before steps 9 and 12 writes DAC.

### deser16

deser16: one DQ bit's deserialiser, strobe domain (clk150, 8 UI a cycle at 1.2 Gb/s).

Each rising clk150 takes the bit's two 4-bit words, q0 from phase 0 and q1 from phase 1 (bit 3
oldest), as 8 bits in time order:
  order 0: q1[3] q0[3] q1[2] q0[2] q1[1] q0[1] q1[0] q0[0]
  order 1: q0[3] q1[3] q0[2] q1[2] q0[1] q1[1] q0[0] q1[0]
Order 0 (the reset value) is the lane's: each demux4 runs on its own phase's clock, and phase
1's word holds the decisions of the DQS cycles one before phase 0's (rx_lane), so its bit 3 is
the oldest of the 8 and phase 0's bit 0 the newest. Order 1 is for two words of the same four
DQS cycles, phase 0 first in each.
Every other cycle it writes a 16-bit word (bit 15 oldest) and ph_first, the phase of bit 15.
With slip = k the word's window is taken k bits further back in the stream (bit-slip), so
the 23 bits before this cycle's 8 are kept beside them (16 + 15 bits in all).

order and slip are CFG fields of the control domain. They are quasi-static: the register port
takes a CFG write only while the training is idle, done or failed, and the training's steps
(the logic design) write no CFG field, so they never change while the training uses words.
Each bit is synchronised here by two flops; the fields may be seen mixed for a cycle or two
after a write, and the words of those cycles are meaningless.

### prbs_chk

prbs_chk: one DQ bit's PRBS7 flywheel (R1), control domain (ctl_clk), a 16-bit word a cycle.

After a re-seed (and after reset) the 7 newest bits of the next word become the state of a
PRBS7 register, d[n] = d[n-6] xor d[n-7]. From then on the flywheel predicts every bit and
moves on its own predictions only (it free-runs; nothing received enters it). It counts the
errors over the next LOCK_BITS bits (LOCK_BITS / 16 words) and whether ones and zeros were
received: at most LOCK_MAX_ERR errors and both levels seen lock it, else it seeds again from
the next word. Once locked it stays locked until the next re-seed. A threshold or vref change
leaves it running: a scan at a cloud's centre errs on purpose.

A re-seed pulse acts at once: a word popped in the same cycle is the seed.

For each word, one cycle later: cv, the bits received (crx), the bits sent (cex, the
prediction; for a seed word, the bits received), each bit's phase (cph) and each bit's
history h = 4 d[n-1] + 2 d[n-2] + d[n-3], from the bits sent (htrue) and from the bits received
(hdec, the one that steered the selection tree). A word's first three bits take their history
from the previous word's last bits. locked rises with the word that completed the count.

### regs

regs: the register map of rx_byte (the logic's design, "Register map"), control domain.

Two write ports share the registers:
- the register port (addr, wdata, we): a CTRL write is taken at any time; a write to an RW
  register (and the clear of ERR and NBITS) is taken while seq is not busy, and also while
  seq waits for the host (STATUS host_req): the host answers a request by writing DAC and
  ASGN while the training is busy. A write to an R register is never taken;
- the internal port (iwe, iaddr, idata) of the training modules (cal, centre, vtrain, scan,
  ORed in rx_byte): it may write every stored register, the read-only ones included. If both
  ports write in one cycle the internal write is taken and the port's is lost; that needs a
  module writing during a host request.
CTRL, STATUS, FAILMASK, ERR and NBITS are not stored from either port: CTRL is decoded into
pulses from the register port alone, STATUS and FAILMASK are assembled from their sources, and
a write to ERR[0]'s address clears every ERR and NBITS.

rdata is the register at the addr of the previous cycle; an address that holds nothing reads 0.
Where two ranges of the map overlap (CALRES and SCAN do, with NB = 8), the one listed first in
the map is decoded, for reads and writes alike.

Settling (S4): any write to a VREF, DAC or CALSW register, from either port, reloads a counter
of SETTLE_CYC cycles; settled is high when it is 0. It also starts full at reset, since the
references start from their reset codes then.

ERR[i] counts the errors of bit i (bits received against the flywheel's bits sent) of every
word presented while every bit's flywheel is locked, and NBITS the bits compared per DQ bit
over those same words, so that ERR[i] / NBITS is bit i's error ratio. Both saturate.

### rx_byte

rx_byte: Chosel's logic for one byte: NB DQ bits and the byte's DQS delay code (the logic's

design, "rx_byte's ports" and "Internal interfaces").

Strobe domain (clk150): per bit a deser16, whose words (16 bits and the phase of the oldest)
cross into the control domain through one asynchronous FIFO, NB * 17 bits wide. Control domain
(ctl_clk, free-running): the FIFO is popped whenever it holds a word; per bit a prbs_chk
(the flywheel); regs (the register map); seq (the training order) and its modules cal,
centre, vtrain and scan, whose write ports are ORed into regs' internal port.

Reset: rst_n asserts asynchronously in both domains and is released synchronously in each,
through a two-flop reset synchroniser per clock. Every output is a register of the control
domain with a reset value: rdata and status in regs; the codes, cal and the lane's enables are
regs' stored registers themselves.

### scan

scan: the pattern-conditioned scan with the S1 rescan (docs/logic.md, "The scan").

Cloud by cloud (c = 2h + b, h the history, b the bit), every bit and both phases at once:
in each phase the slicer k that the assignment gives history h is moved, the others keep
their codes. A qualifying bit of phase p is one whose true and decided histories are both h
and whose bit sent is b (its flywheel locked); its decisions are counted, a step at a time,
until SCAN_N of them are in (whole words: the count may end a few above SCAN_N, and the
fractions below are taken over all that were counted).

  centre      the largest code at which more than half decide 1 (6-step successive
              approximation); a centre of 0 is tried once more at code 0 itself, and if
              that fails too the cloud is clipped low; a centre of 63 (code 63 passing) is
              clipped high
  inner edge  b = 1: the largest code at which all decide 1; b = 0: the smallest code at
              which none decides 1 (the same approximation on the complemented code)

A step whose counts are not reached within SCAN_STEP_CYC cycles leaves that bit's cloud
unmeasured (it drops out of the cloud's later steps). After each cloud, SCAN[i][p][c] is
written and the scanned slicer's code put back. After all 16 clouds, the clouds clipped high
are scanned again with their bit's vref at SCANLIM's highest code, then those clipped low
with it at the lowest; SCAN keeps the vref code of each measurement, and vref is put back
(with its settling wait) at the end. A cloud is in reach if it was measured and its centre is
in 1..62; a bit with fewer than MIN_CLOUDS in reach in a phase is a scan_fail (failmask).

Sizes: one successive-approximation datapath per bit and phase (16): its code, the centre
found, the code to put back, two 8-bit counts, three flags and a 3-bit count of clouds in
reach; 32 clip flags a datapath for the rescan; one step timer and one sequencer for all.

### seq

seq: the training order (docs/logic.md, "Training order and flags").

Steps 1..12 in order, one module or host request at a time:
   1 cal, 2 host preset, 3 centre (lock, CENTRE0), 4 vtrain, 5 cal, 6 host preset,
   7 scan, 8 host place, 9 centre (error, CENTRE1), 10 scan, 11 host place,
  12 centre (error, CENTRE2) only if step 9's code is more than RECENTRE_MOVE codes from
     step 3's; then done (step 13).
Step 3 with no lock: every bit's VREF to VREF_RETRY_LO (S_VREF, one bit a cycle on its write
port), host_req kind 3, the sweep again on the host's answer; then the same at VREF_RETRY_HI;
with no lock in the third sweep (or at step 3's time-out in a retry's sweep) VREF_RESET back to
every bit, then lock_fail. lretry (STATUS[19:18]) counts the retries; step 3 keeps one timer
over its three sweeps and two requests, and its time-out sets lock_fail (with timed_out) in a
retry's request as in a sweep.
Each step has its own time-out, counted from its start: a step that ends by it aborts its
module and sets its flag and timed_out. A module that ends with fail sets its step's flag. A
host request (host_req with its kind) ends with host_ack: HOST_RESULT 0 goes on, 1 sets
scan_fail, 2 (or 3) place_fail, whatever the step; a host step that times out sets
place_fail. In every step, no word (wv) for ALIVE_CYC cycles ends the training with
dqs_fail. Any end but the last sets no `done`: busy falls and `step` keeps the failing step.
START clears the flags, aborts every module, waits for them to be idle and begins at step 1;
ABORT aborts every module and goes back to idle (step 0), flags kept. ABORT wins over START.

status is STATUS's layout with bit 11 (ovf) left 0 for rx_byte to OR in.

### vtrain

vtrain: vref centring of every bit at once (docs/logic.md, "vref centring").

vref codes 0..63 in turn, written to every bit's VREF; after the settling wait each bit
counts its errors against the flywheel over VREF_BITS bits. A bit passes a code with no error
(and its flywheel locked). Each bit keeps the longest run of passing codes (the first of
equal runs) and takes its middle, floor((first + last) / 2) = first + (length - 1) / 2, as
its VREF; VWIN gets {last, first}. A bit with no passing code is a vref_fail: its VREF is put
back to the code it had at start and its VWIN is 0.

Sizes: per bit an error flag and a run tracker (current start and length, best start and
length: 26 bits); one word counter for all bits.
