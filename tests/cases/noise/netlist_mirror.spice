* mirror alone
.subckt mirror vdd vss vbp
R1 vdd vbp 1k
.ends mirror
