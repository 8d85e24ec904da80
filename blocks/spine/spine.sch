v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {spine: unity-gain sampler (Chapter 13, section 13.3): five-transistor OTA, C_H and switches S1, S2, S3} -640 -820 0 0 0.4 0.4 {}
T {Sampling (PHI1, PHI1E high): S1, S2 on, X = VOUT, C_H tracks VIN - X. S2 (PHI1E) opens tearly before S1 (bottom-plate timing).} -640 -790 0 0 0.3 0.3 {}
T {Amplification (PHI2 high): S3 on, C_H between VOUT and X closes the loop: VOUT -> VIN.} -640 -765 0 0 0.3 0.3 {}
T {C_H: cap_cmim c0 (PLUS, top plate) on X, c1 (bottom plate, Metal5) on P} 600 -520 0 0 0.25 0.25 {}
T {S1} 380 -640 0 0 0.3 0.3 {}
T {S2} 380 -480 0 0 0.3 0.3 {}
T {S3} 380 -320 0 0 0.3 0.3 {}
C {iopin.sym} -620 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -620 -670 0 0 {name=p2 lab=VSS}
C {ipin.sym} -620 -640 0 0 {name=p3 lab=VIN}
C {opin.sym} -620 -610 0 0 {name=p4 lab=VOUT}
C {ipin.sym} -620 -580 0 0 {name=p5 lab=VREF}
C {iopin.sym} -620 -550 0 0 {name=p6 lab=IBIAS}
C {ipin.sym} -620 -520 0 0 {name=p7 lab=PHI1}
C {ipin.sym} -620 -490 0 0 {name=p8 lab=PHI1B}
C {ipin.sym} -620 -460 0 0 {name=p9 lab=PHI1E}
C {ipin.sym} -620 -430 0 0 {name=p10 lab=PHI2}
C {ipin.sym} -620 -400 0 0 {name=p11 lab=PHI2B}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -560 0 1 {name=M3
l=1u
w=4.31u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -560 0 0 {name=M4
l=1u
w=4.31u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -240 -400 0 0 {name=M1
l=2u
w=53.82u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 -400 0 1 {name=M2
l=2u
w=53.82u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -120 -240 0 0 {name=M5
l=2u
w=5.55u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -240 0 1 {name=M6
l=2u
w=2.78u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -220 -590 -220 -620 {lab=VDD}
N 20 -590 20 -620 {lab=VDD}
N -220 -620 -100 -620 {lab=VDD}
N -100 -620 20 -620 {lab=VDD}
C {lab_pin.sym} -100 -620 3 0 {name=l1 sig_type=std_logic lab=VDD}
N -180 -560 -100 -560 {lab=N1}
N -100 -560 -20 -560 {lab=N1}
N -100 -560 -100 -480 {lab=N1}
N -100 -480 -220 -480 {lab=N1}
N -220 -530 -220 -480 {lab=N1}
N -220 -480 -220 -430 {lab=N1}
C {lab_pin.sym} -100 -480 1 0 {name=l2 sig_type=std_logic lab=N1}
N 20 -530 20 -480 {lab=VOUT}
N 20 -480 20 -430 {lab=VOUT}
N 20 -480 140 -480 {lab=VOUT}
C {lab_pin.sym} 140 -480 2 0 {name=l3 sig_type=std_logic lab=VOUT}
N -260 -400 -300 -400 {lab=VREF}
C {lab_pin.sym} -300 -400 0 0 {name=l4 sig_type=std_logic lab=VREF}
N 60 -400 100 -400 {lab=X}
C {lab_pin.sym} 100 -400 2 0 {name=l5 sig_type=std_logic lab=X}
N -220 -370 -220 -330 {lab=NT}
N 20 -370 20 -330 {lab=NT}
N -220 -330 -100 -330 {lab=NT}
N -100 -330 20 -330 {lab=NT}
N -100 -330 -100 -270 {lab=NT}
C {lab_pin.sym} -100 -300 2 0 {name=l6 sig_type=std_logic lab=NT}
N -100 -300 -60 -300 {lab=NT}
N -280 -240 -210 -240 {lab=IBIAS}
N -210 -240 -140 -240 {lab=IBIAS}
N -210 -240 -210 -290 {lab=IBIAS}
N -210 -290 -320 -290 {lab=IBIAS}
N -320 -290 -320 -270 {lab=IBIAS}
N -320 -290 -360 -290 {lab=IBIAS}
C {lab_pin.sym} -360 -290 0 0 {name=l7 sig_type=std_logic lab=IBIAS}
N -100 -210 -100 -180 {lab=VSS}
N -320 -210 -320 -180 {lab=VSS}
N -320 -180 -210 -180 {lab=VSS}
N -210 -180 -100 -180 {lab=VSS}
C {lab_pin.sym} -210 -180 1 0 {name=l8 sig_type=std_logic lab=VSS}
N -220 -560 -240 -560 {lab=VDD}
C {lab_pin.sym} -240 -560 0 0 {name=l9 sig_type=std_logic lab=VDD}
N 20 -560 40 -560 {lab=VDD}
C {lab_pin.sym} 40 -560 2 0 {name=l10 sig_type=std_logic lab=VDD}
N -220 -400 -200 -400 {lab=VSS}
C {lab_pin.sym} -200 -400 2 0 {name=l11 sig_type=std_logic lab=VSS}
N 20 -400 0 -400 {lab=VSS}
C {lab_pin.sym} 0 -400 0 0 {name=l12 sig_type=std_logic lab=VSS}
N -100 -240 -80 -240 {lab=VSS}
C {lab_pin.sym} -80 -240 2 0 {name=l13 sig_type=std_logic lab=VSS}
N -320 -240 -340 -240 {lab=VSS}
C {lab_pin.sym} -340 -240 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -560 0 0 {name=MS1N
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 320 -590 320 -610 {lab=VIN}
C {lab_pin.sym} 320 -610 3 0 {name=l15 sig_type=std_logic lab=VIN}
N 320 -530 320 -510 {lab=P}
C {lab_pin.sym} 320 -510 1 0 {name=l16 sig_type=std_logic lab=P}
N 280 -560 260 -560 {lab=PHI1}
C {lab_pin.sym} 260 -560 0 0 {name=l17 sig_type=std_logic lab=PHI1}
N 320 -560 340 -560 {lab=VSS}
C {lab_pin.sym} 340 -560 2 0 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -560 0 0 {name=MS1P
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 520 -590 520 -610 {lab=VIN}
C {lab_pin.sym} 520 -610 3 0 {name=l19 sig_type=std_logic lab=VIN}
N 520 -530 520 -510 {lab=P}
C {lab_pin.sym} 520 -510 1 0 {name=l20 sig_type=std_logic lab=P}
N 480 -560 460 -560 {lab=PHI1B}
C {lab_pin.sym} 460 -560 0 0 {name=l21 sig_type=std_logic lab=PHI1B}
N 520 -560 540 -560 {lab=VDD}
C {lab_pin.sym} 540 -560 2 0 {name=l22 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -400 0 0 {name=MS2
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 320 -430 320 -450 {lab=X}
C {lab_pin.sym} 320 -450 3 0 {name=l23 sig_type=std_logic lab=X}
N 320 -370 320 -350 {lab=VOUT}
C {lab_pin.sym} 320 -350 1 0 {name=l24 sig_type=std_logic lab=VOUT}
N 280 -400 260 -400 {lab=PHI1E}
C {lab_pin.sym} 260 -400 0 0 {name=l25 sig_type=std_logic lab=PHI1E}
N 320 -400 340 -400 {lab=VSS}
C {lab_pin.sym} 340 -400 2 0 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -240 0 0 {name=MS3N
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 320 -270 320 -290 {lab=P}
C {lab_pin.sym} 320 -290 3 0 {name=l27 sig_type=std_logic lab=P}
N 320 -210 320 -190 {lab=VOUT}
C {lab_pin.sym} 320 -190 1 0 {name=l28 sig_type=std_logic lab=VOUT}
N 280 -240 260 -240 {lab=PHI2}
C {lab_pin.sym} 260 -240 0 0 {name=l29 sig_type=std_logic lab=PHI2}
N 320 -240 340 -240 {lab=VSS}
C {lab_pin.sym} 340 -240 2 0 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -240 0 0 {name=MS3P
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 520 -270 520 -290 {lab=P}
C {lab_pin.sym} 520 -290 3 0 {name=l31 sig_type=std_logic lab=P}
N 520 -210 520 -190 {lab=VOUT}
C {lab_pin.sym} 520 -190 1 0 {name=l32 sig_type=std_logic lab=VOUT}
N 480 -240 460 -240 {lab=PHI2B}
C {lab_pin.sym} 460 -240 0 0 {name=l33 sig_type=std_logic lab=PHI2B}
N 520 -240 540 -240 {lab=VDD}
C {lab_pin.sym} 540 -240 2 0 {name=l34 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 700 -400 0 0 {name=CH
model=cap_cmim
w=25.77u
l=25.77u
m=1
spiceprefix=X}
N 700 -430 700 -460 {lab=X}
C {lab_pin.sym} 700 -460 3 0 {name=l35 sig_type=std_logic lab=X}
N 700 -370 700 -340 {lab=P}
C {lab_pin.sym} 700 -340 1 0 {name=l36 sig_type=std_logic lab=P}
