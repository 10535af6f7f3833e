magic
tech sky130A
magscale 1 2
<< labels >>
rlabel metal1 -20 548 1866 616 0 IN
port 1 nsew

port 2 nsew
<< end >>
