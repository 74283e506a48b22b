* macro_caps.spice - flat macro with both integrators, for netlist_caps.py
* Side P: CIN 1, CD 1, CB 2, CF1 3, CA 1, CF2 2 units
* Side N: CIN 1, CD 1, CB 2, CF1 3, CA 2, CF2 1 units
* The second integrator's outputs are lpp/lpn and its input is outp/outn.

.subckt natif_filter inp inn outp outn clk iref vdd vss
X0 xint1_topp p2e xint1_sump vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X1 xint1_topn p2e xint1_sumn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X2 xint1_bin_p p1 inp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X3 xint1_bin_p p2 inn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X4 xint1_bin_n p1 inn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X5 xint1_bin_n p2 inp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X6 xint1_bd_p p1 outp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X7 xint1_bd_p p2 outn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X8 xint1_bd_n p1 outn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X9 xint1_bd_n p2 outp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X10 xint1_bb_p p1 lpn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X11 xint1_bb_p p2 lpp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X12 xint1_bb_n p1 lpp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X13 xint1_bb_n p2 lpn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X14 xint2_topp p2e xint2_sump vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X15 xint2_topn p2e xint2_sumn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X16 xint2_ba_p p1 outp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X17 xint2_ba_p p2 outn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X18 xint2_ba_n p1 outn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X19 xint2_ba_n p2 outp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X20 xint1_topp xint1_bin_p sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X21 xint1_topn xint1_bin_n sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X22 xint1_topp xint1_bd_p sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X23 xint1_topn xint1_bd_n sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X24 xint1_topp xint1_bb_p sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85 m=2
X25 xint1_topn xint1_bb_n sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85 m=2
X26 xint1_sump outp sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85 m=3
X27 xint1_sumn outn sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85 m=3
X28 xint2_topp xint2_ba_p sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X29 xint2_topn xint2_ba_n sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85 m=2
X30 xint2_sump lpp sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85 m=2
X31 lpn xint2_sumn sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
C1 xint2_sump lpp 2f
C2 xint2_sumn lpp 0.5f
C3 xint2_sump vss 3f
C4 xint1_sump outp 1f
.ends
