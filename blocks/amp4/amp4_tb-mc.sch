v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {amp4_tb-mc: output offset and output common mode under one mismatch draw (operating point, then transient, 6 clock periods)} -900 -1100 0 0 0.4 0.4 {}
T {Zero differential input. The runner writes one deck per seed of each mismatch set of the spec (the literal setseed N below, then reset)} -900 -1085 0 0 0.25 0.25 {}
T {with corner.lib naming that set's mismatch sections, and one deck at the set's nominal (mismatch-free) corner pair.} -900 -1060 0 0 0.25 0.25 {}
T {vos_op = V(voutp) - V(voutn) at the operating point with the switches in the sampling phase (t = 0: the OTA in unity gain through S2). The CMFB node has no DC path:} -900 -1035 0 0 0.25 0.25 {}
T {at the operating point Ecmop, through the switch Scmop (closed while Vcmctl is high, up to tedge), holds it at the SC CMFB's DC relation V(cmfb) = V(ibias) + output CM - vcm.} -900 -1010 0 0 0.25 0.25 {}
T {The transient starts from that operating point (same draw: no reset in between) and Scmop opens in its first edge; from then on the SC CMFB alone holds the common mode.} -900 -985 0 0 0.25 0.25 {}
T {vos_out = VOD at the end of the last amplification phase, 6 tclk - tnov - tedge; cm_out = output common mode - vcm there; vos_prev, cm_prev the same one period earlier} -900 -960 0 0 0.25 0.25 {}
T {(the last two periods agree when the CMFB has settled). Time step at most tclk/tb_steps (corner.lib: 2500 short, 10000 long).} -900 -935 0 0 0.25 0.25 {}
C {vsource.sym} -600 -880 0 0 {name=Vinp
value=0
savecurrent=false}
C {lab_pin.sym} -600 -910 0 0 {name=l1 sig_type=std_logic lab=vinp}
C {lab_pin.sym} -600 -850 0 0 {name=l2 sig_type=std_logic lab=vcm}
C {vsource.sym} -600 -760 0 0 {name=Vinn
value=0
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
value=".csparam tb_steps=\{tb_steps\}
.csparam tb_tclk=\{tclk\}
.csparam tb_tnov=\{tnov\}
.csparam tb_tedge=\{tedge\}
.csparam tb_vcm=\{vcm\}
* the operating point's common-mode loop (see the text): open from the first clock edge on
Ecmop cmop 0 vol='v(ibias) + (v(voutp) + v(voutn))/2 - vcm'
Scmop xdut.xota.cmfb cmop cmctl 0 swcmop
Vcmctl cmctl 0 PWL(0 1 \{tedge\} 0)
.model swcmop sw vt=0.5 vh=0.1 ron=1 roff=1e15
.options reltol=1e-5
.control
let tmax = tb_tclk/tb_steps
let tend = 6*tb_tclk
setseed 11
reset
op
let vod0 = v(voutp) - v(voutn)
set vos_op = $&vod0
* the transient keeps the two outputs only (the figures need no other node; a fifth less time)
save v(voutp) v(voutn)
tran $&tmax $&tend 0 $&tmax
let vod = v(voutp) - v(voutn)
let vocm = (v(voutp) + v(voutn))/2 - tb_vcm
* the end of the amplification phase of the last period and of the one before
let t6 = 6*tb_tclk - tb_tnov - tb_tedge
let t5 = 5*tb_tclk - tb_tnov - tb_tedge
meas tran o6 find vod at=$&t6
meas tran o5 find vod at=$&t5
meas tran c6 find vocm at=$&t6
meas tran c5 find vocm at=$&t5
echo noble: vos_out $&o6
echo noble: cm_out $&c6
echo noble: vos_op $vos_op
echo noble: vos_prev $&o5
echo noble: cm_prev $&c5
* five more mismatch draws at the operating point alone (each reset draws anew, from the
* seed above): the sample of the tool's offset sigma model, six draws a run
reset
op
let vd = v(voutp) - v(voutn)
echo noble: vos_d1 $&vd
reset
op
let vd = v(voutp) - v(voutn)
echo noble: vos_d2 $&vd
reset
op
let vd = v(voutp) - v(voutn)
echo noble: vos_d3 $&vd
reset
op
let vd = v(voutp) - v(voutn)
echo noble: vos_d4 $&vd
reset
op
let vd = v(voutp) - v(voutn)
echo noble: vos_d5 $&vd
.endc"}
