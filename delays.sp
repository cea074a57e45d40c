* lane: DQS delay table at the corner
.include common.inc
.include delays_ckt.spice
.include delays_op.inc
* only the clocks are read (L7)
.save v(clk0) v(clk1)

.tran 5p p 0 20p
.control
set noaskquit
run

.endc
.end
