# dac bench: 7 CPU-minutes a run, made about 1 by starting each code from node sets

**Seen.** With bgr and dacref in transistors, the dac deck (64 codes at vref code 34, codes 0,
31, 32 and 63 at vref codes 0 and 63, each an operating point of a dc sweep) took about 7
CPU-minutes at tt and 11 to 14 minutes of wall time in the CI run of commit 9de2f93, so it ran by
hand as dac_design, out of CI, with its rows, the S2 mismatch rows and the planted ladder slip on
signoff/pending (docs/notes/ci-time-block-benches.md).

**Cause.** signoff runs ngspice in its HSPICE compatibility mode (`ngbehavior=hsa`), in which
every op, and every point of a dc sweep, is solved from scratch. From a cold start dacref's
two-stage amplifiers (and the bandgap's loop) make Newton's method cycle, so every point fell
back to gmin stepping or a transient op (docs/notes/dacref-dc-sweep.md). Why Newton's method
cycles there is still not found (signoff/pending, dac-speed).

**Fix.** The bench is now a command bench, `benches/dac.sh` (the deck benches/blocks/dac.sp and
its entry dac_design are removed; the circuit, sweeps, figures, sentinels and failure messages
are the deck's, written out by the script). For each vref code (34, 0, 63) a first deck solves
one op of the same circuit (ladder code 32) through the fallbacks and prints it whole; the
nodes of xbgr and xdacref and the nets vbg, ibias_dac, vref, vhi and vlo then go into the sweep
deck as `.nodeset` lines (benches/nodeset.sh), and every point of its sweeps converges from them
with no fallback (no gmin-stepping note in any sweep log at tt, ss, ff, nor in the 20 mismatch
samples at tt). One op serves all 64 codes, since the ladders' current moves vhi and vlo by
microvolts; vref's code moves dacref's nodes by up to 0.2 V, so each vref code has its own op.
Both decks include the same header with its `.option seed`, so under `--samples` the node sets
are the sample's own solution.

**Tolerance.** From node sets, Newton's method stopped as soon as the default tolerances were
met, which left each code's output up to about 1 uV from the gmin-stepped point: at tt the
largest step read 5.92407 mV (DNL 0.852%) against 5.92472 mV (0.863%) with reltol 1e-5 and
vntol 1e-8, and reltol 1e-6 (vntol 1e-9, abstol 1e-14) gave the latter to every printed digit,
at the same CPU time (the code-34 sweep deck of the tt run, rerun by hand with each option line).
The sweep decks carry `.option reltol=1e-5 vntol=1e-8`.

**Check against the old deck** (its figures from the CI run of commit 9de2f93; the cells are
unchanged since): `signoff sim signoff/lane.toml dac --corner C` with the bench of commit
3a80b24, before the S2 rows read it (no samples):

| corner | range_mv, old / new | step_mv, old / new | CPU (user + sys) | wall |
|---|---|---|---|---|
| tt | 184.86 / 184.861 | 5.925 / 5.92472 | 60.3 s | 62 s |
| ss | 183.73 / 183.725 | 5.889 / 5.88941 | 51.9 s | 53 s |
| ff | 184.58 / 184.580 | 5.918 / 5.91784 | 84.1 s | 84 s |

Full scale +0.24 / -0.40 / +0.12%, centring -0.16 / -0.13 / -0.21 mV and DNL 0.86 / 0.90 /
0.87% at tt / ss / ff, as the old deck's run gave them (to its printed digits). Of a run's time,
the three first ops take about 10 s each (gmin stepping), the 64-code sweep about 22 s and the
two short cases about 4 s each (tt, from the files' times). A mismatch sample at tt: 20 samples took 1269
CPU-seconds with the nominal run (`--samples 20 -j 1`), about 1 CPU-minute a sample, so the S2 rows
run at tt alone.

**Back in CI with it.** The rows dac_range and dac_step at every corner; the second review's
S2 rows at tt (20 samples, about 20 CPU-minutes: both rows missed, docs/blocks.md); the planted
ladder slip (tests/faults/dac_msb_array_string.patch, entry dac_msb_array_string) makes dac_step
20.65, 20.51 and 20.63 mV at tt, ss and ff on a patched copy of the tree (`signoff sim
signoff/lane.toml dac --corner C --samples 0 -j 1`), against 5.925 mV at tt on the clean tree. A
sweep deck with its code-34 sweep cut to codes 0 to 62 (a copy) stopped the bench with "dac: no
operating point at vref code 34, code 63" and a non-zero exit (R12).
