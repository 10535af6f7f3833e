magic
tech sky130A
magscale 1 2
<< labels >>
rlabel metal1 -20 548 IN
port 1 nsew
<< end >>
