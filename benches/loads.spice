* output loads
cip bb_ip 0 1p
cin bb_in 0 1p
cqp bb_qp 0 1p
cqn bb_qn 0 1p
ri bb_ip bb_in 20k
rq bb_qp bb_qn 20k
