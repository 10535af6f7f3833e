v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CSA charge sweep, 0.5 to 50 fC} -60 -420 0 0 0.6 0.6 {}
T {Supply, detector and test charge} -60 -200 0 0 0.3 0.3 {}
T {Ideal CR-RC shaper, tau = 1 us, unity gain} 980 -200 0 0 0.3 0.3 {}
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
C {devices/code_shown.sym} -60 380 0 0 {name=control only_toplevel=true value="* Start the test step at 0.5 fC
.param vstep = 0.01
* Tighten the tolerances, because the figures rest on microvolts at IN
.options reltol=1e-5 vntol=1e-9
.control
option noinit

* Reach every operating point through a 2 ms power-up transient at steps of
* 1 us or less, because the reset holds IN with picoamps and Newton iterations
* from zero can settle on false states of the poly resistor model. This bench's
* figures moved by less than 2 % from steps of 100 ns to 1 us (doc/runtime.rst);
* the inject and noise benches, which read the reset's slow nodes at -40 C,
* need 200 ns.
optran 0 0 0 1u 2m 0

* Space eleven charges evenly in log from 0.5 to 50 fC
setplot const
let count = 11
let charge_fc = 0.5 * 10 ^ (2 * vector(count) / (count - 1))
let step_mv = vector(count)
let shaped_mv = vector(count)

* Run one transient for each charge, and read OUT's step 1 us after the charge,
* so that no figure depends on how long the run is
let k = 0
while k < count
  let vstep = charge_fc[k] / 50
  alterparam vstep = $&vstep
  reset
  optran 0 0 0 1u 2m 0
  tran 0.5n 4u 0 2n
  meas tran out_1us find v(out) at=1.5u
  let const.step_mv[const.k] = (out_1us - v(out)[0]) * 1e3
  let const.shaped_mv[const.k] = vecmax(v(shaped)) * 1e3
  setplot const
  let k = k + 1
end

* Fit a line to the OUT steps and to the shaper peaks
let charge_mean = mean(charge_fc)
let charge_dev = charge_fc - charge_mean
let gain = mean(charge_dev * (step_mv - mean(step_mv))) / mean(charge_dev * charge_dev)
let offset = mean(step_mv) - gain * charge_mean
let error = vecmax(abs(step_mv - gain * charge_fc - offset))
let nonlinearity = 100 * error / step_mv[count - 1]
let shaped_gain = mean(charge_dev * (shaped_mv - mean(shaped_mv))) / mean(charge_dev * charge_dev)
let shaped_offset = mean(shaped_mv) - shaped_gain * charge_mean
let shaped_error = vecmax(abs(shaped_mv - shaped_gain * charge_fc - shaped_offset))
let shaped_nonlinearity = 100 * shaped_error / shaped_mv[count - 1]
echo \\"gain_mv_fc = $&gain\\"
echo \\"nonlinearity_pct = $&nonlinearity\\"
echo \\"shaped_nonlinearity_pct = $&shaped_nonlinearity\\"

* Compare the step per fC at 0.5 and 5 fC, the first and sixth charges, with the
* step per fC at 50 fC, the last
let per_fc = step_mv / charge_fc
let per_fc_0p5 = per_fc[0]
let per_fc_5 = per_fc[5]
let per_fc_50 = per_fc[count - 1]
let error_0p5 = 100 * abs(per_fc_0p5 / per_fc_50 - 1)
let error_5 = 100 * abs(per_fc_5 / per_fc_50 - 1)
echo \\"step_0p5fc_mv_fc = $&per_fc_0p5\\"
echo \\"step_5fc_mv_fc = $&per_fc_5\\"
echo \\"step_50fc_mv_fc = $&per_fc_50\\"
echo \\"gain_error_0p5fc_pct = $&error_0p5\\"
echo \\"gain_error_5fc_pct = $&error_5\\"

* Follow OUT for 10 us after 1 fC, and keep the waveform beside the log
alterparam vstep = 0.02
reset
optran 0 0 0 1u 2m 0
tran 0.5n 10.5u 0 2n
let creep_base = v(out)[0]
meas tran creep_early find v(out) at=700n
meas tran creep_late find v(out) at=10.5u
let creep_signed = 100 * (creep_late - creep_early) / (creep_early - creep_base)
let creep = abs(creep_signed)
wrdata creep_out.txt v(out)
echo \\"creep_signed_pct = $&creep_signed\\"
echo \\"creep_pct = $&creep\\"
.endc"}
