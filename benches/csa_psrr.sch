v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CSA supply rejection at 100 kHz} -60 -420 0 0 0.6 0.6 {}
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
C {devices/vsource.sym} 0 0 0 0 {name=Vvdda value="dc \{vdd\} ac 1"}
C {devices/lab_pin.sym} 0 -50 0 0 {name=l1 lab=vdda}
C {devices/gnd.sym} 0 50 0 0 {name=l2 lab=0}
C {devices/vsource.sym} 140 0 0 0 {name=Vtest value="dc 0"}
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
C {devices/code_shown.sym} -60 380 0 0 {name=control only_toplevel=true value="* Probe current into VREF, off in the PSRR run
Iprobe 0 xdut.vref dc 0 ac 0
.control
option noinit

* Reach every operating point through a 2 ms power-up transient at steps of
* 1 us or less, because the reset holds IN with picoamps and Newton iterations
* from zero can settle on false states of the poly resistor model. This bench's
* figures moved by less than 2 % from steps of 100 ns to 1 us (doc/runtime.rst);
* the inject and noise benches, which read the reset's slow nodes at -40 C,
* need 200 ns.
optran 0 0 0 1u 2m 0

* Drive 1 V AC on VDDA
ac lin 1 100k 100k
let psrr = db(1 / v(out))
echo \\"psrr_db = $&psrr\\"

* Drive VREF alone and read how much of it passes the filter to vref_f
alter @vvdda[acmag] = 0
alter @iprobe[acmag] = 1u
ac lin 1 100k 100k
let leak = 100 * mag(v(xdut.vref_f)) / mag(v(xdut.vref))
echo \\"vref_filter_leak_pct = $&leak\\"

* Drive VDDA again once the gigaohm nodes have settled on their junction
* leakage, after a 1 s power-up at steps of up to 200 us
alter @iprobe[acmag] = 0
alter @vvdda[acmag] = 1
optran 0 0 0 200u 1 0
ac lin 1 100k 100k
let psrr = db(1 / v(out))
echo \\"psrr_settled_db = $&psrr\\"
.endc"}
