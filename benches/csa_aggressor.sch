v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CSA pickup from on-die logic} -60 -420 0 0 0.6 0.6 {}
T {Board supplies, detector and test charge} -60 -200 0 0 0.3 0.3 {}
T {Die ground: VSSA and VSSD joined, 1 ohm and 1 nH to the board ground} 460 240 0 0 0.3 0.3 {}
T {16 inverters, 20 fF each, toggled at 10 MHz} -60 240 0 0 0.3 0.3 {}
T {Ideal CR-RC shaper, tau = 1 us, unity gain} 980 -200 0 0 0.3 0.3 {}
N 0 -50 0 -30 {lab=vdda}
N 0 30 0 50 {lab=0}
C {devices/vsource.sym} 0 0 0 0 {name=Vvdda value=\{vdd\}}
C {devices/lab_pin.sym} 0 -50 0 0 {name=l1 lab=vdda}
C {devices/gnd.sym} 0 50 0 0 {name=l2 lab=0}
N -140 -50 -140 -30 {lab=vddd}
N -140 30 -140 50 {lab=0}
C {devices/vsource.sym} -140 0 0 0 {name=Vvddd value=\{vdd\}}
C {devices/lab_pin.sym} -140 -50 0 0 {name=l3 lab=vddd}
C {devices/gnd.sym} -140 50 0 0 {name=l4 lab=0}
N 140 -50 140 -30 {lab=test}
N 140 30 140 50 {lab=0}
C {devices/vsource.sym} 140 0 0 0 {name=Vtest value="dc 0 pwl(0 0 1u 0 1.001u \{-vstep\})"}
C {devices/lab_pin.sym} 140 -50 0 0 {name=l5 lab=test}
C {devices/gnd.sym} 140 50 0 0 {name=l6 lab=0}
N 260 -50 260 -30 {lab=test}
N 260 30 260 50 {lab=in}
C {devices/capa.sym} 260 0 0 0 {name=Ctest value=50f m=1}
C {devices/lab_pin.sym} 260 -50 0 0 {name=l7 lab=test}
C {devices/lab_pin.sym} 260 50 0 0 {name=l8 lab=in}
N 380 -50 380 -30 {lab=in}
N 380 30 380 50 {lab=0}
C {devices/capa.sym} 380 0 0 0 {name=Cdet value=2p m=1}
C {devices/lab_pin.sym} 380 -50 0 0 {name=l9 lab=in}
C {devices/gnd.sym} 380 50 0 0 {name=l10 lab=0}
N 510 0 530 0 {lab=in}
N 710 0 730 0 {lab=out}
N 620 -90 620 -70 {lab=vdda}
N 620 70 620 90 {lab=vssa}
C {csa.sym} 620 0 0 0 {name=xdut}
C {devices/lab_pin.sym} 510 0 0 0 {name=l11 lab=in}
C {devices/lab_pin.sym} 730 0 0 1 {name=l12 lab=out}
C {devices/lab_pin.sym} 620 -90 0 0 {name=l13 lab=vdda}
C {devices/lab_pin.sym} 620 90 0 0 {name=l14 lab=vssa}
N 860 -50 860 -30 {lab=out}
N 860 30 860 50 {lab=vssa}
C {devices/capa.sym} 860 0 0 0 {name=Cload value=0.5p m=1}
C {devices/lab_pin.sym} 860 -50 0 0 {name=l15 lab=out}
C {devices/lab_pin.sym} 860 50 0 0 {name=l16 lab=vssa}
N 520 310 520 330 {lab=vssa}
N 520 390 520 410 {lab=ret1}
C {devices/res.sym} 520 360 0 0 {name=Rret value="1 noisy=0" m=1}
C {devices/lab_pin.sym} 520 310 0 0 {name=l17 lab=vssa}
C {devices/lab_pin.sym} 520 410 0 0 {name=l18 lab=ret1}
N 640 310 640 330 {lab=ret1}
N 640 390 640 410 {lab=ret2}
C {devices/ind.sym} 640 360 0 0 {name=Lret value=1n m=1}
C {devices/lab_pin.sym} 640 310 0 0 {name=l19 lab=ret1}
C {devices/lab_pin.sym} 640 410 0 0 {name=l20 lab=ret2}
N 760 310 760 330 {lab=ret2}
N 760 390 760 410 {lab=0}
C {devices/ammeter.sym} 760 360 0 0 {name=Vret savecurrent=false}
C {devices/lab_pin.sym} 760 310 0 0 {name=l21 lab=ret2}
C {devices/gnd.sym} 760 410 0 0 {name=l22 lab=0}
N 0 310 0 330 {lab=clk}
N 0 390 0 410 {lab=0}
C {devices/vsource.sym} 0 360 0 0 {name=Vclk value="pulse(0 \{vdd\} \{tlogic\} 100p 100p 49.9n 100n)"}
C {devices/lab_pin.sym} 0 310 0 0 {name=l23 lab=clk}
C {devices/gnd.sym} 0 410 0 0 {name=l24 lab=0}
N 160 360 180 360 {lab=clk}
N 260 360 280 360 {lab=y[15:0]}
C {sky130_stdcells/inv_4.sym} 220 360 0 0 {name=xinv[15:0] VGND=vssa VNB=vssa VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 360 0 0 {name=l25 lab=clk}
C {devices/lab_pin.sym} 280 360 0 1 {name=l26 lab=y[15:0]}
N 360 310 360 330 {lab=y[15:0]}
N 360 390 360 410 {lab=vssa}
C {devices/capa.sym} 360 360 0 0 {name=Cy[15:0] value=20f m=1}
C {devices/lab_pin.sym} 360 310 0 0 {name=l27 lab=y[15:0]}
C {devices/lab_pin.sym} 360 410 0 0 {name=l28 lab=vssa}
N 1060 -50 1060 -30 {lab=buf1}
N 1060 30 1060 50 {lab=0}
N 1000 -20 1020 -20 {lab=out}
N 1000 20 1020 20 {lab=0}
C {devices/vcvs.sym} 1060 0 0 0 {name=Ebuf1 value=1}
C {devices/lab_pin.sym} 1060 -50 0 0 {name=l29 lab=buf1}
C {devices/gnd.sym} 1060 50 0 0 {name=l30 lab=0}
C {devices/lab_pin.sym} 1000 -20 0 0 {name=l31 lab=out}
C {devices/gnd.sym} 1000 20 0 0 {name=l32 lab=0}
N 1170 -50 1170 -30 {lab=buf1}
N 1170 30 1170 50 {lab=diff}
C {devices/capa.sym} 1170 0 0 0 {name=Cdiff value=1p m=1}
C {devices/lab_pin.sym} 1170 -50 0 0 {name=l33 lab=buf1}
C {devices/lab_pin.sym} 1170 50 0 0 {name=l34 lab=diff}
N 1280 -50 1280 -30 {lab=diff}
N 1280 30 1280 50 {lab=0}
C {devices/res.sym} 1280 0 0 0 {name=Rdiff value="1Meg noisy=0" m=1}
C {devices/lab_pin.sym} 1280 -50 0 0 {name=l35 lab=diff}
C {devices/gnd.sym} 1280 50 0 0 {name=l36 lab=0}
N 1440 -50 1440 -30 {lab=buf2}
N 1440 30 1440 50 {lab=0}
N 1380 -20 1400 -20 {lab=diff}
N 1380 20 1400 20 {lab=0}
C {devices/vcvs.sym} 1440 0 0 0 {name=Ebuf2 value=1}
C {devices/lab_pin.sym} 1440 -50 0 0 {name=l37 lab=buf2}
C {devices/gnd.sym} 1440 50 0 0 {name=l38 lab=0}
C {devices/lab_pin.sym} 1380 -20 0 0 {name=l39 lab=diff}
C {devices/gnd.sym} 1380 20 0 0 {name=l40 lab=0}
N 1550 -50 1550 -30 {lab=buf2}
N 1550 30 1550 50 {lab=integ}
C {devices/res.sym} 1550 0 0 0 {name=Rint value="1Meg noisy=0" m=1}
C {devices/lab_pin.sym} 1550 -50 0 0 {name=l41 lab=buf2}
C {devices/lab_pin.sym} 1550 50 0 0 {name=l42 lab=integ}
N 1660 -50 1660 -30 {lab=integ}
N 1660 30 1660 50 {lab=0}
C {devices/capa.sym} 1660 0 0 0 {name=Cint value=1p m=1}
C {devices/lab_pin.sym} 1660 -50 0 0 {name=l43 lab=integ}
C {devices/gnd.sym} 1660 50 0 0 {name=l44 lab=0}
N 1820 -50 1820 -30 {lab=shaped}
N 1820 30 1820 50 {lab=0}
N 1760 -20 1780 -20 {lab=integ}
N 1760 20 1780 20 {lab=0}
C {devices/vcvs.sym} 1820 0 0 0 {name=Eshaped value=1}
C {devices/lab_pin.sym} 1820 -50 0 0 {name=l45 lab=shaped}
C {devices/gnd.sym} 1820 50 0 0 {name=l46 lab=0}
C {devices/lab_pin.sym} 1760 -20 0 0 {name=l47 lab=integ}
C {devices/gnd.sym} 1760 20 0 0 {name=l48 lab=0}
C {devices/code_shown.sym} -60 560 0 0 {name=control only_toplevel=true value="* Step the test source by 20 mV for 1 fC; start the logic after the first run
.param vstep = 0.02
.param tlogic = 1
.control
option noinit

* Reach every operating point through a 2 ms power-up transient at steps of
* 200 ns or less, because the reset holds IN with picoamps and Newton iterations
* from zero can settle on false states of the poly resistor model
optran 0 0 0 200n 2m 0

* Inject 1 fC at 1 us with the logic quiet for the shaper's peak per fC,
* which comes about 1 us later
tran 1n 3.5u 0 5n
meas tran quiet find v(shaped) at=0.99u
meas tran top max v(shaped) from=1u to=3.5u
let per_fc = (top - quiet) * 1000
echo \\"shaper_peak_mv_per_fc = $&per_fc\\"
set per_fc = \\"$&per_fc\\"

* Toggle the logic for 2.5 us from 20 ns with no charge. Let the truncation
* error at a relative tolerance of 1e-5 set the steps, up to 100 ps, while the
* return rings near 6 GHz; fixed steps of 5, 10 and 20 ps each leave a different
* disturbance. Keep only the vectors that the figures read.
alterparam vstep = 0
alterparam tlogic = 20n
reset
optran 0 0 0 200n 2m 0
option reltol=1e-5
save v(shaped) v(vssa) i(vret)
tran 10p 2.52u 0 100p

* Take the largest shaper disturbance from its value before the logic starts
meas tran base find v(shaped) at=19n
let dist = abs(v(shaped) - base) * 1000
meas tran worst max dist from=20n to=2.52u
let pickup = worst / $per_fc
echo \\"pickup_fc = $&pickup\\"

* Take the die ground's bounce against the board ground, and the return current
let bounce = abs(v(vssa)) * 1000
meas tran bounce_max max bounce from=20n to=2.52u
echo \\"bounce_mv = $&bounce_max\\"
let iret = abs(i(vret)) * 1000
meas tran peak max iret from=20n to=2.52u
echo \\"peak_ma = $&peak\\"
let slope = abs(deriv(i(vret))) * 1e-6
meas tran slew max slope from=20n to=2.52u
echo \\"slew_ma_ns = $&slew\\"

* Integrate the return's charge over one clock period, less the quiescent current
meas tran iq find i(vret) at=1.019u
meas tran qperiod integ i(vret) from=1.019u to=1.119u
let period = (qperiod - iq * 100n) * 1e12
echo \\"period_pc = $&period\\"
.endc"}
