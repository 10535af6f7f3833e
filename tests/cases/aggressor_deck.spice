* Aggressor bench case: two inverters on a 1 ohm, 1 nH return (test input)
Vvddd vddd 0 {vdd}
Rret vssa ret1 1 noisy=0 m=1
Lret ret1 ret2 1n m=1
Vret ret2 0 0
Vclk clk 0 pulse(0 {vdd} {tlogic} 100p 100p 49.9n 100n)
xinv[1] clk vssa vssa vddd vddd y[1] sky130_fd_sc_hd__inv_4
xinv[0] clk vssa vssa vddd vddd y[0] sky130_fd_sc_hd__inv_4
Cy[1] y[1] vssa 20f m=1
Cy[0] y[0] vssa 20f m=1
