v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {spine_tb-loopgain: loop gain in the amplification configuration (S1, S2 open; S3 closed)} -900 -900 0 0 0.4 0.4 {}
T {xdut: Tian's two-injection probe at the gate of M2. The runner moves the gate of M2 (net X) to a new net XG of a probe copy} -900 -860 0 0 0.25 0.25 {}
T {of the subcircuit (extra pins X XG, see the noble-probe lines); Vprb (+ at X, - at XG) and Iprb (into X) inject in two ac runs:} -900 -835 0 0 0.25 0.25 {}
T {T = -1/(1 - 1/(2(i1 v2 - v1 i2) + v1 + i2)), v = V(X), i = I(Vprb); run 1 Vprb ac 1, run 2 Iprb ac 1.} -900 -810 0 0 0.25 0.25 {}
T {xbrk: open-loop break at the same gate: Lbrk (1e8 H) closes the loop for the DC point, Cbrk (1 mF) injects; T = -V(X)/V(XG)} -900 -785 0 0 0.25 0.25 {}
T {(pm_alt, fu_alt; a0_brk is its low-frequency gain: X is not loaded by the gate of M2 there, so it is the open-loop gain A).} -900 -760 0 0 0.25 0.25 {}
T {Ldc (1e8 H, VOUT to X) holds the DC point of the floating node X (an open circuit at the frequencies swept). Fbrk copies Ibias into xbrk.} -900 -735 0 0 0.25 0.25 {}
C {spine.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} 0 -200 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 200 0 0 {name=l2 sig_type=std_logic lab=GND}
C {lab_pin.sym} -140 -140 0 0 {name=l3 sig_type=std_logic lab=vin}
C {lab_pin.sym} 140 0 0 0 {name=l4 sig_type=std_logic lab=vout}
C {lab_pin.sym} -140 -100 0 0 {name=l5 sig_type=std_logic lab=vref}
C {lab_pin.sym} -140 -60 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -140 -20 0 0 {name=l7 sig_type=std_logic lab=phi1}
C {lab_pin.sym} -140 20 0 0 {name=l8 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} -140 60 0 0 {name=l9 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} -140 100 0 0 {name=l10 sig_type=std_logic lab=phi2}
C {lab_pin.sym} -140 140 0 0 {name=l11 sig_type=std_logic lab=phi2b}
C {spine.sym} 600 0 0 0 {name=xbrk}
C {lab_pin.sym} 600 -200 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 200 0 0 {name=l13 sig_type=std_logic lab=GND}
C {lab_pin.sym} 460 -140 0 0 {name=l14 sig_type=std_logic lab=vin}
C {lab_pin.sym} 740 0 0 0 {name=l15 sig_type=std_logic lab=vout_b}
C {lab_pin.sym} 460 -100 0 0 {name=l16 sig_type=std_logic lab=vref}
C {lab_pin.sym} 460 -60 0 0 {name=l17 sig_type=std_logic lab=ibias_b}
C {lab_pin.sym} 460 -20 0 0 {name=l18 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 460 20 0 0 {name=l19 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 460 60 0 0 {name=l20 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 460 100 0 0 {name=l21 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 460 140 0 0 {name=l22 sig_type=std_logic lab=phi2b}
C {vsource.sym} -600 -450 0 0 {name=Vdd
value="\{vdd\}"
savecurrent=false}
C {lab_pin.sym} -600 -480 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -600 -420 0 0 {name=l24 sig_type=std_logic lab=GND}
C {vsource.sym} -480 -450 0 0 {name=Vref
value="\{vref\}"
savecurrent=false}
C {lab_pin.sym} -480 -480 0 0 {name=l25 sig_type=std_logic lab=vref}
C {lab_pin.sym} -480 -420 0 0 {name=l26 sig_type=std_logic lab=GND}
C {vsource.sym} -360 -450 0 0 {name=Vin
value="\{vref\}"
savecurrent=false}
C {lab_pin.sym} -360 -480 0 0 {name=l27 sig_type=std_logic lab=vin}
C {lab_pin.sym} -360 -420 0 0 {name=l28 sig_type=std_logic lab=GND}
C {vsource.sym} -600 -300 0 0 {name=Vphi1
value=0
savecurrent=false}
C {lab_pin.sym} -600 -330 0 0 {name=l29 sig_type=std_logic lab=phi1}
C {lab_pin.sym} -600 -270 0 0 {name=l30 sig_type=std_logic lab=GND}
C {vsource.sym} -480 -300 0 0 {name=Vphi1b
value="\{vdd\}"
savecurrent=false}
C {lab_pin.sym} -480 -330 0 0 {name=l31 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} -480 -270 0 0 {name=l32 sig_type=std_logic lab=GND}
C {vsource.sym} -360 -300 0 0 {name=Vphi1e
value=0
savecurrent=false}
C {lab_pin.sym} -360 -330 0 0 {name=l33 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} -360 -270 0 0 {name=l34 sig_type=std_logic lab=GND}
C {vsource.sym} -240 -300 0 0 {name=Vphi2
value="\{vdd\}"
savecurrent=false}
C {lab_pin.sym} -240 -330 0 0 {name=l35 sig_type=std_logic lab=phi2}
C {lab_pin.sym} -240 -270 0 0 {name=l36 sig_type=std_logic lab=GND}
C {vsource.sym} -120 -300 0 0 {name=Vphi2b
value=0
savecurrent=false}
C {lab_pin.sym} -120 -330 0 0 {name=l37 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} -120 -270 0 0 {name=l38 sig_type=std_logic lab=GND}
C {isource.sym} -400 -150 0 0 {name=Ibias
value=3.33973u}
C {lab_pin.sym} -400 -180 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -400 -120 0 0 {name=l40 sig_type=std_logic lab=ibs}
C {vsource.sym} -280 -150 0 0 {name=Vibs
value=0
savecurrent=false}
C {lab_pin.sym} -280 -180 0 0 {name=l41 sig_type=std_logic lab=ibs}
C {lab_pin.sym} -280 -120 0 0 {name=l42 sig_type=std_logic lab=ibias}
C {cccs.sym} 200 -150 0 0 {name=Fbrk
vnam=Vibs
value=1}
C {lab_pin.sym} 200 -180 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 -120 0 0 {name=l44 sig_type=std_logic lab=ibias_b}
C {capa.sym} 300 100 0 0 {name=CL
value="\{cl\}"
m=1}
C {lab_pin.sym} 300 70 0 0 {name=l45 sig_type=std_logic lab=vout}
C {lab_pin.sym} 300 130 0 0 {name=l46 sig_type=std_logic lab=GND}
C {capa.sym} 900 100 0 0 {name=CLb
value="\{cl\}"
m=1}
C {lab_pin.sym} 900 70 0 0 {name=l47 sig_type=std_logic lab=vout_b}
C {lab_pin.sym} 900 130 0 0 {name=l48 sig_type=std_logic lab=GND}
C {ind.sym} 200 300 0 0 {name=Ldc
value=1e8
m=1}
C {lab_pin.sym} 200 270 0 0 {name=l49 sig_type=std_logic lab=vout}
C {lab_pin.sym} 200 330 0 0 {name=l50 sig_type=std_logic lab=px}
C {vsource.sym} 320 300 0 0 {name=Vprb
value="DC 0 AC 1"
savecurrent=false}
C {lab_pin.sym} 320 270 0 0 {name=l51 sig_type=std_logic lab=px}
C {lab_pin.sym} 320 330 0 0 {name=l52 sig_type=std_logic lab=pxg}
C {isource.sym} 440 300 0 0 {name=Iprb
value="DC 0 AC 0"}
C {lab_pin.sym} 440 270 0 0 {name=l53 sig_type=std_logic lab=GND}
C {lab_pin.sym} 440 330 0 0 {name=l54 sig_type=std_logic lab=px}
C {ind.sym} 800 300 0 0 {name=Ldcb
value=1e8
m=1}
C {lab_pin.sym} 800 270 0 0 {name=l55 sig_type=std_logic lab=vout_b}
C {lab_pin.sym} 800 330 0 0 {name=l56 sig_type=std_logic lab=lx}
C {ind.sym} 920 300 0 0 {name=Lbrk
value=1e8
m=1}
C {lab_pin.sym} 920 270 0 0 {name=l57 sig_type=std_logic lab=lx}
C {lab_pin.sym} 920 330 0 0 {name=l58 sig_type=std_logic lab=lxg}
C {capa.sym} 1040 300 0 0 {name=Cbrk
value=1m
m=1}
C {lab_pin.sym} 1040 270 0 0 {name=l59 sig_type=std_logic lab=lxg}
C {lab_pin.sym} 1040 330 0 0 {name=l60 sig_type=std_logic lab=linj}
C {vsource.sym} 1160 300 0 0 {name=Vbrk
value="DC 0 AC 1"
savecurrent=false}
C {lab_pin.sym} 1160 270 0 0 {name=l61 sig_type=std_logic lab=linj}
C {lab_pin.sym} 1160 330 0 0 {name=l62 sig_type=std_logic lab=GND}
C {devices/code_shown.sym} -900 400 0 0 {name=PARAMS only_toplevel=true
value=".param vdd=3.3 vref=1.65 cl=1p tclk=500n tnov=10n tearly=5n tedge=1n"}
C {devices/code_shown.sym} -900 460 0 0 {name=CORNER only_toplevel=true
value="* the runner writes corner.lib (cornerMOShv and cornerCAP sections) into each run folder
.include corner.lib"}
C {devices/code_shown.sym} 300 -550 0 0 {name=NGSPICE only_toplevel=true
value="* noble-probe xdut px pxg
* noble-probe xbrk lx lxg
.csparam tb_vref=\{vref\}
.nodeset v(px)=\{vref\} v(pxg)=\{vref\} v(lx)=\{vref\} v(lxg)=\{vref\} v(vout)=\{vref\} v(vout_b)=\{vref\}
.control
ac dec 20 100 10G
alter @vprb[acmag]=0
alter @iprb[acmag]=1
ac dec 20 100 10G
let v1 = ac1.v(px)
let i1 = ac1.i(vprb)
let v2 = ac2.v(px)
let i2 = ac2.i(vprb)
let tl = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2))
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let tb = -ac1.v(lx)/ac1.v(lxg)
let bdb = db(tb)
let bph = 180/pi*cph(tb)
meas ac a0 find tdb at=1k
meas ac ph0 find tph at=1k
meas ac fu when tdb=0 cross=last
meas ac phu find tph at=$&fu
let pm = 180 + phu
meas ac a0_brk find bdb at=1k
meas ac fu_alt when bdb=0 cross=last
meas ac phb find bph at=$&fu_alt
let pm_alt = 180 + phb
echo noble: a0 $&a0
echo noble: ph0 $&ph0
echo noble: fu $&fu
echo noble: pm $&pm
echo noble: a0_brk $&a0_brk
echo noble: fu_alt $&fu_alt
echo noble: pm_alt $&pm_alt
.endc"}
