magic
tech sky130A
magscale 1 2
timestamp 1766620800
<< metal1 >>
rect 0 0 200 48
rect 0 442 200 490
rect 80 48 120 442
<< metal2 >>
rect 20 100 60 400
rect 140 100 180 400
<< labels >>
rlabel metal1 80 7 120 41 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 80 449 120 483 0 VPWR
port 1 nsew power bidirectional
rlabel metal2 140 231 180 259 0 VPB
port 3 nsew power bidirectional
rlabel metal2 20 231 60 259 0 VNB
port 4 nsew ground bidirectional
<< end >>
