* core and mirror
.subckt core vdd vss x
R1 vdd x 1k
.ends core
.SUBCKT mirror vdd vss vbp
R1 vdd vbp 1k
.ends mirror
