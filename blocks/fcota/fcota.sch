v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fcota: fully differential folded-cascode OTA (nmos input) with switched-capacitor CMFB (Chapter 13, section 13.5) and its bias network} -1320 -1180 0 0 0.4 0.4 {}
T {Instance names are fixed: the sizing tool writes W, L, ng, m by these names. Bulks: nmos on VSS, pmos on VDD.} -1320 -1150 0 0 0.3 0.3 {}
T {bias: reference current into IBIAS} -1130 -980 0 0 0.3 0.3 {}
T {MB1 diode; VBP: MB2, MB3; VBPC: MB4, MB5; VBNC: MB6, MB7} -1130 -955 0 0 0.2 0.2 {}
T {core: nmos input pair M1, M2 (tail M0), folding sources M3, M4, pmos cascodes M5, M6,} -20 -1060 0 0 0.3 0.3 {}
T {nmos cascodes M7, M8, bottom sources M9, M10 (gate IBIAS) and M11, M12 (gate CMFB)} -20 -1035 0 0 0.3 0.3 {}
T {SC CMFB: CC1, CC2 sense; CS1, CS2 refreshed in PHI2 between VCM and IBIAS, across the outputs in PHI1} 1120 -1060 0 0 0.3 0.3 {}
T {PHI1: CS1 (CS2) bottom plate on OUTP (OUTN), top plate on CMFB.  PHI2: bottom plate on VCM, top plate on IBIAS.} 1120 -1035 0 0 0.2 0.2 {}
T {cap_cmim: c0 (PLUS, top plate) up, c1 (bottom plate) down} 1120 -1015 0 0 0.2 0.2 {}
T {PHI1: CS1B to OUTP} 2300 -570 0 0 0.2 0.2 {}
T {PHI2: CS1B to VCM} 2300 -410 0 0 0.2 0.2 {}
T {PHI1: CS2B to OUTN} 1500 -570 0 1 0.2 0.2 {}
T {PHI2: CS2B to VCM} 1500 -410 0 1 0.2 0.2 {}
C {iopin.sym} -1300 -1060 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1300 -1030 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1300 -1000 0 0 {name=p3 lab=INP}
C {ipin.sym} -1300 -970 0 0 {name=p4 lab=INN}
C {opin.sym} -1300 -940 0 0 {name=p5 lab=OUTP}
C {opin.sym} -1300 -910 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -1300 -880 0 0 {name=p7 lab=VCM}
C {iopin.sym} -1300 -850 0 0 {name=p8 lab=IBIAS}
C {ipin.sym} -1300 -820 0 0 {name=p9 lab=PHI1}
C {ipin.sym} -1300 -790 0 0 {name=p10 lab=PHI1B}
C {ipin.sym} -1300 -760 0 0 {name=p11 lab=PHI2}
C {ipin.sym} -1300 -730 0 0 {name=p12 lab=PHI2B}
C {sg13g2_pr/sg13_hv_nmos.sym} -1070 -500 0 0 {name=MB1
l=2u
w=9.94u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} -1050 -620 1 0 {name=l1 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -1030 -500 2 0 {name=l2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -870 -500 0 0 {name=MB2
l=2u
w=9.26u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -870 -780 0 0 {name=MB3
l=2u
w=31.99u
ng=7
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} -810 -640 2 0 {name=l3 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -910 -500 0 0 {name=l4 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -830 -500 2 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -830 -780 2 0 {name=l6 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -670 -500 0 0 {name=MB4
l=2u
w=9.34u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -670 -780 0 0 {name=MB5
l=2u
w=4.88u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} -610 -640 2 0 {name=l7 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} -710 -500 0 0 {name=l8 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -630 -500 2 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -630 -780 2 0 {name=l10 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -470 -500 0 0 {name=MB7
l=8u
w=4.51u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -470 -780 0 0 {name=MB6
l=2u
w=31.78u
ng=7
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} -410 -640 2 0 {name=l11 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} -510 -780 0 0 {name=l12 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -430 -500 2 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -430 -780 2 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1050 -420 3 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -850 -860 1 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 -900 0 0 {name=M3
l=2u
w=181.2u
ng=40
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 -740 0 0 {name=M5
l=0.5u
w=36.16u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 -580 0 0 {name=M7
l=0.5u
w=7.74u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 -420 0 0 {name=M9
l=2u
w=16.24u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -80 -420 0 0 {name=M11
l=2u
w=16.24u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -680 0 0 {name=M1
l=1u
w=227.24u
ng=46
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 280 -820 1 0 {name=l17 sig_type=std_logic lab=FN}
C {lab_pin.sym} 60 -660 0 0 {name=l18 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -60 -500 1 0 {name=l19 sig_type=std_logic lab=SN}
C {lab_pin.sym} 100 -900 0 0 {name=l20 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 100 -740 0 0 {name=l21 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 100 -580 0 0 {name=l22 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 100 -420 0 0 {name=l23 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -120 -420 0 0 {name=l24 sig_type=std_logic lab=CMFB}
C {lab_pin.sym} 220 -680 0 0 {name=l25 sig_type=std_logic lab=INP}
C {lab_pin.sym} 180 -900 2 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -740 2 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -580 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 -680 2 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 -420 2 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 -420 2 0 {name=l31 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 -900 0 1 {name=M4
l=2u
w=181.2u
ng=40
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 -740 0 1 {name=M6
l=0.5u
w=36.16u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 -580 0 1 {name=M8
l=0.5u
w=7.74u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 -420 0 1 {name=M10
l=2u
w=16.24u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 -420 0 1 {name=M12
l=2u
w=16.24u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 -680 0 1 {name=M2
l=1u
w=227.24u
ng=46
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 520 -820 1 0 {name=l32 sig_type=std_logic lab=FP}
C {lab_pin.sym} 740 -660 2 0 {name=l33 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 860 -500 1 0 {name=l34 sig_type=std_logic lab=SP}
C {lab_pin.sym} 700 -900 2 0 {name=l35 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 700 -740 2 0 {name=l36 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 700 -580 2 0 {name=l37 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 700 -420 2 0 {name=l38 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 920 -420 2 0 {name=l39 sig_type=std_logic lab=CMFB}
C {lab_pin.sym} 580 -680 2 0 {name=l40 sig_type=std_logic lab=INN}
C {lab_pin.sym} 620 -900 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -740 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -580 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 -680 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -420 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 -420 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 -540 0 0 {name=M0
l=2u
w=49.4u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 400 -620 1 0 {name=l47 sig_type=std_logic lab=NT}
C {lab_pin.sym} 340 -540 0 0 {name=l48 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 420 -540 2 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 -980 1 0 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 -340 3 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 -820 1 0 {name=l52 sig_type=std_logic lab=CMFB}
C {sg13g2_pr/cap_cmim.sym} 1960 -720 0 0 {name=CC1
model=cap_cmim
w=12.86u
l=12.86u
m=1
spiceprefix=X}
C {lab_pin.sym} 1960 -660 3 0 {name=l53 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 -830 0 1 {name=MSB1
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2480 -830 0 1 {name=MSD1
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2200 -820 0 0 {name=CS1
model=cap_cmim
w=12.86u
l=12.86u
m=1
spiceprefix=X}
C {lab_pin.sym} 2200 -900 1 0 {name=l54 sig_type=std_logic lab=CS1T}
C {lab_pin.sym} 2460 -780 3 0 {name=l55 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 2080 -830 2 0 {name=l56 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 2520 -830 2 0 {name=l57 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 2000 -830 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2440 -830 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2200 -540 3 0 {name=l60 sig_type=std_logic lab=CS1B}
C {sg13g2_pr/sg13_hv_nmos.sym} 2320 -640 0 1 {name=MSA1N
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2540 -640 2 0 {name=MSA1P
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 2600 -580 2 0 {name=l61 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2360 -640 2 0 {name=l62 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 2580 -640 2 0 {name=l63 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 2280 -640 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2500 -640 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2320 -480 0 1 {name=MSC1N
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2540 -480 2 0 {name=MSC1P
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 2600 -420 2 0 {name=l66 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2360 -480 2 0 {name=l67 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 2580 -480 2 0 {name=l68 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} 2280 -480 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2500 -480 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1840 -720 0 0 {name=CC2
model=cap_cmim
w=12.86u
l=12.86u
m=1
spiceprefix=X}
C {lab_pin.sym} 1840 -660 3 0 {name=l71 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 -830 0 0 {name=MSB2
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 -830 0 0 {name=MSD2
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1600 -820 0 0 {name=CS2
model=cap_cmim
w=12.86u
l=12.86u
m=1
spiceprefix=X}
C {lab_pin.sym} 1600 -900 1 0 {name=l72 sig_type=std_logic lab=CS2T}
C {lab_pin.sym} 1340 -780 3 0 {name=l73 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1720 -830 0 0 {name=l74 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 1280 -830 0 0 {name=l75 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 1800 -830 2 0 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 -830 2 0 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1600 -540 3 0 {name=l78 sig_type=std_logic lab=CS2B}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 -640 0 0 {name=MSA2N
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 -640 2 1 {name=MSA2P
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1200 -580 0 0 {name=l79 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1440 -640 0 0 {name=l80 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 1220 -640 0 0 {name=l81 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 1520 -640 2 0 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 -640 2 0 {name=l83 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 -480 0 0 {name=MSC2N
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 -480 2 1 {name=MSC2P
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1200 -420 0 0 {name=l84 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1440 -480 0 0 {name=l85 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 1220 -480 0 0 {name=l86 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} 1520 -480 2 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 -480 2 0 {name=l88 sig_type=std_logic lab=VDD}
N -1050 -580 -1050 -530 {lab=IBIAS}
N -1050 -620 -1050 -580 {lab=IBIAS}
N -1110 -580 -1050 -580 {lab=IBIAS}
N -1110 -580 -1110 -500 {lab=IBIAS}
N -1110 -500 -1090 -500 {lab=IBIAS}
N -1050 -500 -1030 -500 {lab=VSS}
N -1050 -470 -1050 -440 {lab=VSS}
N -850 -750 -850 -700 {lab=VBP}
N -850 -700 -850 -640 {lab=VBP}
N -850 -640 -850 -580 {lab=VBP}
N -850 -580 -850 -530 {lab=VBP}
N -850 -640 -810 -640 {lab=VBP}
N -910 -780 -890 -780 {lab=VBP}
N -910 -780 -910 -700 {lab=VBP}
N -910 -700 -850 -700 {lab=VBP}
N -910 -500 -890 -500 {lab=IBIAS}
N -850 -500 -830 -500 {lab=VSS}
N -850 -780 -830 -780 {lab=VDD}
N -850 -470 -850 -440 {lab=VSS}
N -850 -840 -850 -810 {lab=VDD}
N -650 -750 -650 -700 {lab=VBPC}
N -650 -700 -650 -640 {lab=VBPC}
N -650 -640 -650 -580 {lab=VBPC}
N -650 -580 -650 -530 {lab=VBPC}
N -650 -640 -610 -640 {lab=VBPC}
N -710 -780 -690 -780 {lab=VBPC}
N -710 -780 -710 -700 {lab=VBPC}
N -710 -700 -650 -700 {lab=VBPC}
N -710 -500 -690 -500 {lab=IBIAS}
N -650 -500 -630 -500 {lab=VSS}
N -650 -780 -630 -780 {lab=VDD}
N -650 -470 -650 -440 {lab=VSS}
N -650 -840 -650 -810 {lab=VDD}
N -450 -750 -450 -700 {lab=VBNC}
N -450 -700 -450 -640 {lab=VBNC}
N -450 -640 -450 -580 {lab=VBNC}
N -450 -580 -450 -530 {lab=VBNC}
N -450 -640 -410 -640 {lab=VBNC}
N -510 -500 -490 -500 {lab=VBNC}
N -510 -580 -510 -500 {lab=VBNC}
N -510 -580 -450 -580 {lab=VBNC}
N -510 -780 -490 -780 {lab=VBP}
N -450 -500 -430 -500 {lab=VSS}
N -450 -780 -430 -780 {lab=VDD}
N -450 -470 -450 -440 {lab=VSS}
N -450 -840 -450 -810 {lab=VDD}
N -1050 -440 -850 -440 {lab=VSS}
N -850 -440 -650 -440 {lab=VSS}
N -650 -440 -450 -440 {lab=VSS}
N -1050 -440 -1050 -420 {lab=VSS}
N -850 -840 -650 -840 {lab=VDD}
N -650 -840 -450 -840 {lab=VDD}
N -850 -860 -850 -840 {lab=VDD}
N 160 -960 160 -930 {lab=VDD}
N 160 -870 160 -820 {lab=FN}
N 160 -820 160 -770 {lab=FN}
N 280 -820 280 -710 {lab=FN}
N 160 -820 280 -820 {lab=FN}
N 160 -710 160 -660 {lab=OUTN}
N 160 -660 160 -610 {lab=OUTN}
N 60 -660 160 -660 {lab=OUTN}
N 160 -550 160 -500 {lab=SN}
N 160 -500 160 -450 {lab=SN}
N -60 -500 160 -500 {lab=SN}
N -60 -500 -60 -450 {lab=SN}
N 160 -390 160 -360 {lab=VSS}
N -60 -390 -60 -360 {lab=VSS}
N 280 -650 280 -620 {lab=NT}
N 280 -620 400 -620 {lab=NT}
N 100 -900 120 -900 {lab=VBP}
N 100 -740 120 -740 {lab=VBPC}
N 100 -580 120 -580 {lab=VBNC}
N 100 -420 120 -420 {lab=IBIAS}
N -120 -420 -100 -420 {lab=CMFB}
N 220 -680 240 -680 {lab=INP}
N 160 -900 180 -900 {lab=VDD}
N 160 -740 180 -740 {lab=VDD}
N 160 -580 180 -580 {lab=VSS}
N 280 -680 300 -680 {lab=VSS}
N 160 -420 180 -420 {lab=VSS}
N -60 -420 -40 -420 {lab=VSS}
N 640 -960 640 -930 {lab=VDD}
N 640 -870 640 -820 {lab=FP}
N 640 -820 640 -770 {lab=FP}
N 520 -820 520 -710 {lab=FP}
N 520 -820 640 -820 {lab=FP}
N 640 -710 640 -660 {lab=OUTP}
N 640 -660 640 -610 {lab=OUTP}
N 640 -660 740 -660 {lab=OUTP}
N 640 -550 640 -500 {lab=SP}
N 640 -500 640 -450 {lab=SP}
N 640 -500 860 -500 {lab=SP}
N 860 -500 860 -450 {lab=SP}
N 640 -390 640 -360 {lab=VSS}
N 860 -390 860 -360 {lab=VSS}
N 520 -650 520 -620 {lab=NT}
N 400 -620 520 -620 {lab=NT}
N 680 -900 700 -900 {lab=VBP}
N 680 -740 700 -740 {lab=VBPC}
N 680 -580 700 -580 {lab=VBNC}
N 680 -420 700 -420 {lab=IBIAS}
N 900 -420 920 -420 {lab=CMFB}
N 560 -680 580 -680 {lab=INN}
N 620 -900 640 -900 {lab=VDD}
N 620 -740 640 -740 {lab=VDD}
N 620 -580 640 -580 {lab=VSS}
N 500 -680 520 -680 {lab=VSS}
N 620 -420 640 -420 {lab=VSS}
N 840 -420 860 -420 {lab=VSS}
N 400 -620 400 -570 {lab=NT}
N 340 -540 360 -540 {lab=IBIAS}
N 400 -540 420 -540 {lab=VSS}
N 400 -510 400 -360 {lab=VSS}
N 160 -960 400 -960 {lab=VDD}
N 400 -960 640 -960 {lab=VDD}
N 400 -980 400 -960 {lab=VDD}
N -60 -360 160 -360 {lab=VSS}
N 160 -360 400 -360 {lab=VSS}
N 400 -360 640 -360 {lab=VSS}
N 640 -360 860 -360 {lab=VSS}
N 400 -360 400 -340 {lab=VSS}
N 1780 -780 1840 -780 {lab=CMFB}
N 1840 -780 1900 -780 {lab=CMFB}
N 1900 -780 1960 -780 {lab=CMFB}
N 1960 -780 2020 -780 {lab=CMFB}
N 1900 -820 1900 -780 {lab=CMFB}
N 1960 -780 1960 -750 {lab=CMFB}
N 1960 -690 1960 -660 {lab=OUTP}
N 2020 -800 2020 -780 {lab=CMFB}
N 2020 -880 2020 -860 {lab=CS1T}
N 2020 -880 2200 -880 {lab=CS1T}
N 2200 -880 2460 -880 {lab=CS1T}
N 2460 -880 2460 -860 {lab=CS1T}
N 2200 -880 2200 -850 {lab=CS1T}
N 2200 -900 2200 -880 {lab=CS1T}
N 2460 -800 2460 -780 {lab=IBIAS}
N 2060 -830 2080 -830 {lab=PHI1}
N 2500 -830 2520 -830 {lab=PHI2}
N 2000 -830 2020 -830 {lab=VSS}
N 2440 -830 2460 -830 {lab=VSS}
N 2200 -790 2200 -700 {lab=CS1B}
N 2200 -700 2200 -540 {lab=CS1B}
N 2200 -700 2300 -700 {lab=CS1B}
N 2300 -700 2520 -700 {lab=CS1B}
N 2300 -700 2300 -670 {lab=CS1B}
N 2520 -700 2520 -670 {lab=CS1B}
N 2300 -610 2300 -580 {lab=OUTP}
N 2300 -580 2520 -580 {lab=OUTP}
N 2520 -610 2520 -580 {lab=OUTP}
N 2520 -580 2600 -580 {lab=OUTP}
N 2340 -640 2360 -640 {lab=PHI1}
N 2560 -640 2580 -640 {lab=PHI1B}
N 2280 -640 2300 -640 {lab=VSS}
N 2500 -640 2520 -640 {lab=VDD}
N 2200 -540 2300 -540 {lab=CS1B}
N 2300 -540 2520 -540 {lab=CS1B}
N 2300 -540 2300 -510 {lab=CS1B}
N 2520 -540 2520 -510 {lab=CS1B}
N 2300 -450 2300 -420 {lab=VCM}
N 2300 -420 2520 -420 {lab=VCM}
N 2520 -450 2520 -420 {lab=VCM}
N 2520 -420 2600 -420 {lab=VCM}
N 2340 -480 2360 -480 {lab=PHI2}
N 2560 -480 2580 -480 {lab=PHI2B}
N 2280 -480 2300 -480 {lab=VSS}
N 2500 -480 2520 -480 {lab=VDD}
N 1840 -780 1840 -750 {lab=CMFB}
N 1840 -690 1840 -660 {lab=OUTN}
N 1780 -800 1780 -780 {lab=CMFB}
N 1780 -880 1780 -860 {lab=CS2T}
N 1600 -880 1780 -880 {lab=CS2T}
N 1340 -880 1600 -880 {lab=CS2T}
N 1340 -880 1340 -860 {lab=CS2T}
N 1600 -880 1600 -850 {lab=CS2T}
N 1600 -900 1600 -880 {lab=CS2T}
N 1340 -800 1340 -780 {lab=IBIAS}
N 1720 -830 1740 -830 {lab=PHI1}
N 1280 -830 1300 -830 {lab=PHI2}
N 1780 -830 1800 -830 {lab=VSS}
N 1340 -830 1360 -830 {lab=VSS}
N 1600 -790 1600 -700 {lab=CS2B}
N 1600 -700 1600 -540 {lab=CS2B}
N 1500 -700 1600 -700 {lab=CS2B}
N 1280 -700 1500 -700 {lab=CS2B}
N 1500 -700 1500 -670 {lab=CS2B}
N 1280 -700 1280 -670 {lab=CS2B}
N 1500 -610 1500 -580 {lab=OUTN}
N 1280 -580 1500 -580 {lab=OUTN}
N 1280 -610 1280 -580 {lab=OUTN}
N 1200 -580 1280 -580 {lab=OUTN}
N 1440 -640 1460 -640 {lab=PHI1}
N 1220 -640 1240 -640 {lab=PHI1B}
N 1500 -640 1520 -640 {lab=VSS}
N 1280 -640 1300 -640 {lab=VDD}
N 1500 -540 1600 -540 {lab=CS2B}
N 1280 -540 1500 -540 {lab=CS2B}
N 1500 -540 1500 -510 {lab=CS2B}
N 1280 -540 1280 -510 {lab=CS2B}
N 1500 -450 1500 -420 {lab=VCM}
N 1280 -420 1500 -420 {lab=VCM}
N 1280 -450 1280 -420 {lab=VCM}
N 1200 -420 1280 -420 {lab=VCM}
N 1440 -480 1460 -480 {lab=PHI2}
N 1220 -480 1240 -480 {lab=PHI2B}
N 1500 -480 1520 -480 {lab=VSS}
N 1280 -480 1300 -480 {lab=VDD}
T {dummies of the layout's matched rows (gate, drain, source and bulk on the tie net; written by the sizing: the finger width and length of the devices they flank, one finger per dummy unit)} -1320 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1200 200 0 0 {name=MDI
l=1u
w=19.76u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -1180 170 1 0 {name=ld1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1220 200 0 0 {name=ld2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1180 230 3 0 {name=ld3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1180 200 2 0 {name=ld4 sig_type=std_logic lab=VSS}
T {MDI: dummies of M1, M2} -1240 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -980 200 0 0 {name=MDF
l=2u
w=18.12u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -960 170 1 0 {name=ld5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1000 200 0 0 {name=ld6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -960 230 3 0 {name=ld7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -960 200 2 0 {name=ld8 sig_type=std_logic lab=VDD}
T {MDF: dummies of M3, M4} -1020 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -760 200 0 0 {name=MDC
l=0.5u
w=9.04u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -740 170 1 0 {name=ld9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -780 200 0 0 {name=ld10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -740 230 3 0 {name=ld11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -740 200 2 0 {name=ld12 sig_type=std_logic lab=VDD}
T {MDC: dummies of M5, M6} -800 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -540 200 0 0 {name=MDO
l=0.5u
w=7.74u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -520 170 1 0 {name=ld13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -560 200 0 0 {name=ld14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -520 230 3 0 {name=ld15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -520 200 2 0 {name=ld16 sig_type=std_logic lab=VSS}
T {MDO: dummies of M7, M8} -580 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -320 200 0 0 {name=MDS
l=2u
w=8.12u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -300 170 1 0 {name=ld17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -340 200 0 0 {name=ld18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -300 230 3 0 {name=ld19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -300 200 2 0 {name=ld20 sig_type=std_logic lab=VSS}
T {MDS: dummies of M9, M10} -360 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 200 0 0 {name=MDM
l=2u
w=8.12u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -80 170 1 0 {name=ld21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -120 200 0 0 {name=ld22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 230 3 0 {name=ld23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 200 2 0 {name=ld24 sig_type=std_logic lab=VSS}
T {MDM: dummies of M11, M12} -140 260 0 0 0.2 0.2 {}
