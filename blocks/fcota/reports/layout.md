# fcota: layout (area, DRC, LVS, the ring-and-dummy check, extraction)

Made by `bash .ci/run` on a clean clone of f7db0c7 (2026-12-18, empty HOME, taskset -c 0,1; 42 min 16 s), at commit f7db0c7; gathered by `noble-settle report fcota`.

## layout/layout.txt

```
layout fcota: 143.820 x 75.800 um (10902 um2, 0.010902 mm2), 64 MOS units, 4 MIM cells
schematic fcota.sch; KLayout Python fcota.py; GDS build/fcota/layout/fcota.gds; 3.471 s
area_m2 1.09016e-08
```

## drc/drc.txt

```
# DRC of fcota (fcota.gds) with the kit's KLayout deck (run_drc.py --no_density --antenna)
# report fcota_fcota_full.lyrdb: 893 rule categories
# rule count
total 0
seconds 46.833
verdict clean
```

## lvs/lvs.txt

```
# LVS summary: the kit's KLayout LVS deck (run_lvs.py, deep mode) and the project's checks
layout    fcota.gds (top cell fcota)
netlist   fcota.spice
kit       pass (read from the deck's log and .lvsdb cross-reference)
pins      declared {VDD VSS INP INN OUTP OUTN VCM IBIAS PHI1 PHI1B PHI2 PHI2B}
subckt    {VDD VSS INP INN OUTP OUTN VCM IBIAS PHI1 PHI1B PHI2 PHI2B}
schematic cap_cmim=4 sg13_hv_nmos=24 sg13_hv_pmos=13
layout    cap_cmim=4 sg13_hv_nmos=24 sg13_hv_pmos=13
verdict   pass
```

## rings/report.txt

```
# noble-settle rings fcota: the spec's rings and matched groups (blocks/fcota/fcota.spec)
# ring-and-dummy check of fcota in build/fcota/layout/fcota.gds (lib/noble/rings.py, klayout 0.30.12)
layers needed: Activ 1/0, GatPoly 5/0, Cont 6/0, Metal1 8/0, pSD 14/0, NWell 31/0; all hold shapes
devices: 268 MOS fingers in 64 units (39 nmos, 25 pmos)

tie polygons drawn: 2 p, 1 n; contact_gap 2 um (the longest stretch of a ring without a contact)

ring sub: tie p, net VSS, holds every nmos unit
  drawn: p tie polygon (-0.64 -0.64 79.66 41.7), 1 hole(s), net VSS
  contacts: 606, 606 under Metal1
  contacts per side: left 103, right 103, bottom 198, top 198
  holds 39 unit(s): 2 nmos g CMFB s/d SN/VSS; 2 nmos g CMFB s/d SP/VSS; 1 nmos g IBIAS s/d IBIAS/VSS; 1 nmos g IBIAS s/d NT/VSS; 2 nmos g IBIAS s/d SN/VSS; 2 nmos g IBIAS s/d SP/VSS; 1 nmos g IBIAS s/d VBP/VSS; 1 nmos g IBIAS s/d VBPC/VSS; 2 nmos g INN s/d FP/NT; 2 nmos g INP s/d FN/NT; 1 nmos g PHI1 s/d CMFB/CS1T; 1 nmos g PHI1 s/d CMFB/CS2T; 1 nmos g PHI1 s/d CS1B/OUTP; 1 nmos g PHI1 s/d CS2B/OUTN; 1 nmos g PHI2 s/d CS1B/VCM; 1 nmos g PHI2 s/d CS1T/IBIAS; 1 nmos g PHI2 s/d CS2B/VCM; 1 nmos g PHI2 s/d CS2T/IBIAS; 2 nmos g VBNC s/d OUTN/SN; 2 nmos g VBNC s/d OUTP/SP; 1 nmos g VBNC s/d VBNC/VSS; 10 nmos g VSS s/d VSS

ring well: tie n, net VDD, holds every pmos unit
  drawn: n tie polygon (-0.64 44.2 112.5 74.14), 1 hole(s), net VDD
  contacts: 708, 708 under Metal1
  contacts per side: left 72, right 72, bottom 280, top 280
  holds 25 unit(s): 1 pmos g PHI1B s/d CS1B/OUTP; 1 pmos g PHI1B s/d CS2B/OUTN; 1 pmos g PHI2B s/d CS1B/VCM; 1 pmos g PHI2B s/d CS2B/VCM; 4 pmos g VBP s/d FN/VDD; 4 pmos g VBP s/d FP/VDD; 1 pmos g VBP s/d VBNC/VDD; 1 pmos g VBP s/d VBP/VDD; 2 pmos g VBPC s/d FN/OUTN; 2 pmos g VBPC s/d FP/OUTP; 1 pmos g VBPC s/d VBPC/VDD; 6 pmos g VDD s/d VDD

ring pair: tie p, net VSS, holds the units with a gate on INP or INN, no other unit but dummies (gate, source and drain on VSS)
  drawn: p tie polygon (2 24.6 78.02 40.06), 1 hole(s), net VSS
  contacts: 450, 450 under Metal1
  contacts per side: left 36, right 36, bottom 187, top 187
  holds 8 unit(s): 2 nmos g INN s/d FP/NT; 2 nmos g INP s/d FN/NT; 4 nmos g VSS s/d VSS

group pair: form 2d, tie VSS, centroid_grid 0.005 um
  M1 {g INP}: 2 unit(s): (23.84, 29.28) W 113.62 L 1, 23 fingers of 4.94; (57.28, 35.77) W 113.62 L 1, 23 fingers of 4.94
  M2 {g INN}: 2 unit(s): (57.28, 29.28) W 113.62 L 1, 23 fingers of 4.94; (23.84, 35.77) W 113.62 L 1, 23 fingers of 4.94
  2 row(s), 2 column(s)
  a dummy's space to its row: at most 33.44 um (widest space between neighbouring units 2.08 um + widest unit 31.36 um)
  row 1 (y 26.81 to 31.75): D M1 M2 D
    left dummy nmos at (5.580, 29.280), W 4.94 L 1, 1 finger of 4.94, g VSS s/d VSS, space 2.08 um
    right dummy nmos at (75.540, 29.280), W 4.94 L 1, 1 finger of 4.94, g VSS s/d VSS, space 2.08 um
  row 2 (y 33.3 to 38.24): D M2 M1 D
    left dummy nmos at (5.580, 35.770), W 4.94 L 1, 1 finger of 4.94, g VSS s/d VSS, space 2.08 um
    right dummy nmos at (75.540, 35.770), W 4.94 L 1, 1 finger of 4.94, g VSS s/d VSS, space 2.08 um
  centroids (gate-area weighted): M1 (40.5600, 32.5250), M2 (40.5600, 32.5250)
  M2 - M1: dx 0.0000 um, dy 0.0000 um

group psrc: form 2d, tie VDD, centroid_grid 0.005 um
  M3 {d FN g VBP}: 4 unit(s): (18.23, 63.975) W 45.3 L 2, 10 fingers of 4.53; (94.73, 63.975) W 45.3 L 2, 10 fingers of 4.53; (43.73, 70.055) W 45.3 L 2, 10 fingers of 4.53; (69.23, 70.055) W 45.3 L 2, 10 fingers of 4.53
  M4 {d FP g VBP}: 4 unit(s): (43.73, 63.975) W 45.3 L 2, 10 fingers of 4.53; (69.23, 63.975) W 45.3 L 2, 10 fingers of 4.53; (18.23, 70.055) W 45.3 L 2, 10 fingers of 4.53; (94.73, 70.055) W 45.3 L 2, 10 fingers of 4.53
  2 row(s), 4 column(s)
  a dummy's space to its row: at most 25.5 um (widest space between neighbouring units 2.08 um + widest unit 23.42 um)
  row 1 (y 61.71 to 66.24): D M3 M4 M4 M3 D
    left dummy pmos at (3.440, 63.975), W 4.53 L 2, 1 finger of 4.53, g VDD s/d VDD, space 2.08 um
    right dummy pmos at (109.520, 63.975), W 4.53 L 2, 1 finger of 4.53, g VDD s/d VDD, space 2.08 um
  row 2 (y 67.79 to 72.32): D M4 M3 M3 M4 D
    left dummy pmos at (3.440, 70.055), W 4.53 L 2, 1 finger of 4.53, g VDD s/d VDD, space 2.08 um
    right dummy pmos at (109.520, 70.055), W 4.53 L 2, 1 finger of 4.53, g VDD s/d VDD, space 2.08 um
  centroids (gate-area weighted): M3 (56.4800, 67.0150), M4 (56.4800, 67.0150)
  M4 - M3: dx 0.0000 um, dy 0.0000 um

group pcasc: form row, tie VDD, centroid_grid 0.005 um
  M5 {g VBPC s FN}: 2 unit(s): (6.59, 48.67) W 18.08 L 0.5, 4 fingers of 4.52; (22.25, 48.67) W 18.08 L 0.5, 4 fingers of 4.52
  M6 {g VBPC s FP}: 2 unit(s): (11.81, 48.67) W 18.08 L 0.5, 4 fingers of 4.52; (17.03, 48.67) W 18.08 L 0.5, 4 fingers of 4.52
  1 row(s), 4 column(s)
  a dummy's space to its row: at most 5.22 um (widest space between neighbouring units 2.08 um + widest unit 3.14 um)
  row 1 (y 46.41 to 50.93): D M5 M6 M6 M5 D
    left dummy pmos at (2.690, 48.670), W 4.52 L 0.5, 1 finger of 4.52, g VDD s/d VDD, space 2.08 um
    right dummy pmos at (26.150, 48.670), W 4.52 L 0.5, 1 finger of 4.52, g VDD s/d VDD, space 2.08 um
  centroids (gate-area weighted): M5 (14.4200, 48.6700), M6 (14.4200, 48.6700)
  M6 - M5: dx 0.0000 um, dy 0.0000 um

group ncasc: form row, tie VSS, centroid_grid 0.005 um
  M7 {g VBNC s SN}: 2 unit(s): (5.27, 15.635) W 3.87 L 0.5, 1 finger of 3.87; (13.01, 15.635) W 3.87 L 0.5, 1 finger of 3.87
  M8 {g VBNC s SP}: 2 unit(s): (7.85, 15.635) W 3.87 L 0.5, 1 finger of 3.87; (10.43, 15.635) W 3.87 L 0.5, 1 finger of 3.87
  1 row(s), 4 column(s)
  a dummy's space to its row: at most 2.58 um (widest space between neighbouring units 2.08 um + widest unit 0.5 um)
  row 1 (y 13.7 to 17.57): D M7 M8 M8 M7 D
    left dummy nmos at (2.690, 15.635), W 3.87 L 0.5, 1 finger of 3.87, g VSS s/d VSS, space 2.08 um
    right dummy nmos at (15.590, 15.635), W 3.87 L 0.5, 1 finger of 3.87, g VSS s/d VSS, space 2.08 um
  centroids (gate-area weighted): M7 (9.1400, 15.6350), M8 (9.1400, 15.6350)
  M8 - M7: dx 0.0000 um, dy 0.0000 um

group nsink: form row, tie VSS, centroid_grid 0.005 um
  M9 {d SN g IBIAS}: 2 unit(s): (43.71, 3.6) W 8.12 L 2, 2 fingers of 4.06; (63.09, 3.6) W 8.12 L 2, 2 fingers of 4.06
  M10 {d SP g IBIAS}: 2 unit(s): (50.17, 3.6) W 8.12 L 2, 2 fingers of 4.06; (56.63, 3.6) W 8.12 L 2, 2 fingers of 4.06
  1 row(s), 4 column(s)
  a dummy's space to its row: at most 6.46 um (widest space between neighbouring units 2.08 um + widest unit 4.38 um)
  row 1 (y 1.57 to 5.63): D M9 M10 M10 M9 D
    left dummy nmos at (38.440, 3.600), W 4.06 L 2, 1 finger of 4.06, g VSS s/d VSS, space 2.08 um
    right dummy nmos at (68.360, 3.600), W 4.06 L 2, 1 finger of 4.06, g VSS s/d VSS, space 2.08 um
  centroids (gate-area weighted): M9 (53.4000, 3.6000), M10 (53.4000, 3.6000)
  M10 - M9: dx 0.0000 um, dy 0.0000 um

group ncmfb: form row, tie VSS, centroid_grid 0.005 um
  M11 {d SN g CMFB}: 2 unit(s): (8.71, 3.6) W 8.12 L 2, 2 fingers of 4.06; (28.09, 3.6) W 8.12 L 2, 2 fingers of 4.06
  M12 {d SP g CMFB}: 2 unit(s): (15.17, 3.6) W 8.12 L 2, 2 fingers of 4.06; (21.63, 3.6) W 8.12 L 2, 2 fingers of 4.06
  1 row(s), 4 column(s)
  a dummy's space to its row: at most 6.46 um (widest space between neighbouring units 2.08 um + widest unit 4.38 um)
  row 1 (y 1.57 to 5.63): D M11 M12 M12 M11 D
    left dummy nmos at (3.440, 3.600), W 4.06 L 2, 1 finger of 4.06, g VSS s/d VSS, space 2.08 um
    right dummy nmos at (33.360, 3.600), W 4.06 L 2, 1 finger of 4.06, g VSS s/d VSS, space 2.08 um
  centroids (gate-area weighted): M11 (18.4000, 3.6000), M12 (18.4000, 3.6000)
  M12 - M11: dx 0.0000 um, dy 0.0000 um

verdict pass
```

## extract/extract.txt

```
# Extraction summary: Magic flat extraction (extract all; ext2spice cthresh 0 rthresh 0)
block     fcota
source    fcota.gds
netlist   fcota.spice
pins      VDD VSS INP INN OUTP OUTN VCM IBIAS PHI1 PHI1B PHI2 PHI2B
cap       FN     102.7 fF (parasitic C elements on the net, coupling counted in full)
          to: VBP 22.3, NT 17.9, FP 17.7, VDD 13.2 fF (largest four)
cap       FP     102.8 fF (parasitic C elements on the net, coupling counted in full)
          to: VBP 22.2, NT 17.9, FN 17.7, VDD 12.2 fF (largest four)
cap       OUTP   53.39 fF (parasitic C elements on the net, coupling counted in full)
          to: CS1B 13.5, FP 7.92, VSS 7.33, OUTN 5.03 fF (largest four)
cap       OUTN   49.63 fF (parasitic C elements on the net, coupling counted in full)
          to: VSS 13.9, FN 9.28, FP 5.39, OUTP 5.03 fF (largest four)
cap       CMFB   85.34 fF (parasitic C elements on the net, coupling counted in full)
          to: VSS 36.7, CS1T 15.2, CS2T 13.4, SN 9.18 fF (largest four)
cap       NT     84.13 fF (parasitic C elements on the net, coupling counted in full)
          to: FP 17.9, FN 17.9, INN 13.7, INP 13.6 fF (largest four)
mim       X78 (CS2T-CS2B) w=12.86u l=12.86u ngspice 250.13 fF, model constants 250.13 fF, drawn 250.13 fF; parasitic between its nets 4.07 fF
mim       X197 (CMFB-OUTP) w=12.86u l=12.86u ngspice 250.13 fF, model constants 250.13 fF, drawn 250.13 fF; parasitic between its nets 4.36 fF
mim       X237 (CS1T-CS1B) w=12.86u l=12.86u ngspice 250.13 fF, model constants 250.13 fF, drawn 250.13 fF; parasitic between its nets 2.08 fF
mim       X238 (CMFB-OUTN) w=12.86u l=12.86u ngspice 250.13 fF, model constants 250.13 fF, drawn 250.13 fF; parasitic between its nets 2.98 fF
plate     lone MIM 12.86u x 12.86u: Metal5 197.7 um2, 56.2 um edge; Magic 2.959 fF to substrate, estimate 3.11 fF (eps*A/h + Sakurai-Tamaru edge fringe)
mimdrawn  #0 cell fcota_CC1 at (129.100, 0.960) um: rectangle 12.86 x 12.86 um, area 165.38 um2, perimeter 51.44 um, 100 Vmim
mimdrawn  #1 cell fcota_CS1 at (129.100, 18.020) um: rectangle 12.86 x 12.86 um, area 165.38 um2, perimeter 51.44 um, 100 Vmim
mimdrawn  #2 cell fcota_CC2 at (129.100, 35.080) um: rectangle 12.86 x 12.86 um, area 165.38 um2, perimeter 51.44 um, 100 Vmim
mimdrawn  #3 cell fcota_CS2 at (129.100, 52.140) um: rectangle 12.86 x 12.86 um, area 165.38 um2, perimeter 51.44 um, 100 Vmim
mimshape  X78 (CS2T-CS2B) w*l 165.38 um2 against drawn #0 165.38 um2 (gate 1e-4 0); 2(w+l) 51.44 um against 51.44 um (gate 1e-4 0) (relative, absolute)
mimshape  X197 (CMFB-OUTP) w*l 165.38 um2 against drawn #1 165.38 um2 (gate 1e-4 0); 2(w+l) 51.44 um against 51.44 um (gate 1e-4 0) (relative, absolute)
mimshape  X237 (CS1T-CS1B) w*l 165.38 um2 against drawn #2 165.38 um2 (gate 1e-4 0); 2(w+l) 51.44 um against 51.44 um (gate 1e-4 0) (relative, absolute)
mimshape  X238 (CMFB-OUTN) w*l 165.38 um2 against drawn #3 165.38 um2 (gate 1e-4 0); 2(w+l) 51.44 um against 51.44 um (gate 1e-4 0) (relative, absolute)
op        supply current extracted 95.685 uA, schematic 95.685 uA
verdict   pass
```

