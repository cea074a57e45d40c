# The whole transistor lane did not finish within the bench's 40 minutes

**Seen:** with rdac6, xbar and muxtree in transistors (the DQS path and the demultiplexers still
behavioural), `signoff sim signoff/lane.toml lane --corner tt` stopped at the bench's 40-minute
limit in the lane's transient; the delay table alone (128 codes, 640 ns of the DQS path) took
13 minutes once the DQS path was in transistors.

**Causes,** from runs of 30 to 40 ns of the lane's own deck by hand with `rusage everything`
(kept in no file; the figures below are what those runs printed):

- Time points. ngspice puts a time point at every breakpoint, and every point of a PWL source
  is one; the channel's lines carry them to the receiver. The stimulus wrote eleven points an
  edge on five lines: the channel and drivers alone took 3694 time points for 40 ns with them,
  2785 with five points an edge, 2010 with smooth sources (the 20 ps step limit). The first
  decks also limited the step to 5 ps between edges.
- Device evaluation. About 2400 MOS devices cost some 10 ms of matrix loading an iteration.
  Replacing a block by its behavioural placeholder in a 32 ns run took off, of 130 s of loading:
  the eight DAC ladders 28 s, the crossbars 20 s, the demultiplexers 20 s, the comparators 13 s,
  delay line and clock generator 12 s, vref 9 s.
- The solver. The default sparse solver spent about 1.7 ms an iteration factoring.

**Fixes:**

- `chosel stim` writes each edge as four straight segments (five points), not ten.
- Every run limits the step to 20 ps between edges (`.tran 5p T 0 20p`), not 5 ps.
- KLU (`.option klu`) for the pulse and lane runs: a 30 ns run at tt took 3 min 10 s with KLU
  alone against 3 min 56 s with KLU and bypass; bypass also made the lane's operating point fail
  at ff ("Timestep too small; initial timepoint"), while KLU alone converged. The delay table's
  run stopped with KLU at its first code step ("Timestep too small" on a code source's branch,
  then 20 ps steps): it keeps the default solver, and its code steps take 100 ps.
- The crossbar and the demultiplexer were rebuilt with about half their devices
  (docs/notes/xbar-demux4-device-count.md).
- The delay table measures the 16 coarse and 7 fine codes and composes the 128 (code 127 checks
  the sum); at tt the sum lay within 8.5 ps of all 128 codes measured one by one.
- The four characterisation runs, and then the lane's two windows of the stream, run side by
  side, each an ngspice of one thread.
