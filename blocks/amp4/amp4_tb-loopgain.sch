v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {amp4_tb-loopgain: the differential loop in the amplification phase (switches held: PHI2 on)} -900 -1000 0 0 0.4 0.4 {}
T {The runner reads the noble-break lines (first in the NGSPICE block) and rewrites the xdut line: it appends the nets} -900 -960 0 0 0.25 0.25 {}
T {op_o on_o xp xpg xn xng and switches it to a copy of amp4 named amp4_brk, in which the OTA (xota) outputs VOUTP, VOUTN} -900 -935 0 0 0.25 0.25 {}
T {move to OP_O, ON_O and its inputs XP, XN to XPG, XNG. Those six nets exist here by label only (probe sources, Ldcp/Ldcn).} -900 -910 0 0 0.25 0.25 {}
T {Ecm and Lcm (CMFB DC through 1e12 H) reach the hierarchical node xdut.xota.cmfb, which no wire can: they are in the NGSPICE block.} -900 -885 0 0 0.25 0.25 {}
T {t_lf, fu, pm: Tian's probe (Vtp/Vtn, Itp/Itn); t_lf_alt, fu_alt, pm_alt: Middlebrook's (Vmp/Vmn, Imp/Imn); beta: X/VOUT at 1 MHz.} -900 -860 0 0 0.25 0.25 {}
C {vsource.sym} -600 -450 0 0 {name=Vdd
value="\{vdd\}"
savecurrent=false}
C {lab_pin.sym} -600 -480 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -600 -420 0 0 {name=l2 sig_type=std_logic lab=GND}
C {vsource.sym} -480 -450 0 0 {name=Vcm
value="\{vcm\}"
savecurrent=false}
C {lab_pin.sym} -480 -480 0 0 {name=l3 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -480 -420 0 0 {name=l4 sig_type=std_logic lab=GND}
C {isource.sym} -360 -450 0 0 {name=Ibias
value=6.672u}
C {lab_pin.sym} -360 -480 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -360 -420 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {capa.sym} 300 -60 0 0 {name=Clp
value="\{cl\}"
m=1}
C {lab_pin.sym} 300 -90 0 0 {name=l7 sig_type=std_logic lab=voutp}
C {lab_pin.sym} 300 -30 0 0 {name=l8 sig_type=std_logic lab=GND}
C {capa.sym} 420 -60 0 0 {name=Cln
value="\{cl\}"
m=1}
C {lab_pin.sym} 420 -90 0 0 {name=l9 sig_type=std_logic lab=voutn}
C {lab_pin.sym} 420 -30 0 0 {name=l10 sig_type=std_logic lab=GND}
C {vsource.sym} -600 -300 0 0 {name=Vphi1
value=0
savecurrent=false}
C {lab_pin.sym} -600 -330 0 0 {name=l11 sig_type=std_logic lab=phi1}
C {lab_pin.sym} -600 -270 0 0 {name=l12 sig_type=std_logic lab=GND}
C {vsource.sym} -480 -300 0 0 {name=Vphi1b
value="\{vdd\}"
savecurrent=false}
C {lab_pin.sym} -480 -330 0 0 {name=l13 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} -480 -270 0 0 {name=l14 sig_type=std_logic lab=GND}
C {vsource.sym} -360 -300 0 0 {name=Vphi1e
value=0
savecurrent=false}
C {lab_pin.sym} -360 -330 0 0 {name=l15 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} -360 -270 0 0 {name=l16 sig_type=std_logic lab=GND}
C {vsource.sym} -240 -300 0 0 {name=Vphi1eb
value="\{vdd\}"
savecurrent=false}
C {lab_pin.sym} -240 -330 0 0 {name=l17 sig_type=std_logic lab=phi1eb}
C {lab_pin.sym} -240 -270 0 0 {name=l18 sig_type=std_logic lab=GND}
C {vsource.sym} -120 -300 0 0 {name=Vphi2
value="\{vdd\}"
savecurrent=false}
C {lab_pin.sym} -120 -330 0 0 {name=l19 sig_type=std_logic lab=phi2}
C {lab_pin.sym} -120 -270 0 0 {name=l20 sig_type=std_logic lab=GND}
C {vsource.sym} 0 -300 0 0 {name=Vphi2b
value=0
savecurrent=false}
C {lab_pin.sym} 0 -330 0 0 {name=l21 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 0 -270 0 0 {name=l22 sig_type=std_logic lab=GND}
C {vsource.sym} -240 -450 0 0 {name=Vinp
value=0
savecurrent=false}
C {lab_pin.sym} -240 -480 0 0 {name=l23 sig_type=std_logic lab=vinp}
C {lab_pin.sym} -240 -420 0 0 {name=l24 sig_type=std_logic lab=vcm}
C {vsource.sym} -120 -450 0 0 {name=Vinn
value=0
savecurrent=false}
C {lab_pin.sym} -120 -480 0 0 {name=l25 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -120 -420 0 0 {name=l26 sig_type=std_logic lab=vinn}
C {amp4.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} 0 -260 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 260 0 0 {name=l28 sig_type=std_logic lab=GND}
C {lab_pin.sym} -140 -200 0 0 {name=l29 sig_type=std_logic lab=vinp}
C {lab_pin.sym} -140 -160 0 0 {name=l30 sig_type=std_logic lab=vinn}
C {lab_pin.sym} -140 -80 0 0 {name=l31 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -140 -40 0 0 {name=l32 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -140 0 0 0 {name=l33 sig_type=std_logic lab=phi1}
C {lab_pin.sym} -140 40 0 0 {name=l34 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} -140 80 0 0 {name=l35 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} -140 120 0 0 {name=l36 sig_type=std_logic lab=phi1eb}
C {lab_pin.sym} -140 160 0 0 {name=l37 sig_type=std_logic lab=phi2}
C {lab_pin.sym} -140 200 0 0 {name=l38 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 140 -200 0 1 {name=l39 sig_type=std_logic lab=voutp}
C {lab_pin.sym} 140 -160 0 1 {name=l40 sig_type=std_logic lab=voutn}
T {* DC of the nodes that only the clocked circuit defines, through 1e12 H (open at the frequencies swept):} -600 360 0 0 0.25 0.25 {}
T {* X from VOUT (as S2 does); CMFB from the SC CMFB's steady state (Ecm, Lcm in the NGSPICE block)} -600 385 0 0 0.25 0.25 {}
C {ind.sym} -600 500 0 0 {name=Ldcp
value=1e12
m=1}
C {lab_pin.sym} -600 470 0 0 {name=l41 sig_type=std_logic lab=voutp}
C {lab_pin.sym} -600 530 0 0 {name=l42 sig_type=std_logic lab=xp}
C {ind.sym} -480 500 0 0 {name=Ldcn
value=1e12
m=1}
C {lab_pin.sym} -480 470 0 0 {name=l43 sig_type=std_logic lab=voutn}
C {lab_pin.sym} -480 530 0 0 {name=l44 sig_type=std_logic lab=xn}
T {* Tian's probe at the OTA outputs (+ on the OTA side): Vt in series, It into the OTA side;} -300 580 0 0 0.25 0.25 {}
T {* the N side driven in antiphase (the differential loop)} -300 605 0 0 0.25 0.25 {}
C {vsource.sym} -300 500 0 0 {name=Vtp
value="dc 0 ac 0"
savecurrent=false}
C {lab_pin.sym} -300 470 0 0 {name=l45 sig_type=std_logic lab=op_o}
C {lab_pin.sym} -300 530 0 0 {name=l46 sig_type=std_logic lab=voutp}
C {vsource.sym} -180 500 0 0 {name=Vtn
value="dc 0 ac 0"
savecurrent=false}
C {lab_pin.sym} -180 470 0 0 {name=l47 sig_type=std_logic lab=on_o}
C {lab_pin.sym} -180 530 0 0 {name=l48 sig_type=std_logic lab=voutn}
C {isource.sym} -60 500 0 0 {name=Itp
value="dc 0 ac 0"}
C {lab_pin.sym} -60 470 0 0 {name=l49 sig_type=std_logic lab=GND}
C {lab_pin.sym} -60 530 0 0 {name=l50 sig_type=std_logic lab=op_o}
C {isource.sym} 60 500 0 0 {name=Itn
value="dc 0 ac 0"}
C {lab_pin.sym} 60 470 0 0 {name=l51 sig_type=std_logic lab=GND}
C {lab_pin.sym} 60 530 0 0 {name=l52 sig_type=std_logic lab=on_o}
T {* Middlebrook's double injection at the OTA inputs (+ on the gate side)} 400 580 0 0 0.25 0.25 {}
C {vsource.sym} 400 500 0 0 {name=Vmp
value="dc 0 ac 0"
savecurrent=false}
C {lab_pin.sym} 400 470 0 0 {name=l53 sig_type=std_logic lab=xpg}
C {lab_pin.sym} 400 530 0 0 {name=l54 sig_type=std_logic lab=xp}
C {vsource.sym} 520 500 0 0 {name=Vmn
value="dc 0 ac 0"
savecurrent=false}
C {lab_pin.sym} 520 470 0 0 {name=l55 sig_type=std_logic lab=xng}
C {lab_pin.sym} 520 530 0 0 {name=l56 sig_type=std_logic lab=xn}
C {isource.sym} 640 500 0 0 {name=Imp
value="dc 0 ac 0"}
C {lab_pin.sym} 640 470 0 0 {name=l57 sig_type=std_logic lab=GND}
C {lab_pin.sym} 640 530 0 0 {name=l58 sig_type=std_logic lab=xp}
C {isource.sym} 760 500 0 0 {name=Imn
value="dc 0 ac 0"}
C {lab_pin.sym} 760 470 0 0 {name=l59 sig_type=std_logic lab=GND}
C {lab_pin.sym} 760 530 0 0 {name=l60 sig_type=std_logic lab=xn}
C {devices/code_shown.sym} -900 700 0 0 {name=PARAMS only_toplevel=true
value=".param vdd=3.3 vcm=1.65 gain=4 cl=1p tclk=500n tnov=10n tearly=5n tedge=1n"}
C {devices/code_shown.sym} -900 760 0 0 {name=CORNER only_toplevel=true
value="* the runner writes corner.lib (cornerMOShv and cornerCAP sections) into each run folder
.include corner.lib"}
C {devices/code_shown.sym} 1100 -1000 0 0 {name=NGSPICE only_toplevel=true
value="* noble-break xdut xota VOUTP OP_O
* noble-break xdut xota VOUTN ON_O
* noble-break xdut xota XP XPG
* noble-break xdut xota XN XNG
* DC of the nodes that only the clocked circuit defines, through 1e12 H (open at the
* frequencies swept): X from VOUT (as S2 does), CMFB from the SC CMFB's steady state
* CMFB = VOUT_cm - VCM + V(IBIAS)
Ecm cmdrv 0 vol='(v(voutp)+v(voutn))/2 - v(vcm) + v(ibias)'
Lcm cmdrv xdut.xota.cmfb 1e12
.options reltol=1e-5
.control
op
let iop = -i(vdd)
echo noble: idd_op $&iop
alter vtp acmag = 1
alter vtn acmag = 1
alter vtn acphase = 180
ac dec 20 10 1g
alter vtp acmag = 0
alter vtn acmag = 0
alter itp acmag = 1
alter itn acmag = 1
alter itn acphase = 180
ac dec 20 10 1g
alter itp acmag = 0
alter itn acmag = 0
alter vmp acmag = 1
alter vmn acmag = 1
alter vmn acphase = 180
ac dec 20 10 1g
alter vmp acmag = 0
alter vmn acmag = 0
alter imp acmag = 1
alter imn acmag = 1
alter imn acphase = 180
ac dec 20 10 1g
* Tian: T = -1/(1 - 1/(2(i1 v2 - v1 i2) + v1 + i2)), v and i the half-circuit values at the probe
let v1 = (ac1.v(op_o)-ac1.v(on_o))/2
let i1 = (ac1.i(vtp)-ac1.i(vtn))/2
let v2 = (ac2.v(op_o)-ac2.v(on_o))/2
let i2 = (ac2.i(vtp)-ac2.i(vtn))/2
let tt = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2))
let tdb = db(tt)
let tph = 180/pi*cph(tt)
* Middlebrook: Tv = -v(X)/v(XG) (voltage injection), Ti from the current into the gate side
* (current injection), T = (Tv Ti - 1)/(Tv + Ti + 2)
let tv = -(ac3.v(xp)-ac3.v(xn))/(ac3.v(xpg)-ac3.v(xng))
* current injection (1 A into X): iG = -I(Vm) flows into the gate side, iX = 1 - iG into the X
* side, Ti = iX/iG
let ig = -(ac4.i(vmp)-ac4.i(vmn))/2
let ti = (1-ig)/ig
let tm = (tv*ti-1)/(tv+ti+2)
let mdb = db(tm)
let mph = 180/pi*cph(tm)
* feedback factor in the amplification phase: X over VOUT (differential) at 1 MHz, Tian run 1
let bt = mag((ac1.v(xp)-ac1.v(xn))/(ac1.v(voutp)-ac1.v(voutn)))
meas ac tlf find tdb at=100
meas ac fu when tdb=0 cross=last
meas ac phu find tph at=$&fu
meas ac tlf_alt find mdb at=100
meas ac fu_alt when mdb=0 cross=last
meas ac phm find mph at=$&fu_alt
meas ac beta find bt at=1e6
let t_lf = 10^(tlf/20)
let t_lf_alt = 10^(tlf_alt/20)
let pm = 180 + phu
let pm_alt = 180 + phm
echo noble: t_lf $&t_lf
echo noble: t_lf_alt $&t_lf_alt
echo noble: fu $&fu
echo noble: pm $&pm
echo noble: fu_alt $&fu_alt
echo noble: pm_alt $&pm_alt
echo noble: beta $&beta
.endc"}
