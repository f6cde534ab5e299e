* pair, extracted by Magic, with X3 of Xm2 0.505 % wide
.subckt pair VDD VSS INP OUT
+ bias
X0 OUT INP tail VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.11 ps=1.3 w=2 l=0.5
X1 tail INP OUT VSS sky130_fd_pr__nfet_01v8 ad=0.17 pd=1.9 as=0.5 ps=4.1 w=2 l=0.5
X2 VDD bias OUT VDD sky130_fd_pr__pfet_01v8 ad=0.23 pd=2.1 as=0.41 ps=3.3 w=2 l=1
X3 OUT bias VDD VDD sky130_fd_pr__pfet_01v8 ad=0.37 pd=3.7 as=0.29 ps=2.9 w=2.0101 l=1
X4 VDD bias OUT VDD sky130_fd_pr__pfet_01v8 ad=0.13 pd=1.5 as=0.47 ps=3.9 w=2 l=1
X5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=0.28 pd=2.28 as=1.9 ps=15.4 w=2 l=1
X6 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=0.31 pd=2.5 as=0 ps=0 w=2 l=1
X7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.7 ps=5.6 w=2 l=0.5
X8 tail tail tail VSS sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.56 as=0.9 ps=7.2 w=2 l=0.5
X9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.14 as=0 ps=0 w=2 l=1
X10 tail VSS VSS sky130_fd_pr__res_high_po_0p35 l=3.5
Cw0 OUT VSS 1.5e-15
Cw1 INP OUT 2.5e-16
Cw2 tail VSS 7.5e-16
.ends pair
