* core alone
.subckt core vdd vss x
R1 vdd x 1k
.ends core
