* xschem's LVS netlist of blocks/amp4/amp4.sch (noble-settle's ::noble::xschem::netlist with lvs 1, 2026-12-18),
* its sch_path comments removed: the input of tests/phases.test (the switches' phases).
.subckt amp4 VDD VSS VINP VINN VOUTP VOUTN VCM IBIAS PHI1 PHI1B PHI1E PHI1EB PHI2 PHI2B
*.PININFO VDD:B VSS:B VINP:I VINN:I VOUTP:O VOUTN:O VCM:I IBIAS:B PHI1:I PHI1B:I PHI1E:I PHI1EB:I PHI2:I PHI2B:I
xota VDD VSS XN XP VOUTP VOUTN VCM IBIAS PHI1 PHI1B PHI2 PHI2B fcota
MMS1PN VINP PHI1 PP VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
MMS1PP PP PHI1B VINP VDD sg13_hv_pmos w=4u l=0.4u ng=1 m=1
MMS3PN PP PHI2 VCM VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
MMS3PP VCM PHI2B PP VDD sg13_hv_pmos w=4u l=0.4u ng=1 m=1
CC1P XP PP cap_cmim w=18.2u l=18.2u m=4
CC2P XP VOUTP cap_cmim w=18.2u l=18.2u m=1
MMS2PN XP PHI1E VOUTP VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
MMS2PP VOUTP PHI1EB XP VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
MMS1NN VINN PHI1 PN VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
MMS1NP PN PHI1B VINN VDD sg13_hv_pmos w=4u l=0.4u ng=1 m=1
MMS3NN PN PHI2 VCM VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
MMS3NP VCM PHI2B PN VDD sg13_hv_pmos w=4u l=0.4u ng=1 m=1
CC1N XN PN cap_cmim w=18.2u l=18.2u m=4
CC2N XN VOUTN cap_cmim w=18.2u l=18.2u m=1
MMS2NN XN PHI1E VOUTN VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
MMS2NP VOUTN PHI1EB XN VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
.ends

* expanding   symbol:  ../fcota/fcota.sym # of pins=12
.subckt fcota VDD VSS INP INN OUTP OUTN VCM IBIAS PHI1 PHI1B PHI2 PHI2B
*.PININFO VDD:B VSS:B INP:I INN:I OUTP:O OUTN:O VCM:I IBIAS:B PHI1:I PHI1B:I PHI2:I PHI2B:I
MMB1 IBIAS IBIAS VSS VSS sg13_hv_nmos w=9.94u l=2u ng=2 m=1
MMB2 VBP IBIAS VSS VSS sg13_hv_nmos w=9.26u l=2u ng=2 m=1
MMB3 VBP VBP VDD VDD sg13_hv_pmos w=31.99u l=2u ng=7 m=1
MMB4 VBPC IBIAS VSS VSS sg13_hv_nmos w=9.34u l=2u ng=2 m=1
MMB5 VBPC VBPC VDD VDD sg13_hv_pmos w=4.88u l=2u ng=1 m=1
MMB7 VBNC VBNC VSS VSS sg13_hv_nmos w=4.51u l=8u ng=1 m=1
MMB6 VBNC VBP VDD VDD sg13_hv_pmos w=31.78u l=2u ng=7 m=1
MM3 FN VBP VDD VDD sg13_hv_pmos w=181.3u l=2u ng=37 m=1
MM5 OUTN VBPC FN VDD sg13_hv_pmos w=36.16u l=0.5u ng=8 m=1
MM7 OUTN VBNC SN VSS sg13_hv_nmos w=7.74u l=0.5u ng=2 m=1
MM9 SN IBIAS VSS VSS sg13_hv_nmos w=16.24u l=2u ng=4 m=1
MM11 SN CMFB VSS VSS sg13_hv_nmos w=16.24u l=2u ng=4 m=1
MM1 FN INP NT VSS sg13_hv_nmos w=227.24u l=1u ng=46 m=1
MM4 FP VBP VDD VDD sg13_hv_pmos w=181.3u l=2u ng=37 m=1
MM6 OUTP VBPC FP VDD sg13_hv_pmos w=36.16u l=0.5u ng=8 m=1
MM8 OUTP VBNC SP VSS sg13_hv_nmos w=7.74u l=0.5u ng=2 m=1
MM10 SP IBIAS VSS VSS sg13_hv_nmos w=16.24u l=2u ng=4 m=1
MM12 SP CMFB VSS VSS sg13_hv_nmos w=16.24u l=2u ng=4 m=1
MM2 FP INN NT VSS sg13_hv_nmos w=227.24u l=1u ng=46 m=1
MM0 NT IBIAS VSS VSS sg13_hv_nmos w=49.4u l=2u ng=10 m=1
CCC1 CMFB OUTP cap_cmim w=12.86u l=12.86u m=1
MMSB1 CS1T PHI1 CMFB VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MMSD1 CS1T PHI2 IBIAS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
CCS1 CS1T CS1B cap_cmim w=12.86u l=12.86u m=1
MMSA1N CS1B PHI1 OUTP VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
MMSA1P CS1B PHI1B OUTP VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
MMSC1N CS1B PHI2 VCM VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
MMSC1P CS1B PHI2B VCM VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
CCC2 CMFB OUTN cap_cmim w=12.86u l=12.86u m=1
MMSB2 CS2T PHI1 CMFB VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MMSD2 CS2T PHI2 IBIAS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
CCS2 CS2T CS2B cap_cmim w=12.86u l=12.86u m=1
MMSA2N CS2B PHI1 OUTN VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
MMSA2P CS2B PHI1B OUTN VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
MMSC2N CS2B PHI2 VCM VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
MMSC2P CS2B PHI2B VCM VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
.ends

