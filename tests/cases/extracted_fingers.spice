* Own test input for tutsig/merge_extracted.py: a flat netlist in the form that signoff extract
* writes, with two fingers drawn each way round, a finger of another width, a shorted dummy and caps.
.subckt cell A B G VDD VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8_lvt ad=1.0 pd=5.0 as=2.0 ps=9.0 w=4 l=0.5
X1 B G A VSS sky130_fd_pr__nfet_01v8_lvt ad=1.0 pd=5.0 as=2.0 ps=9.0 w=4 l=0.5
X2 A G B VSS sky130_fd_pr__nfet_01v8_lvt ad=1.0 pd=5.0 as=1.0 ps=5.0 w=2 l=0.5
X3 A G VDD VDD sky130_fd_pr__pfet_01v8 ad=0.5 pd=3.0 as=0.5 ps=3.0 w=1 l=0.15
X4 A B VSS sky130_fd_pr__res_high_po w=1 l=20
X5 VSS VSS VSS sky130_fd_pr__res_high_po w=1 l=20
Cw0 A VSS 1.5e-15
Cw1 A B 2e-17
.ends cell
