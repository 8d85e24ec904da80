v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fcota_tb-gain: the OTA's open-loop differential gain A at 100 Hz with the output held at five differential levels} -900 -1000 0 0 0.4 0.4 {}
T {The outputs' DC comes back to the inputs through 1e12 H (Lfp, Lfn: open at 100 Hz) with the sources Vsp, Vsn of tb_a each in the} -900 -960 0 0 0.25 0.25 {}
T {path: INN = OUTP - tb_a, INP = OUTN + tb_a, so that the OTA holds VOUTP - VOUTN = 2 tb_a (0, +-1 V, +-2 V: a_0, a_1p, a_1n, a_2p, a_2n).} -900 -935 0 0 0.25 0.25 {}
T {The inputs are driven in antiphase through 1 F (Cap, Can: a short at 100 Hz); A = |v(outp) - v(outn)| / |v(inp) - v(inn)|.} -900 -910 0 0 0.25 0.25 {}
T {Clocks held in PHI2 (the CMFB refresh phase); CMFB's DC from the SC CMFB's steady state (Ecm, Lcm in the NGSPICE block,} -900 -885 0 0 0.25 0.25 {}
T {through 1e12 H to the hierarchical node xdut.cmfb, which no wire can reach). C_L on each output. idd_op: the supply current.} -900 -860 0 0 0.25 0.25 {}
C {fcota.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} 0 -220 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 220 0 0 {name=l2 sig_type=std_logic lab=GND}
C {lab_pin.sym} -140 -140 0 0 {name=l3 sig_type=std_logic lab=inp}
C {lab_pin.sym} -140 -100 0 0 {name=l4 sig_type=std_logic lab=inn}
C {lab_pin.sym} 140 -140 0 1 {name=l5 sig_type=std_logic lab=outp}
C {lab_pin.sym} 140 -100 0 1 {name=l6 sig_type=std_logic lab=outn}
C {lab_pin.sym} -140 -20 0 0 {name=l7 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -140 20 0 0 {name=l8 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -140 60 0 0 {name=l9 sig_type=std_logic lab=phi1}
C {lab_pin.sym} -140 100 0 0 {name=l10 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} -140 140 0 0 {name=l11 sig_type=std_logic lab=phi2}
C {lab_pin.sym} -140 180 0 0 {name=l12 sig_type=std_logic lab=phi2b}
C {vsource.sym} -600 -650 0 0 {name=Vdd
value="\{vdd\}"
savecurrent=false}
C {lab_pin.sym} -600 -680 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -600 -620 0 0 {name=l14 sig_type=std_logic lab=GND}
C {vsource.sym} -480 -650 0 0 {name=Vcm
value="\{vcm\}"
savecurrent=false}
C {lab_pin.sym} -480 -680 0 0 {name=l15 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -480 -620 0 0 {name=l16 sig_type=std_logic lab=GND}
C {isource.sym} -360 -650 0 0 {name=Ibias
value=6.672u}
C {lab_pin.sym} -360 -680 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -360 -620 0 0 {name=l18 sig_type=std_logic lab=ibias}
C {vsource.sym} -600 -500 0 0 {name=Vphi1
value=0
savecurrent=false}
C {lab_pin.sym} -600 -530 0 0 {name=l19 sig_type=std_logic lab=phi1}
C {lab_pin.sym} -600 -470 0 0 {name=l20 sig_type=std_logic lab=GND}
C {vsource.sym} -480 -500 0 0 {name=Vphi1b
value="\{vdd\}"
savecurrent=false}
C {lab_pin.sym} -480 -530 0 0 {name=l21 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} -480 -470 0 0 {name=l22 sig_type=std_logic lab=GND}
C {vsource.sym} -360 -500 0 0 {name=Vphi2
value="\{vdd\}"
savecurrent=false}
C {lab_pin.sym} -360 -530 0 0 {name=l23 sig_type=std_logic lab=phi2}
C {lab_pin.sym} -360 -470 0 0 {name=l24 sig_type=std_logic lab=GND}
C {vsource.sym} -240 -500 0 0 {name=Vphi2b
value=0
savecurrent=false}
C {lab_pin.sym} -240 -530 0 0 {name=l25 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} -240 -470 0 0 {name=l26 sig_type=std_logic lab=GND}
C {capa.sym} 400 -350 0 0 {name=Clp
value="\{cl\}"
m=1}
C {lab_pin.sym} 400 -380 0 0 {name=l27 sig_type=std_logic lab=outp}
C {lab_pin.sym} 400 -320 0 0 {name=l28 sig_type=std_logic lab=GND}
C {capa.sym} 520 -350 0 0 {name=Cln
value="\{cl\}"
m=1}
C {lab_pin.sym} 520 -380 0 0 {name=l29 sig_type=std_logic lab=outn}
C {lab_pin.sym} 520 -320 0 0 {name=l30 sig_type=std_logic lab=GND}
C {ind.sym} 400 -200 0 0 {name=Lfp
value=1e12
m=1}
C {lab_pin.sym} 400 -230 0 0 {name=l31 sig_type=std_logic lab=outp}
C {lab_pin.sym} 400 -170 0 0 {name=l32 sig_type=std_logic lab=fbp}
C {vsource.sym} 400 -80 0 0 {name=Vsp
value="\{tb_a\}"
savecurrent=false}
C {lab_pin.sym} 400 -110 0 0 {name=l33 sig_type=std_logic lab=fbp}
C {lab_pin.sym} 400 -50 0 0 {name=l34 sig_type=std_logic lab=inn}
C {ind.sym} 520 -200 0 0 {name=Lfn
value=1e12
m=1}
C {lab_pin.sym} 520 -230 0 0 {name=l35 sig_type=std_logic lab=outn}
C {lab_pin.sym} 520 -170 0 0 {name=l36 sig_type=std_logic lab=fbn}
C {vsource.sym} 520 -80 0 0 {name=Vsn
value="\{tb_a\}"
savecurrent=false}
C {lab_pin.sym} 520 -110 0 0 {name=l37 sig_type=std_logic lab=inp}
C {lab_pin.sym} 520 -50 0 0 {name=l38 sig_type=std_logic lab=fbn}
C {capa.sym} 400 100 0 0 {name=Cap
value=1
m=1}
C {lab_pin.sym} 400 70 0 0 {name=l39 sig_type=std_logic lab=inp}
C {lab_pin.sym} 400 130 0 0 {name=l40 sig_type=std_logic lab=ainp}
C {vsource.sym} 400 220 0 0 {name=Vap
value="dc 0 ac 0.5"
savecurrent=false}
C {lab_pin.sym} 400 190 0 0 {name=l41 sig_type=std_logic lab=ainp}
C {lab_pin.sym} 400 250 0 0 {name=l42 sig_type=std_logic lab=GND}
C {capa.sym} 520 100 0 0 {name=Can
value=1
m=1}
C {lab_pin.sym} 520 70 0 0 {name=l43 sig_type=std_logic lab=inn}
C {lab_pin.sym} 520 130 0 0 {name=l44 sig_type=std_logic lab=ainn}
C {vsource.sym} 520 220 0 0 {name=Van
value="dc 0 ac 0.5 180"
savecurrent=false}
C {lab_pin.sym} 520 190 0 0 {name=l45 sig_type=std_logic lab=ainn}
C {lab_pin.sym} 520 250 0 0 {name=l46 sig_type=std_logic lab=GND}
C {devices/code_shown.sym} -900 350 0 0 {name=PARAMS only_toplevel=true
value=".param vdd=3.3 vcm=1.65 cl=1p"}
C {devices/code_shown.sym} -900 410 0 0 {name=CORNER only_toplevel=true
value="* the runner writes corner.lib (cornerMOShv and cornerCAP sections) into each run folder
.include corner.lib"}
C {devices/code_shown.sym} 700 -750 0 0 {name=NGSPICE only_toplevel=true
value="* CMFB's DC: the SC CMFB's steady state CMFB = VOUT_cm - VCM + V(IBIAS), through 1e12 H
Ecm cmdrv 0 vol='(v(outp)+v(outn))/2 - v(vcm) + v(ibias)'
Lcm cmdrv xdut.cmfb 1e12
.param tb_a=0
.options reltol=1e-6
.control
op
let iop = -i(vdd)
echo noble: idd_op $&iop
ac lin 1 100 100
let a = mag((v(outp)-v(outn))/(v(inp)-v(inn)))
echo noble: a_0 $&a
alter vsp dc = 0.5
alter vsn dc = 0.5
ac lin 1 100 100
let a = mag((v(outp)-v(outn))/(v(inp)-v(inn)))
echo noble: a_1p $&a
alter vsp dc = -0.5
alter vsn dc = -0.5
ac lin 1 100 100
let a = mag((v(outp)-v(outn))/(v(inp)-v(inn)))
echo noble: a_1n $&a
alter vsp dc = 1.0
alter vsn dc = 1.0
ac lin 1 100 100
let a = mag((v(outp)-v(outn))/(v(inp)-v(inn)))
echo noble: a_2p $&a
alter vsp dc = -1.0
alter vsn dc = -1.0
ac lin 1 100 100
let a = mag((v(outp)-v(outn))/(v(inp)-v(inn)))
echo noble: a_2n $&a
.endc"}
