v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {amp4_tb-tau: settling time constant of the amplification phase (transient)} -900 -900 0 0 0.4 0.4 {}
T {One sampling phase, then a long amplification phase (tb_tlong) with a small differential output step} -900 -860 0 0 0.25 0.25 {}
T {(gain x 2 tb_a, in the linear range); tau from the exponential tail: the last crossings of |VOD - VOD(end)| at 10 % and 1 %} -900 -835 0 0 0.25 0.25 {}
T {of VOD(end), tau = (t2 - t1)/ln(10). The clocks here run one period only (PHI2 stays on for tb_tlong).} -900 -810 0 0 0.25 0.25 {}
T {Time step at most tclk/tb_steps: corner.lib, written by the runner, sets tb_steps (2500 in the short form that CI runs, 10000 with noble-settle bench --long).} -900 -785 0 0 0.25 0.25 {}
T {The transient starts from the operating point of the sampling phase at the corner pair that runs: until the first edge, Ecmop} 700 -860 0 0 0.25 0.25 {}
T {through Scmop holds the CMFB node at the SC CMFB's DC relation V(cmfb) = V(ibias) + output CM - vcm (as in amp4_tb-mc).} 700 -835 0 0 0.25 0.25 {}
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
value="PULSE(\{vdd\} 0 \{tclk/2-tnov-tedge\} \{tedge\} \{tedge\} 1 2)"
savecurrent=false}
C {lab_pin.sym} -600 -330 0 0 {name=l11 sig_type=std_logic lab=phi1}
C {lab_pin.sym} -600 -270 0 0 {name=l12 sig_type=std_logic lab=GND}
C {vsource.sym} -480 -300 0 0 {name=Vphi1b
value="PULSE(0 \{vdd\} \{tclk/2-tnov-tedge\} \{tedge\} \{tedge\} 1 2)"
savecurrent=false}
C {lab_pin.sym} -480 -330 0 0 {name=l13 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} -480 -270 0 0 {name=l14 sig_type=std_logic lab=GND}
C {vsource.sym} -360 -300 0 0 {name=Vphi1e
value="PULSE(\{vdd\} 0 \{tclk/2-tnov-tedge-tearly\} \{tedge\} \{tedge\} 1 2)"
savecurrent=false}
C {lab_pin.sym} -360 -330 0 0 {name=l15 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} -360 -270 0 0 {name=l16 sig_type=std_logic lab=GND}
C {vsource.sym} -240 -300 0 0 {name=Vphi1eb
value="PULSE(0 \{vdd\} \{tclk/2-tnov-tedge-tearly\} \{tedge\} \{tedge\} 1 2)"
savecurrent=false}
C {lab_pin.sym} -240 -330 0 0 {name=l17 sig_type=std_logic lab=phi1eb}
C {lab_pin.sym} -240 -270 0 0 {name=l18 sig_type=std_logic lab=GND}
C {vsource.sym} -120 -300 0 0 {name=Vphi2
value="PULSE(0 \{vdd\} \{tclk/2\} \{tedge\} \{tedge\} \{tb_tlong\} 2)"
savecurrent=false}
C {lab_pin.sym} -120 -330 0 0 {name=l19 sig_type=std_logic lab=phi2}
C {lab_pin.sym} -120 -270 0 0 {name=l20 sig_type=std_logic lab=GND}
C {vsource.sym} 0 -300 0 0 {name=Vphi2b
value="PULSE(\{vdd\} 0 \{tclk/2\} \{tedge\} \{tedge\} \{tb_tlong\} 2)"
savecurrent=false}
C {lab_pin.sym} 0 -330 0 0 {name=l21 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 0 -270 0 0 {name=l22 sig_type=std_logic lab=GND}
C {vsource.sym} -240 -450 0 0 {name=Vinp
value="\{tb_a\}"
savecurrent=false}
C {lab_pin.sym} -240 -480 0 0 {name=l23 sig_type=std_logic lab=vinp}
C {lab_pin.sym} -240 -420 0 0 {name=l24 sig_type=std_logic lab=vcm}
C {vsource.sym} -120 -450 0 0 {name=Vinn
value="\{tb_a\}"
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
C {devices/code_shown.sym} -900 350 0 0 {name=PARAMS only_toplevel=true
value=".param vdd=3.3 vcm=1.65 gain=4 cl=1p tclk=500n tnov=10n tearly=5n tedge=1n"}
C {devices/code_shown.sym} -900 410 0 0 {name=CORNER only_toplevel=true
value="* the runner writes corner.lib (cornerMOShv and cornerCAP sections) into each run folder
.include corner.lib"}
C {devices/code_shown.sym} 700 -750 0 0 {name=NGSPICE only_toplevel=true
value=".param tb_a=0.0125 tb_tlong=1u
.csparam tb_steps=\{tb_steps\}
.csparam tb_tclk=\{tclk\}
.csparam tb_tlong=\{tb_tlong\}
* the operating point's common-mode loop (see the text): open from the first clock edge on
Ecmop cmop 0 vol='v(ibias) + (v(voutp) + v(voutn))/2 - vcm'
Scmop xdut.xota.cmfb cmop cmctl 0 swcmop
Vcmctl cmctl 0 PWL(0 1 \{tedge\} 0)
.model swcmop sw vt=0.5 vh=0.1 ron=1 roff=1e15
.options reltol=1e-5
.control
let tmax = tb_tclk/tb_steps
let tstart = tb_tclk/2
let tend = tb_tclk/2 + tb_tlong
tran $&tmax $&tend 0 $&tmax
let vod = v(voutp)-v(voutn)
meas tran vfin find vod at=$&tend
let err = abs(vod - vfin)
let e1 = 0.1*abs(vfin)
let e2 = 0.01*abs(vfin)
meas tran t1 when err=$&e1 cross=last from=$&tstart to=$&tend
meas tran t2 when err=$&e2 cross=last from=$&tstart to=$&tend
let tau = (t2 - t1)/ln(10)
echo noble: tau $&tau
echo noble: vod_fin $&vfin
.endc"}
