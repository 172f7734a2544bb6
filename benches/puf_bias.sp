puf_bias: one puf_bit precharged, released and resolved by its own mismatch
* Bench of the locked row puf_bias: prints ones (1 when Q ends above QB) and, from the same run, the
* differential voltage 100 ps into the evaluation and the time that the latch takes to split by vdd/2.
* RBL is held at vdd as col_sense precharges it, and RWL stays low.

Xdut VDD VSS VDDQ PRE_N EVAL RWL RBL puf_bit

* Supplies: VDDQ equals VDD
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Vvddq VDDQ 0 {vdd}
Vrbl RBL 0 {vdd}
Vrwl RWL 0 0

* Phases: precharge until 1 ns, PRE_N high at 1.05 ns, EVAL high from 1.10 to 1.15 ns
Vpre PRE_N 0 PWL(0 0 1n 0 1.05n {vdd})
Veval EVAL 0 PWL(0 0 1.1n 0 1.15n {vdd})

.tran 1p 2.5n

* Figures
.meas tran q_end FIND v(xdut.q) AT=2.4n
.meas tran qb_end FIND v(xdut.qb) AT=2.4n
.meas tran ones PARAM='q_end > qb_end ? 1 : 0'
.meas tran dv_100p FIND par('v(xdut.q)-v(xdut.qb)') AT=1.225n
.meas tran t_split TRIG v(EVAL) VAL={vdd/2} RISE=1 TARG par('abs(v(xdut.q)-v(xdut.qb))') VAL={vdd/2} RISE=1
.meas tran t_split_ns PARAM='t_split*1e9'

.end
