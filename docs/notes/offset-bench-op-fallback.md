# offset bench: the sample that stopped (ngspice's transient operating point)

**What stopped.** In the run m_off_ss20 (commit e166fbd, `signoff sim signoff/lane.toml
offset_design --corner ss --samples 20 -j 2`) ss sample 5 stopped at the bench's check that its
decks drew the same mismatch sample: vref's tap 0 read 0.661418 V in offset_dc.sp against
0.661482 V in offset_op.sp, 64 uV against the check's 10 uV.

**Cause.** offset_dc.sp did not solve its DC sweep's first point (the driver at 0, cal = 0, vref
at code 34). Its homotopy was Newton, then source stepping (`gminsteps=0`); source stepping failed
there, and ngspice-45 then falls back by default to its *transient operating point* (`optran`:
a transient of 10 us from the start, whose last state it takes for the operating point, with no
test that the circuit has settled). The references had not: in that state vbg read 1.1410 V
against 1.1913 V in the DC solution, vhi 1.0457 V against 0.9969 V, vlo 0.6051 V against
0.6243 V, and vref's 64 taps lay 15 to 122 uV under their DC values (the largest at the selected
tap, 34). Both decks drew the same sample, and the check was right to stop the run: the deck's
solution was not a DC solution, and its din levels and vref code came from it.

Probes (ss sample 5 on a copy of commit e166fbd, the bench run by hand through benches/offset.sh
with the sample's header and cells from a `signoff sim` run folder; scratch decks not kept):

| deck | how its operating point was found | vref's taps against offset_op.sp's |
|---|---|---|
| offset_dc.sp as committed (DC sweep's first point) | source stepping failed, transient op (10 us) | 15 to 122 uV under |
| one cold `op` at the same state (cal = 0, driver at 0, code 34), same options | the same: source stepping failed, transient op | the same values to the last digit printed |
| the same `op` with ngspice's default homotopy (Newton, dynamic then true gmin stepping) | true gmin stepping | 0.9 to 2.2 uV |
| the same `op` run twice, the second from the first's transient-op state | source stepping | 10 to 15 uV |

So the two decks' different states (cal, the driver, vref's code) move the taps by about 2 uV;
what moved them by up to 122 uV was the unsettled transient. The last row is another DC solution,
not a tolerance: with `reltol=1e-6` it still lies 13 uV from the cold one on vref, with the SR
latches of slicers 1 and 4 in the other state and every comparator's precharged common-source node
(high impedance, set by leakage) about 2 mV away. The circuit has several DC solutions, and the
check holds between decks that each solve from a cold start, as both do. The same sample on this branch
(commit e7065ba's termination, which moves din's levels) solves offset_dc.sp by source stepping
and its taps agree within 2.3 uV: the failure is not gone, only not met by that sample.

**Fix (benches/blocks/gen_offset.py, benches/offset.sh).** No deck of the bench takes ngspice's
transient operating point: each control script sets the homotopy with ngspice's `optran`
command, whose step of 0 turns the transient operating point off.
- offset_dc.sp and offset_op.sp: Newton, then source stepping (`optran 1 0 1 0 1u 0`, as before
  but for the fallback). Where ngspice finds no operating point that way, offset.sh runs the
  deck's copy offset_dc_gmin.sp or offset_op_gmin.sp (`optran 1 1 1 0 1u 0`: Newton, gmin
  stepping, then source stepping) in its place, says so in the run's log, and keeps the first
  attempt's log and notes as NAME_src.log and NAME_src.err. Either deck gives a DC solution, or
  none and an error that ends the run.
- offset_run.sp: ngspice's own homotopy for the transients' operating points (Newton, gmin
  stepping, source stepping) without the transient operating point (`optran 1 1 1 0 1u 0`): an
  operating point not found stops the run with an error in place of starting from a state that
  does not hold the references' `.ic` nodes.

The check's 10 uV is not loosened: both decks solved to a DC solution agree within about 2 uV.

ss sample 5 on the copy of commit e166fbd with the fix: offset_dc.sp's source stepping failed
(1,342 iterations, 7.8 s), offset_dc_gmin.sp solved both points by true gmin stepping (3,630
iterations, 10.6 s, against 2,756 and 9.3 s for the stepping and the transient op before), vref
code 36, the taps within 2.2 uV, cal codes 30 32 32 30 32 32 31 32, residual 7.064 mV (code 1;
4.97 and 0.11 at codes 31 and 62), before_mv 10.83 mV, cpu_min 0.78. On this branch the same
sample gave residual 5.322 mV and before_mv 12.889 mV with the taps within 2.3 uV before the
charge tolerance went to 3 fC, and 5.678 mV in the 20 ss samples of the bench of commit 90f95d8
(run build/off_ss20, every sample measured, no deck needing its gmin copy; docs/notes/
offset-trim-middle.md, "On the bench of commit 90f95d8").
