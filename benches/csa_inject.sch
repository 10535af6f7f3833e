v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CSA charge collection, rise time and loop gain} -60 -420 0 0 0.6 0.6 {}
T {Supply, detector and test charge} -60 -200 0 0 0.3 0.3 {}
T {Ideal CR-RC shaper, tau = 1 us, unity gain} 980 -200 0 0 0.3 0.3 {}
T {Loop-gain copy, 1 V AC into IN over a servo that holds OUT at the baseline} -60 380 0 0 0.3 0.3 {}
N 0 -50 0 -30 {lab=vdda}
N 0 30 0 50 {lab=0}
N 140 -50 140 -30 {lab=test}
N 140 30 140 50 {lab=0}
N 260 -50 260 -30 {lab=test}
N 260 30 260 50 {lab=in}
N 380 -50 380 -30 {lab=in}
N 380 30 380 50 {lab=0}
N 510 0 530 0 {lab=in}
N 710 0 730 0 {lab=out}
N 620 -90 620 -70 {lab=vdda}
N 620 70 620 90 {lab=0}
N 860 -50 860 -30 {lab=out}
N 860 30 860 50 {lab=0}
N 1060 -50 1060 -30 {lab=buf1}
N 1060 30 1060 50 {lab=0}
N 1000 -20 1020 -20 {lab=out}
N 1000 20 1020 20 {lab=0}
N 1170 -50 1170 -30 {lab=buf1}
N 1170 30 1170 50 {lab=diff}
N 1280 -50 1280 -30 {lab=diff}
N 1280 30 1280 50 {lab=0}
N 1440 -50 1440 -30 {lab=buf2}
N 1440 30 1440 50 {lab=0}
N 1380 -20 1400 -20 {lab=diff}
N 1380 20 1400 20 {lab=0}
N 1550 -50 1550 -30 {lab=buf2}
N 1550 30 1550 50 {lab=integ}
N 1660 -50 1660 -30 {lab=integ}
N 1660 30 1660 50 {lab=0}
N 1820 -50 1820 -30 {lab=shaped}
N 1820 30 1820 50 {lab=0}
N 1760 -20 1780 -20 {lab=integ}
N 1760 20 1780 20 {lab=0}
N 0 530 0 550 {lab=lg_vdda}
N 0 610 0 630 {lab=0}
N 140 530 140 550 {lab=lg_drive}
N 140 610 140 630 {lab=0}
N 260 530 260 550 {lab=lg_drive}
N 260 610 260 630 {lab=lg_in}
N 380 530 380 550 {lab=lg_in}
N 380 610 380 630 {lab=0}
N 480 530 480 550 {lab=lg_in}
N 480 610 480 630 {lab=0}
N 610 580 630 580 {lab=lg_in}
N 810 580 830 580 {lab=lg_out}
N 720 490 720 510 {lab=lg_vdda}
N 720 650 720 670 {lab=0}
N 960 530 960 550 {lab=lg_out}
N 960 610 960 630 {lab=0}
C {devices/vsource.sym} 0 0 0 0 {name=Vvdda value=\{vdd\}}
C {devices/lab_pin.sym} 0 -50 0 0 {name=l1 lab=vdda}
C {devices/gnd.sym} 0 50 0 0 {name=l2 lab=0}
C {devices/vsource.sym} 140 0 0 0 {name=Vtest value="dc 0 pwl(0 0 500n 0 501n \{-vstep\})"}
C {devices/lab_pin.sym} 140 -50 0 0 {name=l3 lab=test}
C {devices/gnd.sym} 140 50 0 0 {name=l4 lab=0}
C {devices/capa.sym} 260 0 0 0 {name=Ctest value=50f m=1}
C {devices/lab_pin.sym} 260 -50 0 0 {name=l5 lab=test}
C {devices/lab_pin.sym} 260 50 0 0 {name=l6 lab=in}
C {devices/capa.sym} 380 0 0 0 {name=Cdet value=2p m=1}
C {devices/lab_pin.sym} 380 -50 0 0 {name=l7 lab=in}
C {devices/gnd.sym} 380 50 0 0 {name=l8 lab=0}
C {csa.sym} 620 0 0 0 {name=xdut}
C {devices/lab_pin.sym} 510 0 0 0 {name=l9 lab=in}
C {devices/lab_pin.sym} 730 0 0 1 {name=l10 lab=out}
C {devices/lab_pin.sym} 620 -90 0 0 {name=l11 lab=vdda}
C {devices/gnd.sym} 620 90 0 0 {name=l12 lab=0}
C {devices/capa.sym} 860 0 0 0 {name=Cload value=0.5p m=1}
C {devices/lab_pin.sym} 860 -50 0 0 {name=l13 lab=out}
C {devices/gnd.sym} 860 50 0 0 {name=l14 lab=0}
C {devices/vcvs.sym} 1060 0 0 0 {name=Ebuf1 value=1}
C {devices/lab_pin.sym} 1060 -50 0 0 {name=l15 lab=buf1}
C {devices/gnd.sym} 1060 50 0 0 {name=l16 lab=0}
C {devices/lab_pin.sym} 1000 -20 0 0 {name=l17 lab=out}
C {devices/gnd.sym} 1000 20 0 0 {name=l18 lab=0}
C {devices/capa.sym} 1170 0 0 0 {name=Cdiff value=1p m=1}
C {devices/lab_pin.sym} 1170 -50 0 0 {name=l19 lab=buf1}
C {devices/lab_pin.sym} 1170 50 0 0 {name=l20 lab=diff}
C {devices/res.sym} 1280 0 0 0 {name=Rdiff value="1Meg noisy=0" m=1}
C {devices/lab_pin.sym} 1280 -50 0 0 {name=l21 lab=diff}
C {devices/gnd.sym} 1280 50 0 0 {name=l22 lab=0}
C {devices/vcvs.sym} 1440 0 0 0 {name=Ebuf2 value=1}
C {devices/lab_pin.sym} 1440 -50 0 0 {name=l23 lab=buf2}
C {devices/gnd.sym} 1440 50 0 0 {name=l24 lab=0}
C {devices/lab_pin.sym} 1380 -20 0 0 {name=l25 lab=diff}
C {devices/gnd.sym} 1380 20 0 0 {name=l26 lab=0}
C {devices/res.sym} 1550 0 0 0 {name=Rint value="1Meg noisy=0" m=1}
C {devices/lab_pin.sym} 1550 -50 0 0 {name=l27 lab=buf2}
C {devices/lab_pin.sym} 1550 50 0 0 {name=l28 lab=integ}
C {devices/capa.sym} 1660 0 0 0 {name=Cint value=1p m=1}
C {devices/lab_pin.sym} 1660 -50 0 0 {name=l29 lab=integ}
C {devices/gnd.sym} 1660 50 0 0 {name=l30 lab=0}
C {devices/vcvs.sym} 1820 0 0 0 {name=Eshaped value=1}
C {devices/lab_pin.sym} 1820 -50 0 0 {name=l31 lab=shaped}
C {devices/gnd.sym} 1820 50 0 0 {name=l32 lab=0}
C {devices/lab_pin.sym} 1760 -20 0 0 {name=l33 lab=integ}
C {devices/gnd.sym} 1760 20 0 0 {name=l34 lab=0}
C {devices/vsource.sym} 0 580 0 0 {name=Vlg_vdda value=\{vdd\}}
C {devices/lab_pin.sym} 0 530 0 0 {name=l35 lab=lg_vdda}
C {devices/gnd.sym} 0 630 0 0 {name=l36 lab=0}
C {devices/bsource.sym} 140 580 0 0 {name=Blg VAR=V FUNC="v(xlg.vref_f) + 0.05 * (v(lg_out) - v(out))" m=1}
C {devices/lab_pin.sym} 140 530 0 0 {name=l37 lab=lg_drive}
C {devices/gnd.sym} 140 630 0 0 {name=l38 lab=0}
C {devices/vsource.sym} 260 580 0 0 {name=Vlg value="dc 0 ac 1"}
C {devices/lab_pin.sym} 260 530 0 0 {name=l39 lab=lg_drive}
C {devices/lab_pin.sym} 260 630 0 0 {name=l40 lab=lg_in}
C {devices/capa.sym} 380 580 0 0 {name=Clg_det value=2p m=1}
C {devices/lab_pin.sym} 380 530 0 0 {name=l41 lab=lg_in}
C {devices/gnd.sym} 380 630 0 0 {name=l42 lab=0}
C {devices/capa.sym} 480 580 0 0 {name=Clg_test value=50f m=1}
C {devices/lab_pin.sym} 480 530 0 0 {name=l43 lab=lg_in}
C {devices/gnd.sym} 480 630 0 0 {name=l44 lab=0}
C {csa.sym} 720 580 0 0 {name=xlg}
C {devices/lab_pin.sym} 610 580 0 0 {name=l45 lab=lg_in}
C {devices/lab_pin.sym} 830 580 0 1 {name=l46 lab=lg_out}
C {devices/lab_pin.sym} 720 490 0 0 {name=l47 lab=lg_vdda}
C {devices/gnd.sym} 720 670 0 0 {name=l48 lab=0}
C {devices/capa.sym} 960 580 0 0 {name=Clg_load value=0.5p m=1}
C {devices/lab_pin.sym} 960 530 0 0 {name=l49 lab=lg_out}
C {devices/gnd.sym} 960 630 0 0 {name=l50 lab=0}
C {devices/code_shown.sym} -60 800 0 0 {name=control only_toplevel=true value="* Step the test source by 0.2 V for 10 fC
.param vstep = 0.2
* Tighten the tolerances, because the figures rest on microvolts at IN
.options reltol=1e-5 vntol=1e-9
.control
option noinit

* Reach every operating point through a 2 ms power-up transient at steps of
* 200 ns or less, because the reset holds IN with picoamps and Newton iterations
* from zero can settle on false states of the poly resistor model
optran 0 0 0 200n 2m 0

* Run AC on the loop-gain copy with 0.5 pF and then 1 pF on OUT
ac dec 20 1 10g
set first = $curplot
alter clg_load 1p
ac dec 20 1 10g
set loop_plot = $curplot

* Split the current into IN as a v_in + b v_o from the two runs, form T = b A / a.
* The servo moves IN with OUT, so v_in differs between the runs.
let i1 = \{$first\}.i(vlg)
let i2 = i(vlg)
let out1 = \{$first\}.v(lg_out)
let out2 = v(lg_out)
let in1 = \{$first\}.v(lg_in)
let in2 = v(lg_in)
let det = in1 * out2 - in2 * out1
let a = (i1 * out2 - i2 * out1) / det
let b = (in1 * i2 - in2 * i1) / det
let gain = out1 / in1
let loop = b * gain / a
let loop_mag = mag(loop)
let loop_phase = 180 + cph(loop) * 180 / pi
let gain_db = db(gain)

* Read the phase margin at unity loop gain and A at 10 Hz
meas ac unity_hz when loop_mag = 1 fall=last
meas ac unity_margin find loop_phase at=unity_hz
meas ac gain_10hz find gain_db at=10
let margin = unity_margin - 360 * floor((unity_margin + 180) / 360)
echo \\"phase_margin_deg = $&margin\\"
echo \\"a0_db = $&gain_10hz\\"

* Read the capacitance on IN other than Cf as (a + b) / j omega at 100 kHz.
* There the two loads part the runs well and the reset conducts far below omega C.
let cin = imag(a + b) / (2 * pi * real(frequency))
meas ac cin_low find cin at=10k
meas ac cin_mid find cin at=100k
meas ac cin_high find cin at=1meg
let cin_ff = cin_mid * 1e15
let cin_spread = max(abs(cin_low - cin_mid), abs(cin_high - cin_mid)) / cin_mid
echo \\"cin_ff = $&cin_ff\\"
alter clg_load 0.5p

* Inject 10 fC and read IN and OUT in two halves of 2 to 3 us
tran 0.1n 3u 0 1n
let in_rest = v(in)[0]
let out_rest = v(out)[0]
meas tran in_early avg v(in) from=2u to=2.5u
meas tran in_late avg v(in) from=2.5u to=3u
meas tran out_early avg v(out) from=2u to=2.5u
meas tran out_late avg v(out) from=2.5u to=3u
let in_step = (in_early + in_late) / 2 - in_rest
let out_step = (out_early + out_late) / 2 - out_rest
let out_drift = abs(out_late - out_early) / abs(out_step)

* Count the charge left on IN against the 10 fC. IN's drift is judged as charge,
* because a CCE near 1 leaves only microvolts on IN to compare it with.
let cin_held = \{$loop_plot\}.cin_mid
let cin_moved = \{$loop_plot\}.cin_spread
let charge = -50f * 0.2
let cce = 1 - cin_held * in_step / charge
let in_drift = cin_held * abs(in_late - in_early) / abs(charge)

* Print no cce when the reading is not settled or exceeds all of the charge
if cin_moved gt 0.01
  echo \\"note: the capacitance on IN varies by more than 1 % from 10 kHz to 1 MHz, so cce is not printed\\"
else
  if in_drift gt 0.005 or out_drift gt 0.01
    echo \\"note: IN or OUT still moves between 2 and 3 us, so cce is not printed\\"
  else
    if cce gt 1
      echo \\"note: the settled charge collection $&cce is above 1, so cce is not printed\\"
    else
      echo \\"cce = $&cce\\"
    end
  end
end

* Inject 50 fC and time the 10 to 90 % rise of the step read 1 us after the
* charge, so that the figure does not depend on how long the run is
alterparam vstep = 1
reset
optran 0 0 0 200n 2m 0
tran 0.1n 3u 0 1n
let base = v(out)[0]
meas tran peak find v(out) at=1.5u
let low = base + 0.1 * (peak - base)
let high = base + 0.9 * (peak - base)
meas tran t10 when v(out) = $&low rise=1 from=500n
meas tran t90 when v(out) = $&high rise=1 from=500n
let rise = (t90 - t10) * 1e9
echo \\"rise_ns = $&rise\\"

* Read the rise again once the gigaohm nodes have settled on their junction
* leakage, after a 1 s power-up at steps of up to 200 us, and how far the cascode
* gate ncg then sits from its diode ncr
reset
optran 0 0 0 200u 1 0
tran 0.1n 3u 0 1n
let ncg_offset = 1000 * abs(v(xdut.ncg)[0] - v(xdut.ncr)[0])
echo \\"ncg_offset_settled_mv = $&ncg_offset\\"
let base = v(out)[0]
meas tran peak find v(out) at=1.5u
let low = base + 0.1 * (peak - base)
let high = base + 0.9 * (peak - base)
meas tran t10 when v(out) = $&low rise=1 from=500n
meas tran t90 when v(out) = $&high rise=1 from=500n
let rise = (t90 - t10) * 1e9
echo \\"rise_settled_ns = $&rise\\"
.endc"}
