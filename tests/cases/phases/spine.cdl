* xschem's LVS netlist of blocks/spine/spine.sch (noble-settle's ::noble::xschem::netlist with lvs 1, 2026-12-18),
* its sch_path comments removed: the input of tests/phases.test (the switches' phases).
.subckt spine VDD VSS VIN VOUT VREF IBIAS PHI1 PHI1B PHI1E PHI2 PHI2B
*.PININFO VDD:B VSS:B VIN:I VOUT:O VREF:I IBIAS:B PHI1:I PHI1B:I PHI1E:I PHI2:I PHI2B:I
MM3 N1 N1 VDD VDD sg13_hv_pmos w=4.31u l=1u ng=1 m=1
MM4 VOUT N1 VDD VDD sg13_hv_pmos w=4.31u l=1u ng=1 m=1
MM1 N1 VREF NT VSS sg13_hv_nmos w=53.82u l=2u ng=6 m=1
MM2 VOUT X NT VSS sg13_hv_nmos w=53.82u l=2u ng=6 m=1
MM5 NT IBIAS VSS VSS sg13_hv_nmos w=5.55u l=2u ng=1 m=1
MM6 IBIAS IBIAS VSS VSS sg13_hv_nmos w=2.78u l=2u ng=1 m=1
MMS1N VIN PHI1 P VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
MMS1P P PHI1B VIN VDD sg13_hv_pmos w=4u l=0.4u ng=1 m=1
MMS2 X PHI1E VOUT VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MMS3N P PHI2 VOUT VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
MMS3P VOUT PHI2B P VDD sg13_hv_pmos w=4u l=0.4u ng=1 m=1
CCH X P cap_cmim w=25.77u l=25.77u m=1
.ends
