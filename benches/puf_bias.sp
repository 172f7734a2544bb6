puf_bias: one puf_bit precharged, released and resolved by its own mismatch

* Bit, with RBL held high and RWL low
Xdut VDD VSS VDDQ PRE_N EVAL RWL RBL udslice_puf_bit

* Supplies
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Vvddq VDDQ 0 {vdd}
Vrbl RBL 0 {vdd}
Vrwl RWL 0 0

* Precharge and evaluation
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
