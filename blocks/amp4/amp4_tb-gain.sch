v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {amp4_tb-gain: gain error, output offset and output common mode of the clocked amplifier (transient, 11 clock periods)} -900 -1100 0 0 0.4 0.4 {}
T {Differential input: 0 in cycles 0..5 (the SC CMFB settles: its error halves each cycle), then +a1, -a1, +a2, -a2, 0 in cycles 6..10} -900 -1085 0 0 0.25 0.25 {}
T {(tb_a1 = 0.125 V, tb_a2 = 0.25 V on each side: 1 V and 2 V differential output steps); each value is set} -900 -1060 0 0 0.25 0.25 {}
T {inside the amplification phase before it is sampled (S1 is open then). VOD = V(voutp) - V(voutn) is read at the end of each} -900 -1035 0 0 0.25 0.25 {}
T {amplification phase, (k+1) tclk - tnov - tedge: ge_1 = 1 - (o2 - o3)/(4 gain tb_a1), ge_2 = 1 - (o4 - o5)/(4 gain tb_a2) (o2..o6: cycles 6..10),} -900 -1010 0 0 0.25 0.25 {}
T {vos_out = o6 (zero input); cm_1p, cm_1n, cm_2p, cm_2n = output common mode - vcm at the end of the four steps.} -900 -985 0 0 0.25 0.25 {}
T {The transient starts from the operating point of the sampling phase at the corner pair that runs: until the first edge, Ecmop} 700 -1010 0 0 0.25 0.25 {}
T {through Scmop holds the CMFB node at the SC CMFB's DC relation V(cmfb) = V(ibias) + output CM - vcm (as in amp4_tb-mc).} 700 -985 0 0 0.25 0.25 {}
T {vos_pre, cm_pre, cm_pre2: the zero-input output and common mode at the end of cycles 5 and 4, before the steps (settled: the last two agree).} 700 -960 0 0 0.25 0.25 {}
T {Clocks (PHI1 sampling, PHI1E opens tearly before PHI1, PHI2 amplification, each with its complement) as in the other benches.} -900 -960 0 0 0.25 0.25 {}
T {Time step at most tclk/tb_steps: corner.lib, written by the runner, sets tb_steps (2500 in the short form that CI runs, 10000 with noble-settle bench --long).} -900 -935 0 0 0.25 0.25 {}
C {vsource.sym} -600 -880 0 0 {name=Vinp
value="PWL(0 0 \{5.6*tclk\} 0 \{5.6*tclk+1n\} \{tb_a1\} \{6.6*tclk\} \{tb_a1\} \{6.6*tclk+1n\} \{-tb_a1\} \{7.6*tclk\} \{-tb_a1\} \{7.6*tclk+1n\} \{tb_a2\} \{8.6*tclk\} \{tb_a2\} \{8.6*tclk+1n\} \{-tb_a2\} \{9.6*tclk\} \{-tb_a2\} \{9.6*tclk+1n\} 0)"
savecurrent=false}
C {lab_pin.sym} -600 -910 0 0 {name=l1 sig_type=std_logic lab=vinp}
C {lab_pin.sym} -600 -850 0 0 {name=l2 sig_type=std_logic lab=vcm}
C {vsource.sym} -600 -760 0 0 {name=Vinn
value="PWL(0 0 \{5.6*tclk\} 0 \{5.6*tclk+1n\} \{tb_a1\} \{6.6*tclk\} \{tb_a1\} \{6.6*tclk+1n\} \{-tb_a1\} \{7.6*tclk\} \{-tb_a1\} \{7.6*tclk+1n\} \{tb_a2\} \{8.6*tclk\} \{tb_a2\} \{8.6*tclk+1n\} \{-tb_a2\} \{9.6*tclk\} \{-tb_a2\} \{9.6*tclk+1n\} 0)"
savecurrent=false}
C {lab_pin.sym} -600 -790 0 0 {name=l3 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -600 -730 0 0 {name=l4 sig_type=std_logic lab=vinn}
C {vsource.sym} -600 -450 0 0 {name=Vdd
value="\{vdd\}"
savecurrent=false}
C {lab_pin.sym} -600 -480 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -600 -420 0 0 {name=l6 sig_type=std_logic lab=GND}
C {vsource.sym} -480 -450 0 0 {name=Vcm
value="\{vcm\}"
savecurrent=false}
C {lab_pin.sym} -480 -480 0 0 {name=l7 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -480 -420 0 0 {name=l8 sig_type=std_logic lab=GND}
C {isource.sym} -360 -450 0 0 {name=Ibias
value=6.672u}
C {lab_pin.sym} -360 -480 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -360 -420 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {capa.sym} 300 -60 0 0 {name=Clp
value="\{cl\}"
m=1}
C {lab_pin.sym} 300 -90 0 0 {name=l11 sig_type=std_logic lab=voutp}
C {lab_pin.sym} 300 -30 0 0 {name=l12 sig_type=std_logic lab=GND}
C {capa.sym} 420 -60 0 0 {name=Cln
value="\{cl\}"
m=1}
C {lab_pin.sym} 420 -90 0 0 {name=l13 sig_type=std_logic lab=voutn}
C {lab_pin.sym} 420 -30 0 0 {name=l14 sig_type=std_logic lab=GND}
C {vsource.sym} -600 -300 0 0 {name=Vphi1
value="PULSE(\{vdd\} 0 \{tclk/2-tnov-tedge\} \{tedge\} \{tedge\} \{tclk/2+tnov-tedge\} \{tclk\})"
savecurrent=false}
C {lab_pin.sym} -600 -330 0 0 {name=l15 sig_type=std_logic lab=phi1}
C {lab_pin.sym} -600 -270 0 0 {name=l16 sig_type=std_logic lab=GND}
C {vsource.sym} -480 -300 0 0 {name=Vphi1b
value="PULSE(0 \{vdd\} \{tclk/2-tnov-tedge\} \{tedge\} \{tedge\} \{tclk/2+tnov-tedge\} \{tclk\})"
savecurrent=false}
C {lab_pin.sym} -480 -330 0 0 {name=l17 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} -480 -270 0 0 {name=l18 sig_type=std_logic lab=GND}
C {vsource.sym} -360 -300 0 0 {name=Vphi1e
value="PULSE(\{vdd\} 0 \{tclk/2-tnov-tedge-tearly\} \{tedge\} \{tedge\} \{tclk/2+tnov-tedge+tearly\} \{tclk\})"
savecurrent=false}
C {lab_pin.sym} -360 -330 0 0 {name=l19 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} -360 -270 0 0 {name=l20 sig_type=std_logic lab=GND}
C {vsource.sym} -240 -300 0 0 {name=Vphi1eb
value="PULSE(0 \{vdd\} \{tclk/2-tnov-tedge-tearly\} \{tedge\} \{tedge\} \{tclk/2+tnov-tedge+tearly\} \{tclk\})"
savecurrent=false}
C {lab_pin.sym} -240 -330 0 0 {name=l21 sig_type=std_logic lab=phi1eb}
C {lab_pin.sym} -240 -270 0 0 {name=l22 sig_type=std_logic lab=GND}
C {vsource.sym} -120 -300 0 0 {name=Vphi2
value="PULSE(0 \{vdd\} \{tclk/2\} \{tedge\} \{tedge\} \{tclk/2-tnov-tedge\} \{tclk\})"
savecurrent=false}
C {lab_pin.sym} -120 -330 0 0 {name=l23 sig_type=std_logic lab=phi2}
C {lab_pin.sym} -120 -270 0 0 {name=l24 sig_type=std_logic lab=GND}
C {vsource.sym} 0 -300 0 0 {name=Vphi2b
value="PULSE(\{vdd\} 0 \{tclk/2\} \{tedge\} \{tedge\} \{tclk/2-tnov-tedge\} \{tclk\})"
savecurrent=false}
C {lab_pin.sym} 0 -330 0 0 {name=l25 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 0 -270 0 0 {name=l26 sig_type=std_logic lab=GND}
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
C {devices/code_shown.sym} 700 -900 0 0 {name=NGSPICE only_toplevel=true
value=".param tb_a1=0.125 tb_a2=0.25
.csparam tb_steps=\{tb_steps\}
.csparam tb_tclk=\{tclk\}
.csparam tb_tnov=\{tnov\}
.csparam tb_tedge=\{tedge\}
.csparam tb_vcm=\{vcm\}
.csparam tb_gain=\{gain\}
.csparam tb_a1=\{tb_a1\}
.csparam tb_a2=\{tb_a2\}
* the operating point's common-mode loop (see the text): open from the first clock edge on
Ecmop cmop 0 vol='v(ibias) + (v(voutp) + v(voutn))/2 - vcm'
Scmop xdut.xota.cmfb cmop cmctl 0 swcmop
Vcmctl cmctl 0 PWL(0 1 \{tedge\} 0)
.model swcmop sw vt=0.5 vh=0.1 ron=1 roff=1e15
.options reltol=1e-5
.control
let tmax = tb_tclk/tb_steps
let tend = 11*tb_tclk
tran $&tmax $&tend 0 $&tmax
let vod = v(voutp)-v(voutn)
let vocm = (v(voutp)+v(voutn))/2 - tb_vcm
* the end of the amplification phase of cycle k: (k+1) T - tnov - tedge
let t0 = 6*tb_tclk - tb_tnov - tb_tedge
let tp = 5*tb_tclk - tb_tnov - tb_tedge
let t2 = 7*tb_tclk - tb_tnov - tb_tedge
let t3 = 8*tb_tclk - tb_tnov - tb_tedge
let t4 = 9*tb_tclk - tb_tnov - tb_tedge
let t5 = 10*tb_tclk - tb_tnov - tb_tedge
let t6 = 11*tb_tclk - tb_tnov - tb_tedge
meas tran o0 find vod at=$&t0
meas tran c0 find vocm at=$&t0
meas tran cp find vocm at=$&tp
meas tran o2 find vod at=$&t2
meas tran o3 find vod at=$&t3
meas tran o4 find vod at=$&t4
meas tran o5 find vod at=$&t5
meas tran o6 find vod at=$&t6
meas tran c2 find vocm at=$&t2
meas tran c3 find vocm at=$&t3
meas tran c4 find vocm at=$&t4
meas tran c5 find vocm at=$&t5
let ge_1 = 1 - (o2 - o3)/(tb_gain*4*tb_a1)
let ge_2 = 1 - (o4 - o5)/(tb_gain*4*tb_a2)
echo noble: ge_1 $&ge_1
echo noble: ge_2 $&ge_2
echo noble: vos_out $&o6
echo noble: cm_1p $&c2
echo noble: cm_1n $&c3
echo noble: cm_2p $&c4
echo noble: cm_2n $&c5
echo noble: vos_pre $&o0
echo noble: cm_pre $&c0
echo noble: cm_pre2 $&cp
.endc"}
