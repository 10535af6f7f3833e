v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CSA operating point and output margin} -60 -420 0 0 0.6 0.6 {}
T {Supply, detector and test charge} -60 -200 0 0 0.3 0.3 {}
T {Ideal CR-RC shaper, tau = 1 us, unity gain} 980 -200 0 0 0.3 0.3 {}
T {Open-loop copy, OUT held by a servo on IN} -60 380 0 0 0.3 0.3 {}
T {AC current out of IN, for the reset's conductance} 260 110 0 0 0.3 0.3 {}
N 0 -50 0 -30 {lab=vdda}
N 0 30 0 50 {lab=0}
N 140 -50 140 -30 {lab=test}
N 140 30 140 50 {lab=0}
N 260 -50 260 -30 {lab=test}
N 260 30 260 50 {lab=in}
N 380 -50 380 -30 {lab=in}
N 380 30 380 50 {lab=0}
N 380 150 380 170 {lab=in}
N 380 230 380 250 {lab=0}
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
N 0 530 0 550 {lab=ol_vdda}
N 0 610 0 630 {lab=0}
N 140 530 140 550 {lab=ol_in}
N 140 610 140 630 {lab=0}
N 260 530 260 550 {lab=ol_set}
N 260 610 260 630 {lab=0}
N 510 580 530 580 {lab=ol_in}
N 710 580 730 580 {lab=ol_out}
N 620 490 620 510 {lab=ol_vdda}
N 620 650 620 670 {lab=0}
N 860 530 860 550 {lab=ol_out}
N 860 610 860 630 {lab=0}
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
C {devices/isource.sym} 380 200 0 0 {name=Ireset value="dc 0 ac 1"}
C {devices/lab_pin.sym} 380 150 0 0 {name=l45 lab=in}
C {devices/gnd.sym} 380 250 0 0 {name=l46 lab=0}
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
C {devices/vsource.sym} 0 580 0 0 {name=Vol_vdda value=\{vdd\}}
C {devices/lab_pin.sym} 0 530 0 0 {name=l35 lab=ol_vdda}
C {devices/gnd.sym} 0 630 0 0 {name=l36 lab=0}
C {devices/bsource.sym} 140 580 0 0 {name=Bol_in VAR=V FUNC="v(xol.vref_f) + 0.05 * (v(ol_out) - v(ol_set))" m=1}
C {devices/lab_pin.sym} 140 530 0 0 {name=l37 lab=ol_in}
C {devices/gnd.sym} 140 630 0 0 {name=l38 lab=0}
C {devices/bsource.sym} 260 580 0 0 {name=Bol_set VAR=V FUNC="v(hold) * v(ramp_keep) + v(ramp_add)" m=1}
C {devices/lab_pin.sym} 260 530 0 0 {name=l45 lab=ol_set}
C {devices/gnd.sym} 260 630 0 0 {name=l46 lab=0}
C {csa.sym} 620 580 0 0 {name=xol}
C {devices/lab_pin.sym} 510 580 0 0 {name=l39 lab=ol_in}
C {devices/lab_pin.sym} 730 580 0 1 {name=l40 lab=ol_out}
C {devices/lab_pin.sym} 620 490 0 0 {name=l41 lab=ol_vdda}
C {devices/gnd.sym} 620 670 0 0 {name=l42 lab=0}
C {devices/capa.sym} 860 580 0 0 {name=Col_load value=0.5p m=1}
C {devices/lab_pin.sym} 860 530 0 0 {name=l43 lab=ol_out}
C {devices/gnd.sym} 860 630 0 0 {name=l44 lab=0}
N 1000 530 1000 550 {lab=ramp_keep}
N 1000 610 1000 630 {lab=0}
C {devices/vsource.sym} 1000 580 0 0 {name=Vramp_keep value="pwl(0 1 300u 1 1.4m 0)"}
C {devices/lab_pin.sym} 1000 530 0 0 {name=l_Vramp_keep lab=ramp_keep}
C {devices/gnd.sym} 1000 630 0 0 {name=g_Vramp_keep lab=0}
N 1120 530 1120 550 {lab=ramp_add}
N 1120 610 1120 630 {lab=0}
C {devices/vsource.sym} 1120 580 0 0 {name=Vramp_add value="pwl(0 0 200u 0 300u -0.35 1.4m 1.78)"}
C {devices/lab_pin.sym} 1120 530 0 0 {name=l_Vramp_add lab=ramp_add}
C {devices/gnd.sym} 1120 630 0 0 {name=g_Vramp_add lab=0}
N 1240 530 1240 550 {lab=hold_on}
N 1240 610 1240 630 {lab=0}
C {devices/vsource.sym} 1240 580 0 0 {name=Vhold_on value="pwl(0 1 100n 1 110n 0)"}
C {devices/lab_pin.sym} 1240 530 0 0 {name=l_Vhold_on lab=hold_on}
C {devices/gnd.sym} 1240 630 0 0 {name=g_Vhold_on lab=0}
N 1360 530 1360 550 {lab=mc_switch}
N 1360 610 1360 630 {lab=0}
C {devices/vsource.sym} 1360 580 0 0 {name=Vmc value=\{MC_MM_SWITCH\}}
C {devices/lab_pin.sym} 1360 530 0 0 {name=l_Vmc lab=mc_switch}
C {devices/gnd.sym} 1360 630 0 0 {name=g_Vmc lab=0}
N 1520 530 1520 550 {lab=out}
N 1520 610 1520 630 {lab=hold}
C {devices/switch_ngspice.sym} 1520 580 0 0 {name=Shold model=hold_switch}
C {devices/lab_pin.sym} 1520 530 0 0 {name=l_sp lab=out}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l_sm lab=hold}
C {devices/lab_pin.sym} 1480 580 0 0 {name=l_scp lab=hold_on}
C {devices/gnd.sym} 1480 600 0 0 {name=g_scm lab=0}
N 1640 530 1640 550 {lab=hold}
N 1640 610 1640 630 {lab=0}
C {devices/capa.sym} 1640 580 0 0 {name=Chold value=1n m=1}
C {devices/lab_pin.sym} 1640 530 0 0 {name=l_ch lab=hold}
C {devices/gnd.sym} 1640 630 0 0 {name=g_ch lab=0}
C {devices/code_shown.sym} -60 800 0 0 {name=control only_toplevel=true value="* Step the test source by 1 V for 50 fC
.param vstep = 1
* Open the baseline's hold before the 50 fC step
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15
* Tighten the tolerances for the microvolt steps of the servo ramp
.options reltol=1e-5 vntol=1e-9
.control
option noinit

* Reach every operating point through a 2 ms power-up transient at steps of
* 1 us or less, because the reset holds IN with picoamps and Newton iterations
* from zero can settle on false states of the poly resistor model. This bench's
* figures moved by less than 2 % from steps of 100 ns to 1 us, leak_max_pa by
* 4.4 % at ff, 85 C (doc/runtime.rst); the inject and noise benches, which read
* the reset's slow nodes at -40 C, need 200 ns.
optran 0 0 0 1u 2m 0

* Run once from the operating point. Chold keeps the baseline from 110 ns on,
* and the open-loop copy's set point Bol_set starts there. 50 fC go into the
* closed-loop copy at 500 ns, while the copy's OUT falls 0.35 V below the
* baseline and ramps to 1.78 V. The servo sets IN to its own VREF +
* (OUT - ol_set) / 20, so OUT follows ol_set within about 1 % while the gain
* holds.
tran 0.5n 1.4m 0 1u

* Read the operating point from the first time point
let baseline = v(out)[0] * 1e3
let headroom = (v(vdda)[0] - v(xdut.tail)[0]) * 1e3
echo \\"baseline_mv = $&baseline\\"
echo \\"tail_headroom_mv = $&headroom\\"
let fold = v(xdut.fa)[0] * 1e3
let reset_tail = (v(vdda)[0] - v(xdut.rt)[0]) * 1e3
let vref_level = v(xdut.vref_f)[0] * 1e3
echo \\"fold_mv = $&fold\\"
echo \\"reset_headroom_mv = $&reset_tail\\"
echo \\"vref_mv = $&vref_level\\"
let start = v(out)[0]
set start = $&start
let sample = v(mc_switch)[0]
set sample = $&sample

* Take the supply current as its mean before the 50 fC step. The operating
* point that the power-up transient leaves carries the capacitors' currents of
* its last step, some microamps, so its own i(vvdda) is not the DC current.
meas tran idd_mean avg i(vvdda) from=150n to=450n
let idd = -idd_mean * 1e6
echo \\"idd_ua = $&idd\\"
let out50 = vecmax(v(out)) * 1e3
echo \\"out50_mv = $&out50\\"

* Take the gain over 20 time points against the copy's own differential input,
* because its filtered VREF takes up charge from the tail during the ramp
let last = length(time) - 1
let ramp = (time[10,last - 10] ge 300u) and (time[10,last - 10] le 1.4m)
let rout = v(ol_out)[10,last - 10]
let rin = v(ol_in) - v(xol.vref_f)
* Leave out the points where the differential input did not move at all
let din = abs(rin[20,last] - rin[0,last - 20])
let moved = din gt 0
let gain = abs(v(ol_out)[20,last] - v(ol_out)[0,last - 20]) / (din + 1e-15)
let distance = abs(rout - $start) + 10 * (1 - (ramp and moved))
let nearest = distance le vecmin(distance)
let gain_base = vecmax(gain * nearest)
let low = ramp and moved and (rout gt $start) and (gain lt gain_base / 2)
let reached = vecmin(distance)

* Print the ceiling only where the ramp passed the baseline and then lost the gain
if reached le 10m and vecmax(low) gt 0
  let ceiling = vecmin(rout + 10 * (1 - low)) * 1e3
  let margin = ceiling - out50
  let gain_db = 20 * log10(gain_base)
  echo \\"open_loop_db = $&gain_db\\"
  echo \\"ceiling_mv = $&ceiling\\"
  echo \\"output_margin_mv = $&margin\\"
  set ceiling_mv = $&ceiling
else
  echo \\"note: the ramp did not pass the baseline or never lost half its gain, so no ceiling is printed\\"
end

* Print the floor where the gain below the baseline is under half its value
let under = ramp and moved and (rout lt $start) and (gain lt gain_base / 2)
if reached le 10m and vecmax(under) gt 0
  let floor = vecmax(rout * under - 10 * (1 - under)) * 1e3
  let floor_margin = $start * 1e3 - floor
  echo \\"floor_mv = $&floor\\"
  echo \\"floor_margin_mv = $&floor_margin\\"
else
  echo \\"note: the gain holds down to the lowest point of the ramp, so no floor is printed\\"
end

* Take Cf from the 50 fC step for the reset's time constant
let cf = 50f / (out50 * 1e-3 - $start)
set cf = $&cf

* Read the reset's current into IN on the open-loop copy's ramp over 20 time
* points: the servo's charge less the charge that Cf takes as OUT - IN ramps,
* since the servo's current alone ripples by some picoamps. Read it only where
* the copy keeps a tenth of its gain at the baseline, so that OUT follows the
* servo. The reset lags the ramp by some tens of microseconds, which reads low
* on the steep part of its curve and not on its flat ends.
let across = v(ol_out) - v(ol_in)
let span = time[20,last] - time[0,last - 20]
let qservo = integ(i(bol_in))
let ireset = ((qservo[20,last] - qservo[0,last - 20]) - cf * (across[20,last] - across[0,last - 20])) / span * 1e12
let held = ramp and moved and (gain ge gain_base / 10)
if vecmax(held) gt 0
  let source = vecmax(ireset * held - 1e6 * (1 - held))
  let sink = -vecmin(ireset * held + 1e6 * (1 - held))
  echo \\"reset_source_pa = $&source\\"
  echo \\"reset_sink_pa = $&sink\\"
else
  echo \\"note: the open-loop copy never held its gain on the ramp, so no reset current is printed\\"
end

* Take the largest leakage out of IN that the reset supplies while OUT, moved
* up by it, still leaves 50 mV between the 50 fC peak and the ceiling: the
* reading at that OUT less the reading at the baseline, where the reset carries
* nothing at DC, since the lag offsets the steep part of the curve; and no more
* than reset_source_pa, since the offset fades on the flat end
if $?ceiling_mv and vecmax(held) gt 0
  let top = $ceiling_mv - 50 - (out50 - $start * 1e3)
  let within = held and (rout * 1e3 ge $start * 1e3) and (rout * 1e3 le top)
  let at_base = vecmin(ireset * nearest + 1e6 * (1 - nearest))
  if vecmax(within) gt 0
    let leak = vecmax(ireset * within - 1e6 * (1 - within)) - at_base
    let leak = leak * (leak le source) + source * (leak gt source)
  else
    let leak = 0
  end
  echo \\"leak_max_pa = $&leak\\"
else
  echo \\"note: no ceiling or no held ramp, so no leakage is printed\\"
end

* Read the reset's small-signal conductance from the admittance that 1 A of
* AC current out of IN sees at OUT: at 1 Hz, far below the reset's corner near
* 1.5 kHz and above nothing else, its real part is the reset's conductance.
* Mismatch samples leave it out, since no row holds it there.
if $sample eq 0
  alter @vhold_on[pwl] = [ 0 0 1 0 ]
  ac lin 1 1 1
  let admittance = 1 / v(out)
  let reset_gm = real(admittance) * 1e9
  let tau = $cf / (reset_gm * 1e-9) * 1e6
  echo \\"reset_gm_ns = $&reset_gm\\"
  echo \\"reset_tau_us = $&tau\\"
end
.endc"}
