magic
tech sky130A
magscale 1 2
<< labels >>
rlabel metal1 -20 548 1866 616 0 IN
rlabel metal1 -20 656 1866 724 0 OUT
<< end >>
