v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {amp4_tb-noise: noise of the amplifier, input-referred and differential: .noise on the static circuit of each phase, transient noise} -900 -1125 0 0 0.4 0.4 {}
T {The clock sources take ph: 1 holds the sampling phase (PHI1, PHI1E on), 2 the amplification phase (PHI2 on), 0 clocks them (the control block sets ph} -900 -1085 0 0 0.25 0.25 {}
T {with alterparam and reset). Sampling phase: the charge that S2 carries off X is integrated on Cq (Vsp/Vsn, Fqp/Fqn in the NOISE block); when S2 opens} -900 -1060 0 0 0.25 0.25 {}
T {that charge is frozen on X, and q/C1 is its input-referred value. Amplification phase: VOUTP - VOUTN over the gain C1/C2. The runner reads the noble-break} -900 -1035 0 0 0.25 0.25 {}
T {lines and moves S2 off X onto XPS (XNS) in a copy of amp4 (amp4_brk), with xp xps xn xns appended to xdut. n1_*, n2_*: channel thermal noise (idid and igig) of} -900 -1010 0 0 0.25 0.25 {}
T {each group of devices from .noise; n*_other: the rest of onoise_total (flicker, gate, bulk and well resistances, junctions). Noise sources (NOISE block) sit} -900 -985 0 0 0.25 0.25 {}
T {across the channel of each switch (gated by its clock) and each OTA core device, sized from the op sid (the channel noise that .noise splits into idid and igig); tr1, tr2: the} -900 -960 0 0 0.25 0.25 {}
T {static transients against n1_placed, n2_placed; noise_tr: the rms of VOUTP - VOUTN at the end of each amplification phase of the clocked run, over the gain.} -900 -935 0 0 0.25 0.25 {}
T {Every clock edge lies toff = 0.3 ns off the noise sources' time grid (multiples of nt = 1 ns): a clocked run whose edges fell on grid points stopped with "timestep too small".} -900 -910 0 0 0.25 0.25 {}
C {vsource.sym} -600 -880 0 0 {name=Vinp
value="dc 0 ac 1"
savecurrent=false}
C {lab_pin.sym} -600 -910 0 0 {name=l1 sig_type=std_logic lab=vinp}
C {lab_pin.sym} -600 -850 0 0 {name=l2 sig_type=std_logic lab=vcm}
C {vsource.sym} -600 -760 0 0 {name=Vinn
value="0"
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
value="DC \{ph==2 ? 0 : vdd\} PULSE(\{ph==2 ? 0 : vdd\} \{ph==1 ? vdd : 0\} \{tclk/2-tnov-tedge+toff\} \{tedge\} \{tedge\} \{tclk/2+tnov-tedge\} \{tclk\})"
savecurrent=false}
C {lab_pin.sym} -600 -330 0 0 {name=l15 sig_type=std_logic lab=phi1}
C {lab_pin.sym} -600 -270 0 0 {name=l16 sig_type=std_logic lab=GND}
C {vsource.sym} -480 -300 0 0 {name=Vphi1b
value="DC \{ph==2 ? vdd : 0\} PULSE(\{ph==2 ? vdd : 0\} \{ph==1 ? 0 : vdd\} \{tclk/2-tnov-tedge+toff\} \{tedge\} \{tedge\} \{tclk/2+tnov-tedge\} \{tclk\})"
savecurrent=false}
C {lab_pin.sym} -480 -330 0 0 {name=l17 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} -480 -270 0 0 {name=l18 sig_type=std_logic lab=GND}
C {vsource.sym} -360 -300 0 0 {name=Vphi1e
value="DC \{ph==2 ? 0 : vdd\} PULSE(\{ph==2 ? 0 : vdd\} \{ph==1 ? vdd : 0\} \{tclk/2-tnov-tedge-tearly+toff\} \{tedge\} \{tedge\} \{tclk/2+tnov-tedge+tearly\} \{tclk\})"
savecurrent=false}
C {lab_pin.sym} -360 -330 0 0 {name=l19 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} -360 -270 0 0 {name=l20 sig_type=std_logic lab=GND}
C {vsource.sym} -240 -300 0 0 {name=Vphi1eb
value="DC \{ph==2 ? vdd : 0\} PULSE(\{ph==2 ? vdd : 0\} \{ph==1 ? 0 : vdd\} \{tclk/2-tnov-tedge-tearly+toff\} \{tedge\} \{tedge\} \{tclk/2+tnov-tedge+tearly\} \{tclk\})"
savecurrent=false}
C {lab_pin.sym} -240 -330 0 0 {name=l21 sig_type=std_logic lab=phi1eb}
C {lab_pin.sym} -240 -270 0 0 {name=l22 sig_type=std_logic lab=GND}
C {vsource.sym} -120 -300 0 0 {name=Vphi2
value="DC \{ph==2 ? vdd : 0\} PULSE(\{ph==2 ? vdd : 0\} \{ph==1 ? 0 : vdd\} \{tclk/2+toff\} \{tedge\} \{tedge\} \{tclk/2-tnov-tedge\} \{tclk\})"
savecurrent=false}
C {lab_pin.sym} -120 -330 0 0 {name=l23 sig_type=std_logic lab=phi2}
C {lab_pin.sym} -120 -270 0 0 {name=l24 sig_type=std_logic lab=GND}
C {vsource.sym} 0 -300 0 0 {name=Vphi2b
value="DC \{ph==2 ? 0 : vdd\} PULSE(\{ph==2 ? 0 : vdd\} \{ph==1 ? vdd : 0\} \{tclk/2+toff\} \{tedge\} \{tedge\} \{tclk/2-tnov-tedge\} \{tclk\})"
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
C {devices/code_shown.sym} 700 -900 0 0 {name=NOISE only_toplevel=true
value="* noble-break xdut XMS2PN XP XPS
* noble-break xdut XMS2PP XP XPS
* noble-break xdut XMS2NN XN XNS
* noble-break xdut XMS2NP XN XNS
* S2 moved off X: Vsp, Vsn carry its current; Fqp, Fqn integrate it on Cq (the leak Rq, 1e9 Ohm, noiseless, sets the DC)
Vsp xp xps 0
Vsn xn xns 0
Fqp 0 qp Vsp 1
Cqp qp 0 \{cq\}
Rqp qp 0 1e9 noisy=0
Fqn 0 qn Vsn 1
Cqn qn 0 \{cq\}
Rqn qn 0 1e9 noisy=0
* DC of the nodes that only the clocked circuit defines, through noiseless resistors whose poles
* lie below the band of .noise and whose time constants are far longer than a transient (a
* 1e12 H inductor in their place stopped the static transients with timestep too small):
* the CMFB node from the SC CMFB's steady state (1e10 Ohm; some 1 pF on the node), and each
* summing node X from its output, as S2 sets it (1e11 Ohm with C1 + C2: below 1 Hz), so that
* the amplification phase's static circuit has its operating point in unity gain, not open loop
Ecm cmdrv 0 vol='(v(voutp)+v(voutn))/2 - v(vcm) + v(ibias)'
Rcm cmdrv xdut.xota.cmfb 1e10 noisy=0
Rxp xp voutp 1e11 noisy=0
Rxn xn voutn 1e11 noisy=0
* the phase (1 sampling, 2 amplification, 0 clocked), Cq, the noise sources' step nt, and the
* clocks' offset toff: every clock edge 0.3 ns off the sources' time grid (an edge on a grid point
* of the sources stopped clocked runs with: timestep too small)
.param ph=1 cq=1p nt=1n toff=0.3n
* transient noise: ngspice's trrandom Gaussian generators (trnoise ignores setseed in ngspice 45: its pool is seeded at
* start-up), one-sided density sqrt(2 nt) each into 1 Ohm, scaled by a_k (set by the control block) into a current across the
* channel of its device; a switch's source follows its clock (zero when open)
.param a_ms1pn=0 a_ms1pp=0 a_ms1nn=0 a_ms1np=0 a_ms2pn=0 a_ms2pp=0 a_ms2nn=0 a_ms2np=0 a_ms3pn=0 a_ms3pp=0 a_ms3nn=0 a_ms3np=0 a_m1=0 a_m2=0 a_m3=0 a_m4=0 a_m5=0 a_m6=0 a_m7=0 a_m8=0 a_m9=0 a_m10=0 a_m11=0 a_m12=0
Inz_ms1pn 0 nz_ms1pn dc 0 trrandom(2 \{nt\} 0 1 0)
Rnz_ms1pn nz_ms1pn 0 1 noisy=0
Bn_ms1pn vinp xdut.pp I = \{a_ms1pn\} * v(nz_ms1pn) * v(phi1)/\{vdd\}
Inz_ms1pp 0 nz_ms1pp dc 0 trrandom(2 \{nt\} 0 1 0)
Rnz_ms1pp nz_ms1pp 0 1 noisy=0
Bn_ms1pp xdut.pp vinp I = \{a_ms1pp\} * v(nz_ms1pp) * (1 - v(phi1b)/\{vdd\})
Inz_ms1nn 0 nz_ms1nn dc 0 trrandom(2 \{nt\} 0 1 0)
Rnz_ms1nn nz_ms1nn 0 1 noisy=0
Bn_ms1nn vinn xdut.pn I = \{a_ms1nn\} * v(nz_ms1nn) * v(phi1)/\{vdd\}
Inz_ms1np 0 nz_ms1np dc 0 trrandom(2 \{nt\} 0 1 0)
Rnz_ms1np nz_ms1np 0 1 noisy=0
Bn_ms1np xdut.pn vinn I = \{a_ms1np\} * v(nz_ms1np) * (1 - v(phi1b)/\{vdd\})
Inz_ms2pn 0 nz_ms2pn dc 0 trrandom(2 \{nt\} 0 1 0)
Rnz_ms2pn nz_ms2pn 0 1 noisy=0
Bn_ms2pn xps voutp I = \{a_ms2pn\} * v(nz_ms2pn) * v(phi1e)/\{vdd\}
Inz_ms2pp 0 nz_ms2pp dc 0 trrandom(2 \{nt\} 0 1 0)
Rnz_ms2pp nz_ms2pp 0 1 noisy=0
Bn_ms2pp voutp xps I = \{a_ms2pp\} * v(nz_ms2pp) * (1 - v(phi1eb)/\{vdd\})
Inz_ms2nn 0 nz_ms2nn dc 0 trrandom(2 \{nt\} 0 1 0)
Rnz_ms2nn nz_ms2nn 0 1 noisy=0
Bn_ms2nn xns voutn I = \{a_ms2nn\} * v(nz_ms2nn) * v(phi1e)/\{vdd\}
Inz_ms2np 0 nz_ms2np dc 0 trrandom(2 \{nt\} 0 1 0)
Rnz_ms2np nz_ms2np 0 1 noisy=0
Bn_ms2np voutn xns I = \{a_ms2np\} * v(nz_ms2np) * (1 - v(phi1eb)/\{vdd\})
Inz_ms3pn 0 nz_ms3pn dc 0 trrandom(2 \{nt\} 0 1 0)
Rnz_ms3pn nz_ms3pn 0 1 noisy=0
Bn_ms3pn xdut.pp vcm I = \{a_ms3pn\} * v(nz_ms3pn) * v(phi2)/\{vdd\}
Inz_ms3pp 0 nz_ms3pp dc 0 trrandom(2 \{nt\} 0 1 0)
Rnz_ms3pp nz_ms3pp 0 1 noisy=0
Bn_ms3pp vcm xdut.pp I = \{a_ms3pp\} * v(nz_ms3pp) * (1 - v(phi2b)/\{vdd\})
Inz_ms3nn 0 nz_ms3nn dc 0 trrandom(2 \{nt\} 0 1 0)
Rnz_ms3nn nz_ms3nn 0 1 noisy=0
Bn_ms3nn xdut.pn vcm I = \{a_ms3nn\} * v(nz_ms3nn) * v(phi2)/\{vdd\}
Inz_ms3np 0 nz_ms3np dc 0 trrandom(2 \{nt\} 0 1 0)
Rnz_ms3np nz_ms3np 0 1 noisy=0
Bn_ms3np vcm xdut.pn I = \{a_ms3np\} * v(nz_ms3np) * (1 - v(phi2b)/\{vdd\})
Inz_m1 0 nz_m1 dc 0 trrandom(2 \{nt\} 0 1 0)
Rnz_m1 nz_m1 0 1 noisy=0
Bn_m1 xdut.xota.fn xdut.xota.nt I = \{a_m1\} * v(nz_m1)
Inz_m2 0 nz_m2 dc 0 trrandom(2 \{nt\} 0 1 0)
Rnz_m2 nz_m2 0 1 noisy=0
Bn_m2 xdut.xota.fp xdut.xota.nt I = \{a_m2\} * v(nz_m2)
Inz_m3 0 nz_m3 dc 0 trrandom(2 \{nt\} 0 1 0)
Rnz_m3 nz_m3 0 1 noisy=0
Bn_m3 xdut.xota.fn vdd I = \{a_m3\} * v(nz_m3)
Inz_m4 0 nz_m4 dc 0 trrandom(2 \{nt\} 0 1 0)
Rnz_m4 nz_m4 0 1 noisy=0
Bn_m4 xdut.xota.fp vdd I = \{a_m4\} * v(nz_m4)
Inz_m5 0 nz_m5 dc 0 trrandom(2 \{nt\} 0 1 0)
Rnz_m5 nz_m5 0 1 noisy=0
Bn_m5 voutn xdut.xota.fn I = \{a_m5\} * v(nz_m5)
Inz_m6 0 nz_m6 dc 0 trrandom(2 \{nt\} 0 1 0)
Rnz_m6 nz_m6 0 1 noisy=0
Bn_m6 voutp xdut.xota.fp I = \{a_m6\} * v(nz_m6)
Inz_m7 0 nz_m7 dc 0 trrandom(2 \{nt\} 0 1 0)
Rnz_m7 nz_m7 0 1 noisy=0
Bn_m7 voutn xdut.xota.sn I = \{a_m7\} * v(nz_m7)
Inz_m8 0 nz_m8 dc 0 trrandom(2 \{nt\} 0 1 0)
Rnz_m8 nz_m8 0 1 noisy=0
Bn_m8 voutp xdut.xota.sp I = \{a_m8\} * v(nz_m8)
Inz_m9 0 nz_m9 dc 0 trrandom(2 \{nt\} 0 1 0)
Rnz_m9 nz_m9 0 1 noisy=0
Bn_m9 xdut.xota.sn 0 I = \{a_m9\} * v(nz_m9)
Inz_m10 0 nz_m10 dc 0 trrandom(2 \{nt\} 0 1 0)
Rnz_m10 nz_m10 0 1 noisy=0
Bn_m10 xdut.xota.sp 0 I = \{a_m10\} * v(nz_m10)
Inz_m11 0 nz_m11 dc 0 trrandom(2 \{nt\} 0 1 0)
Rnz_m11 nz_m11 0 1 noisy=0
Bn_m11 xdut.xota.sn 0 I = \{a_m11\} * v(nz_m11)
Inz_m12 0 nz_m12 dc 0 trrandom(2 \{nt\} 0 1 0)
Rnz_m12 nz_m12 0 1 noisy=0
Bn_m12 xdut.xota.sp 0 I = \{a_m12\} * v(nz_m12)"}
C {devices/code_shown.sym} 2600 -900 0 0 {name=NGSPICE only_toplevel=true
value=".csparam tb_steps=\{tb_steps\}
.csparam tb_tclk=\{tclk\}
.csparam tb_tnov=\{tnov\}
.csparam tb_tedge=\{tedge\}
.csparam tb_cq=\{cq\}
.csparam tb_nt=\{nt\}
.csparam tb_toff=\{toff\}
.options reltol=1e-5
.control
* ---- phase 1: the static circuit (switches held), op and .noise
alterparam ph=1
reset
op
let c1v = @c.xdut.xc1p.c1[capacitance]
let c2v = @c.xdut.xc2p.c1[capacitance]
set c1v = \"$&c1v\"
set c2v = \"$&c2v\"
echo noble: c1 $&c1v
echo noble: c2 $&c2v
let sid_ms1pn = @n.xdut.xms1pn.nsg13_hv_nmos[sid]
set sid_ms1pn = \"$&sid_ms1pn\"
echo density: ms1pn sid $&sid_ms1pn A^2/Hz
let sid_ms1pp = @n.xdut.xms1pp.nsg13_hv_pmos[sid]
set sid_ms1pp = \"$&sid_ms1pp\"
echo density: ms1pp sid $&sid_ms1pp A^2/Hz
let sid_ms1nn = @n.xdut.xms1nn.nsg13_hv_nmos[sid]
set sid_ms1nn = \"$&sid_ms1nn\"
echo density: ms1nn sid $&sid_ms1nn A^2/Hz
let sid_ms1np = @n.xdut.xms1np.nsg13_hv_pmos[sid]
set sid_ms1np = \"$&sid_ms1np\"
echo density: ms1np sid $&sid_ms1np A^2/Hz
let sid_ms2pn = @n.xdut.xms2pn.nsg13_hv_nmos[sid]
set sid_ms2pn = \"$&sid_ms2pn\"
echo density: ms2pn sid $&sid_ms2pn A^2/Hz
let sid_ms2pp = @n.xdut.xms2pp.nsg13_hv_pmos[sid]
set sid_ms2pp = \"$&sid_ms2pp\"
echo density: ms2pp sid $&sid_ms2pp A^2/Hz
let sid_ms2nn = @n.xdut.xms2nn.nsg13_hv_nmos[sid]
set sid_ms2nn = \"$&sid_ms2nn\"
echo density: ms2nn sid $&sid_ms2nn A^2/Hz
let sid_ms2np = @n.xdut.xms2np.nsg13_hv_pmos[sid]
set sid_ms2np = \"$&sid_ms2np\"
echo density: ms2np sid $&sid_ms2np A^2/Hz
let sid_m1 = @n.xdut.xota.xm1.nsg13_hv_nmos[sid]
set sid_m1 = \"$&sid_m1\"
echo density: m1 sid $&sid_m1 A^2/Hz
let sid_m2 = @n.xdut.xota.xm2.nsg13_hv_nmos[sid]
set sid_m2 = \"$&sid_m2\"
echo density: m2 sid $&sid_m2 A^2/Hz
let sid_m3 = @n.xdut.xota.xm3.nsg13_hv_pmos[sid]
set sid_m3 = \"$&sid_m3\"
echo density: m3 sid $&sid_m3 A^2/Hz
let sid_m4 = @n.xdut.xota.xm4.nsg13_hv_pmos[sid]
set sid_m4 = \"$&sid_m4\"
echo density: m4 sid $&sid_m4 A^2/Hz
let sid_m5 = @n.xdut.xota.xm5.nsg13_hv_pmos[sid]
set sid_m5 = \"$&sid_m5\"
echo density: m5 sid $&sid_m5 A^2/Hz
let sid_m6 = @n.xdut.xota.xm6.nsg13_hv_pmos[sid]
set sid_m6 = \"$&sid_m6\"
echo density: m6 sid $&sid_m6 A^2/Hz
let sid_m7 = @n.xdut.xota.xm7.nsg13_hv_nmos[sid]
set sid_m7 = \"$&sid_m7\"
echo density: m7 sid $&sid_m7 A^2/Hz
let sid_m8 = @n.xdut.xota.xm8.nsg13_hv_nmos[sid]
set sid_m8 = \"$&sid_m8\"
echo density: m8 sid $&sid_m8 A^2/Hz
let sid_m9 = @n.xdut.xota.xm9.nsg13_hv_nmos[sid]
set sid_m9 = \"$&sid_m9\"
echo density: m9 sid $&sid_m9 A^2/Hz
let sid_m10 = @n.xdut.xota.xm10.nsg13_hv_nmos[sid]
set sid_m10 = \"$&sid_m10\"
echo density: m10 sid $&sid_m10 A^2/Hz
let sid_m11 = @n.xdut.xota.xm11.nsg13_hv_nmos[sid]
set sid_m11 = \"$&sid_m11\"
echo density: m11 sid $&sid_m11 A^2/Hz
let sid_m12 = @n.xdut.xota.xm12.nsg13_hv_nmos[sid]
set sid_m12 = \"$&sid_m12\"
echo density: m12 sid $&sid_m12 A^2/Hz
noise v(qp,qn) vinp dec 20 1 100g 1
rusage time
let k2 = (tb_cq/$c1v)^2
let v_s1 = 0
foreach v onoise_total_n.xdut.xms1pn.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xms1pn.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xms1pp.nsg13_hv_pmos_idid
+ onoise_total_n.xdut.xms1pp.nsg13_hv_pmos_igig
+ onoise_total_n.xdut.xms1nn.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xms1nn.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xms1np.nsg13_hv_pmos_idid
+ onoise_total_n.xdut.xms1np.nsg13_hv_pmos_igig
  let v_s1 = v_s1 + k2 * $v^2
end
let v_s2 = 0
foreach v onoise_total_n.xdut.xms2pn.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xms2pn.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xms2pp.nsg13_hv_pmos_idid
+ onoise_total_n.xdut.xms2pp.nsg13_hv_pmos_igig
+ onoise_total_n.xdut.xms2nn.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xms2nn.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xms2np.nsg13_hv_pmos_idid
+ onoise_total_n.xdut.xms2np.nsg13_hv_pmos_igig
  let v_s2 = v_s2 + k2 * $v^2
end
let v_ota = 0
foreach v onoise_total_n.xdut.xota.xm1.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xota.xm1.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xota.xm2.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xota.xm2.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xota.xm3.nsg13_hv_pmos_idid
+ onoise_total_n.xdut.xota.xm3.nsg13_hv_pmos_igig
+ onoise_total_n.xdut.xota.xm4.nsg13_hv_pmos_idid
+ onoise_total_n.xdut.xota.xm4.nsg13_hv_pmos_igig
+ onoise_total_n.xdut.xota.xm5.nsg13_hv_pmos_idid
+ onoise_total_n.xdut.xota.xm5.nsg13_hv_pmos_igig
+ onoise_total_n.xdut.xota.xm6.nsg13_hv_pmos_idid
+ onoise_total_n.xdut.xota.xm6.nsg13_hv_pmos_igig
+ onoise_total_n.xdut.xota.xm7.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xota.xm7.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xota.xm8.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xota.xm8.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xota.xm9.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xota.xm9.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xota.xm10.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xota.xm10.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xota.xm11.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xota.xm11.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xota.xm12.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xota.xm12.nsg13_hv_nmos_igig
  let v_ota = v_ota + k2 * $v^2
end
let v_rest = 0
foreach v onoise_total_n.xdut.xms3pn.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xms3pn.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xms3pp.nsg13_hv_pmos_idid
+ onoise_total_n.xdut.xms3pp.nsg13_hv_pmos_igig
+ onoise_total_n.xdut.xms3nn.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xms3nn.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xms3np.nsg13_hv_pmos_idid
+ onoise_total_n.xdut.xms3np.nsg13_hv_pmos_igig
+ onoise_total_n.xdut.xota.xm0.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xota.xm0.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xota.xmb1.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xota.xmb1.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xota.xmb2.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xota.xmb2.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xota.xmb3.nsg13_hv_pmos_idid
+ onoise_total_n.xdut.xota.xmb3.nsg13_hv_pmos_igig
+ onoise_total_n.xdut.xota.xmb4.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xota.xmb4.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xota.xmb5.nsg13_hv_pmos_idid
+ onoise_total_n.xdut.xota.xmb5.nsg13_hv_pmos_igig
+ onoise_total_n.xdut.xota.xmb6.nsg13_hv_pmos_idid
+ onoise_total_n.xdut.xota.xmb6.nsg13_hv_pmos_igig
+ onoise_total_n.xdut.xota.xmb7.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xota.xmb7.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xota.xmsb1.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xota.xmsb1.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xota.xmsd1.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xota.xmsd1.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xota.xmsa1n.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xota.xmsa1n.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xota.xmsa1p.nsg13_hv_pmos_idid
+ onoise_total_n.xdut.xota.xmsa1p.nsg13_hv_pmos_igig
+ onoise_total_n.xdut.xota.xmsc1n.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xota.xmsc1n.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xota.xmsc1p.nsg13_hv_pmos_idid
+ onoise_total_n.xdut.xota.xmsc1p.nsg13_hv_pmos_igig
+ onoise_total_n.xdut.xota.xmsb2.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xota.xmsb2.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xota.xmsd2.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xota.xmsd2.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xota.xmsa2n.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xota.xmsa2n.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xota.xmsa2p.nsg13_hv_pmos_idid
+ onoise_total_n.xdut.xota.xmsa2p.nsg13_hv_pmos_igig
+ onoise_total_n.xdut.xota.xmsc2n.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xota.xmsc2n.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xota.xmsc2p.nsg13_hv_pmos_idid
+ onoise_total_n.xdut.xota.xmsc2p.nsg13_hv_pmos_igig
  let v_rest = v_rest + k2 * $v^2
end
let v_all = v_s1 + v_s2 + v_ota + v_rest
let v_oth = k2 * onoise_total^2 - v_all
let v_tr = 0
foreach v onoise_total_n.xdut.xms1pn.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xms1pn.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xms1pp.nsg13_hv_pmos_idid
+ onoise_total_n.xdut.xms1pp.nsg13_hv_pmos_igig
+ onoise_total_n.xdut.xms1nn.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xms1nn.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xms1np.nsg13_hv_pmos_idid
+ onoise_total_n.xdut.xms1np.nsg13_hv_pmos_igig
+ onoise_total_n.xdut.xms2pn.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xms2pn.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xms2pp.nsg13_hv_pmos_idid
+ onoise_total_n.xdut.xms2pp.nsg13_hv_pmos_igig
+ onoise_total_n.xdut.xms2nn.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xms2nn.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xms2np.nsg13_hv_pmos_idid
+ onoise_total_n.xdut.xms2np.nsg13_hv_pmos_igig
+ onoise_total_n.xdut.xota.xm1.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xota.xm1.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xota.xm2.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xota.xm2.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xota.xm3.nsg13_hv_pmos_idid
+ onoise_total_n.xdut.xota.xm3.nsg13_hv_pmos_igig
+ onoise_total_n.xdut.xota.xm4.nsg13_hv_pmos_idid
+ onoise_total_n.xdut.xota.xm4.nsg13_hv_pmos_igig
+ onoise_total_n.xdut.xota.xm5.nsg13_hv_pmos_idid
+ onoise_total_n.xdut.xota.xm5.nsg13_hv_pmos_igig
+ onoise_total_n.xdut.xota.xm6.nsg13_hv_pmos_idid
+ onoise_total_n.xdut.xota.xm6.nsg13_hv_pmos_igig
+ onoise_total_n.xdut.xota.xm7.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xota.xm7.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xota.xm8.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xota.xm8.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xota.xm9.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xota.xm9.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xota.xm10.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xota.xm10.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xota.xm11.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xota.xm11.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xota.xm12.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xota.xm12.nsg13_hv_nmos_igig
  let v_tr = v_tr + k2 * $v^2
end
let n_s1 = sqrt(v_s1)
echo noble: n1_s1 $&n_s1
let n_s2 = sqrt(v_s2)
echo noble: n1_s2 $&n_s2
let n_ota = sqrt(v_ota)
echo noble: n1_ota $&n_ota
let n_rest = sqrt(v_rest)
echo noble: n1_rest $&n_rest
let n_all = sqrt(v_all)
let n_tr = sqrt(v_tr)
let n_oth = sqrt(abs(v_oth))
set n1_all = \"$&n_all\"
set n1_tr = \"$&n_tr\"
echo noble: n1 $&n_all
echo noble: n1_placed $&n_tr
echo noble: n1_other $&n_oth
let a_ms1pn = sqrt($sid_ms1pn / (2 * tb_nt))
alterparam a_ms1pn = $&a_ms1pn
let a_ms1pp = sqrt($sid_ms1pp / (2 * tb_nt))
alterparam a_ms1pp = $&a_ms1pp
let a_ms1nn = sqrt($sid_ms1nn / (2 * tb_nt))
alterparam a_ms1nn = $&a_ms1nn
let a_ms1np = sqrt($sid_ms1np / (2 * tb_nt))
alterparam a_ms1np = $&a_ms1np
let a_ms2pn = sqrt($sid_ms2pn / (2 * tb_nt))
alterparam a_ms2pn = $&a_ms2pn
let a_ms2pp = sqrt($sid_ms2pp / (2 * tb_nt))
alterparam a_ms2pp = $&a_ms2pp
let a_ms2nn = sqrt($sid_ms2nn / (2 * tb_nt))
alterparam a_ms2nn = $&a_ms2nn
let a_ms2np = sqrt($sid_ms2np / (2 * tb_nt))
alterparam a_ms2np = $&a_ms2np
let a_m1 = sqrt($sid_m1 / (2 * tb_nt))
alterparam a_m1 = $&a_m1
let a_m2 = sqrt($sid_m2 / (2 * tb_nt))
alterparam a_m2 = $&a_m2
let a_m3 = sqrt($sid_m3 / (2 * tb_nt))
alterparam a_m3 = $&a_m3
let a_m4 = sqrt($sid_m4 / (2 * tb_nt))
alterparam a_m4 = $&a_m4
let a_m5 = sqrt($sid_m5 / (2 * tb_nt))
alterparam a_m5 = $&a_m5
let a_m6 = sqrt($sid_m6 / (2 * tb_nt))
alterparam a_m6 = $&a_m6
let a_m7 = sqrt($sid_m7 / (2 * tb_nt))
alterparam a_m7 = $&a_m7
let a_m8 = sqrt($sid_m8 / (2 * tb_nt))
alterparam a_m8 = $&a_m8
let a_m9 = sqrt($sid_m9 / (2 * tb_nt))
alterparam a_m9 = $&a_m9
let a_m10 = sqrt($sid_m10 / (2 * tb_nt))
alterparam a_m10 = $&a_m10
let a_m11 = sqrt($sid_m11 / (2 * tb_nt))
alterparam a_m11 = $&a_m11
let a_m12 = sqrt($sid_m12 / (2 * tb_nt))
alterparam a_m12 = $&a_m12
* ---- phase 2: the static circuit (switches held), op and .noise
alterparam ph=2
reset
op
let sid_ms3pn = @n.xdut.xms3pn.nsg13_hv_nmos[sid]
set sid_ms3pn = \"$&sid_ms3pn\"
echo density: ms3pn sid $&sid_ms3pn A^2/Hz
let sid_ms3pp = @n.xdut.xms3pp.nsg13_hv_pmos[sid]
set sid_ms3pp = \"$&sid_ms3pp\"
echo density: ms3pp sid $&sid_ms3pp A^2/Hz
let sid_ms3nn = @n.xdut.xms3nn.nsg13_hv_nmos[sid]
set sid_ms3nn = \"$&sid_ms3nn\"
echo density: ms3nn sid $&sid_ms3nn A^2/Hz
let sid_ms3np = @n.xdut.xms3np.nsg13_hv_pmos[sid]
set sid_ms3np = \"$&sid_ms3np\"
echo density: ms3np sid $&sid_ms3np A^2/Hz
noise v(voutp,voutn) vinp dec 20 1 100g 1
rusage time
let k2 = ($c2v/$c1v)^2
let v_s3 = 0
foreach v onoise_total_n.xdut.xms3pn.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xms3pn.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xms3pp.nsg13_hv_pmos_idid
+ onoise_total_n.xdut.xms3pp.nsg13_hv_pmos_igig
+ onoise_total_n.xdut.xms3nn.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xms3nn.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xms3np.nsg13_hv_pmos_idid
+ onoise_total_n.xdut.xms3np.nsg13_hv_pmos_igig
  let v_s3 = v_s3 + k2 * $v^2
end
let v_ota = 0
foreach v onoise_total_n.xdut.xota.xm1.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xota.xm1.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xota.xm2.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xota.xm2.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xota.xm3.nsg13_hv_pmos_idid
+ onoise_total_n.xdut.xota.xm3.nsg13_hv_pmos_igig
+ onoise_total_n.xdut.xota.xm4.nsg13_hv_pmos_idid
+ onoise_total_n.xdut.xota.xm4.nsg13_hv_pmos_igig
+ onoise_total_n.xdut.xota.xm5.nsg13_hv_pmos_idid
+ onoise_total_n.xdut.xota.xm5.nsg13_hv_pmos_igig
+ onoise_total_n.xdut.xota.xm6.nsg13_hv_pmos_idid
+ onoise_total_n.xdut.xota.xm6.nsg13_hv_pmos_igig
+ onoise_total_n.xdut.xota.xm7.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xota.xm7.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xota.xm8.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xota.xm8.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xota.xm9.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xota.xm9.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xota.xm10.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xota.xm10.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xota.xm11.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xota.xm11.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xota.xm12.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xota.xm12.nsg13_hv_nmos_igig
  let v_ota = v_ota + k2 * $v^2
end
let v_rest = 0
foreach v onoise_total_n.xdut.xms1pn.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xms1pn.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xms1pp.nsg13_hv_pmos_idid
+ onoise_total_n.xdut.xms1pp.nsg13_hv_pmos_igig
+ onoise_total_n.xdut.xms1nn.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xms1nn.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xms1np.nsg13_hv_pmos_idid
+ onoise_total_n.xdut.xms1np.nsg13_hv_pmos_igig
+ onoise_total_n.xdut.xms2pn.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xms2pn.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xms2pp.nsg13_hv_pmos_idid
+ onoise_total_n.xdut.xms2pp.nsg13_hv_pmos_igig
+ onoise_total_n.xdut.xms2nn.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xms2nn.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xms2np.nsg13_hv_pmos_idid
+ onoise_total_n.xdut.xms2np.nsg13_hv_pmos_igig
+ onoise_total_n.xdut.xota.xm0.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xota.xm0.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xota.xmb1.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xota.xmb1.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xota.xmb2.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xota.xmb2.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xota.xmb3.nsg13_hv_pmos_idid
+ onoise_total_n.xdut.xota.xmb3.nsg13_hv_pmos_igig
+ onoise_total_n.xdut.xota.xmb4.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xota.xmb4.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xota.xmb5.nsg13_hv_pmos_idid
+ onoise_total_n.xdut.xota.xmb5.nsg13_hv_pmos_igig
+ onoise_total_n.xdut.xota.xmb6.nsg13_hv_pmos_idid
+ onoise_total_n.xdut.xota.xmb6.nsg13_hv_pmos_igig
+ onoise_total_n.xdut.xota.xmb7.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xota.xmb7.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xota.xmsb1.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xota.xmsb1.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xota.xmsd1.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xota.xmsd1.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xota.xmsa1n.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xota.xmsa1n.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xota.xmsa1p.nsg13_hv_pmos_idid
+ onoise_total_n.xdut.xota.xmsa1p.nsg13_hv_pmos_igig
+ onoise_total_n.xdut.xota.xmsc1n.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xota.xmsc1n.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xota.xmsc1p.nsg13_hv_pmos_idid
+ onoise_total_n.xdut.xota.xmsc1p.nsg13_hv_pmos_igig
+ onoise_total_n.xdut.xota.xmsb2.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xota.xmsb2.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xota.xmsd2.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xota.xmsd2.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xota.xmsa2n.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xota.xmsa2n.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xota.xmsa2p.nsg13_hv_pmos_idid
+ onoise_total_n.xdut.xota.xmsa2p.nsg13_hv_pmos_igig
+ onoise_total_n.xdut.xota.xmsc2n.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xota.xmsc2n.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xota.xmsc2p.nsg13_hv_pmos_idid
+ onoise_total_n.xdut.xota.xmsc2p.nsg13_hv_pmos_igig
  let v_rest = v_rest + k2 * $v^2
end
let v_all = v_s3 + v_ota + v_rest
let v_oth = k2 * onoise_total^2 - v_all
let v_tr = 0
foreach v onoise_total_n.xdut.xms3pn.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xms3pn.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xms3pp.nsg13_hv_pmos_idid
+ onoise_total_n.xdut.xms3pp.nsg13_hv_pmos_igig
+ onoise_total_n.xdut.xms3nn.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xms3nn.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xms3np.nsg13_hv_pmos_idid
+ onoise_total_n.xdut.xms3np.nsg13_hv_pmos_igig
+ onoise_total_n.xdut.xota.xm1.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xota.xm1.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xota.xm2.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xota.xm2.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xota.xm3.nsg13_hv_pmos_idid
+ onoise_total_n.xdut.xota.xm3.nsg13_hv_pmos_igig
+ onoise_total_n.xdut.xota.xm4.nsg13_hv_pmos_idid
+ onoise_total_n.xdut.xota.xm4.nsg13_hv_pmos_igig
+ onoise_total_n.xdut.xota.xm5.nsg13_hv_pmos_idid
+ onoise_total_n.xdut.xota.xm5.nsg13_hv_pmos_igig
+ onoise_total_n.xdut.xota.xm6.nsg13_hv_pmos_idid
+ onoise_total_n.xdut.xota.xm6.nsg13_hv_pmos_igig
+ onoise_total_n.xdut.xota.xm7.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xota.xm7.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xota.xm8.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xota.xm8.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xota.xm9.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xota.xm9.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xota.xm10.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xota.xm10.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xota.xm11.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xota.xm11.nsg13_hv_nmos_igig
+ onoise_total_n.xdut.xota.xm12.nsg13_hv_nmos_idid
+ onoise_total_n.xdut.xota.xm12.nsg13_hv_nmos_igig
  let v_tr = v_tr + k2 * $v^2
end
let n_s3 = sqrt(v_s3)
echo noble: n2_s3 $&n_s3
let n_ota = sqrt(v_ota)
echo noble: n2_ota $&n_ota
let n_rest = sqrt(v_rest)
echo noble: n2_rest $&n_rest
let n_all = sqrt(v_all)
let n_tr = sqrt(v_tr)
let n_oth = sqrt(abs(v_oth))
set n2_all = \"$&n_all\"
set n2_tr = \"$&n_tr\"
echo noble: n2 $&n_all
echo noble: n2_placed $&n_tr
echo noble: n2_other $&n_oth
let a_ms3pn = sqrt($sid_ms3pn / (2 * tb_nt))
alterparam a_ms3pn = $&a_ms3pn
let a_ms3pp = sqrt($sid_ms3pp / (2 * tb_nt))
alterparam a_ms3pp = $&a_ms3pp
let a_ms3nn = sqrt($sid_ms3nn / (2 * tb_nt))
alterparam a_ms3nn = $&a_ms3nn
let a_ms3np = sqrt($sid_ms3np / (2 * tb_nt))
alterparam a_ms3np = $&a_ms3np
let n_ac = sqrt($n1_all^2 + $n2_all^2)
echo noble: noise_ac $&n_ac
* ---- phase 1 static, the noise sources on: variance against the .noise of the placed sources
alterparam ph=1
reset
setseed 101
reset
let tst = 0.5u + tb_steps * 2e-9
tran $&tb_nt $&tst 0.5u $&tb_nt
rusage time
linearize
let d = (v(qp)-v(qn)) * tb_cq/$c1v
let dm = d - mean(d)
let trn = sqrt(mean(dm*dm))
echo noble: tr1 $&trn
* ---- phase 2 static, the noise sources on: variance against the .noise of the placed sources
alterparam ph=2
reset
setseed 102
reset
let tst = 0.5u + tb_steps * 2e-9
tran $&tb_nt $&tst 0.5u $&tb_nt
rusage time
linearize
let d = (v(voutp)-v(voutn)) * $c2v/$c1v
let dm = d - mean(d)
let trn = sqrt(mean(dm*dm))
echo noble: tr2 $&trn
* ---- clocked, the noise sources on: the differential output at the end of each amplification phase
alterparam ph=0
reset
setseed 103
reset
let tend = (floor(tb_steps / 80) + 2) * tb_tclk
tran $&tb_nt $&tend 0 $&tb_nt
let ncyc = floor(tb_steps / 80)
let vod = v(voutp)-v(voutn)
let s1 = 0
let s2 = 0
let k = 2
while k < ncyc + 2
  let tk = (k + 1) * tb_tclk - tb_tnov - tb_tedge + tb_toff
  meas tran ok find vod at=$&tk
  let s1 = s1 + ok
  let s2 = s2 + ok*ok
  let k = k + 1
end
let nn = ncyc
let mo = s1/nn
let so = sqrt((s2 - nn*mo*mo)/(nn - 1))
let noise_tr = so * $c2v/$c1v
echo noble: noise_tr $&noise_tr
echo noble: noise_n $&nn
echo noble: vos_tr $&mo
.endc"}
