magic
tech sky130A
<< labels >>
rlabel locali 213 221 247 323 0 A0
port 1 nsew signal input
rlabel pwell 56 60 90 94 0 VNB
port 5 nsew ground bidirectional
rlabel nwell 56 280 90 314 0 VPB
port 6 nsew power bidirectional
<< end >>
