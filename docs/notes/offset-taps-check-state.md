# offset bench: the taps check at sf, 105 C (the decks' states)

**What stopped.** In the sweep's run of the offset bench at the crossed point sf_hot (sf, VDD
1.71 V, VDDQ 1.14 V, 105 C, res/cap high; `signoff sim sweep/pvt.toml offset --corner sf_hot --at
temp=105 --samples 0` by sweep/run.sh on commit 37d18eb; its record was not committed) the bench
stopped
at its check that offset_dc.sp and offset_op.sp drew the same mismatch sample: vref's tap 0 read
0.661188 V in offset_dc.sp against 0.661213 V in offset_op.sp, and every tap lay 19.6 to 31.4 uV
apart, against the check's 10 uV. It was the nominal run: there was no sample to differ. At the
other eleven points of that sweep the taps agreed within 0.1 to 4.9 uV.

**Cause.** The check compared the taps in two states. offset_dc.sp read them at its DC sweep's
first point (cal = 0, the driver at 0, din at 0.494 V, vref at code 34); offset_op.sp at the
calibration's start (cal = 1, the driver parked at VDDQ, vref at the chosen code, 36). With
cal = 0 calsw's shunt is off, with vref's tap on one side and din, 0.31 V lower, on the other; its
off leakage, 2.98 nA at sf_hot in the frontend bench (cal_shunt_off_leak_na, against 0.31 nA at
ss_hot_vqhi and 1.53 nA at ff_hot), is drawn out of the selected tap through vref's string, about
57 kohm there (the vref bench's rout_kohm at sf_hot, res high). The differences peak at tap 34,
the tap that offset_dc.sp selects, by 31.4 uV, and fall off along the string both ways, as a
current drawn at that tap does. The bench's earlier note (docs/notes/offset-bench-op-fallback.md)
found the two states about 2 uV apart at ss; hot on the fast PMOS and slow NMOS corner they are
not.

Probes on a copy of the sf_hot run's folder (its header and cells; ngspice by hand with
SPICE_USERINIT_DIR set to the run's spice/ folder; scratch decks in build/, not kept):

| offset_dc.sp's taps read at | largest distance from offset_op.sp's taps |
|---|---|
| the DC sweep's first point (the bench of commit 37d18eb) | 31.4 uV |
| an op after the sweep, cal = 1, the driver at VDDQ, code 34 | 9.9 uV |
| an op after the sweep, cal = 1, the driver at VDDQ, code 36 (offset_op.sp's state) | 13.8 uV |
| offset_op.sp's own op run a second time, from its first solution | 13.1 uV |
| `reset`, then a cold op at the chosen code (code parameters set by `alterparam`) | 0.49 uV (the echo's six digits) |

An op solved from another analysis's solution lands on another DC solution of the circuit
(the earlier note: the SR latches, bistable at the operating point, and the comparators'
precharged nodes set by leakage), about 13 uV from the cold one on vref's taps: a warm op in the
same state is no fair comparison either. Only the same state from a cold start is.

**Fix (benches/blocks/gen_offset.py, benches/offset.sh; the check's 10 uV is kept).** vref's code
sources take parameters (vrbit5..vrbit0) in all three decks, with each deck's code as before.
offset_dc.sp chooses the code as before, from its DC sweep; then it sets the code parameters to
that code by `alterparam`, `reset`s the circuit (every source back to the circuit's values: cal = 1,
the driver parked at VDDQ, as offset_op.sp has them; the run keeps its mismatch sample across
alterparam and reset, `signoff help spec`), sets its homotopy again (reset drops it), solves one
cold op and prints the 64 taps from it. The check then compares the same circuit in the same
state, each from a cold start. It costs offset_dc.sp one op: 8.78 against 5.67 CPU-seconds on the
sf_hot copy, about 3 CPU-seconds a run, some 3 CPU-minutes for CI's 60 offset runs. The code
choice, the other decks and the figures are unchanged.

**Runs with the fix.** The sweep's offset runs at the twelve crossed points on commit f2c50b2 (the
bench of commit f106554; `KEEP=1 JOBS=2 BENCHES=offset bash sweep/run.sh`, run folders
build/sweep/POINT.offset; their records have since given way to the final sweep's): every run
ended with status 0, the taps within 0.1 to 0.5 uV at the six points with VDDQ 1.14 V (sf_hot
0.5 uV) and within 3.7 to 4.9 uV at the six with VDDQ 1.26 V. The latter is the echo's six
significant digits on taps above 1 V (up to 5 uV): on a copy of the ff_hot run, offset_dc.sp's
last op and offset_op.sp's op are the same solution to the last digit of `print all` on every node.
At the eleven points that had run before (commit 37d18eb) all 58 figures of each record are the
same. Under mismatch, `signoff sim signoff/lane.toml offset --corner tt --samples 2 -j 2` (run
build/off_tt_s2 on commit f2c50b2): both samples' taps within 0.5 uV, so the reset kept each
run's sample; residual 8.204 and 9.096 mV, 133.5 CPU-seconds for the two.

In the final sweep (records sweep/runs/POINT.offset.log on commit 79cabab: the same bench, the
merged cells with the bandgap's mend and vref's transmission gates) every one of the twelve runs
ended with status 0, so the check held at each point; the records keep the figures, not the
check's distances, which were not read there. Their residuals: docs/blocks.md, "The blocks at the
crossed points".
