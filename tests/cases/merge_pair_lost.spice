* pair, merged, with Xdummy4 and the wiring capacitor Cw1 lost
.subckt pair VDD VSS INP OUT bias
Xm1 OUT INP tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.8 as=0.28 pd=6.7 ps=3.2
Xm2 OUT bias VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 nf=3 ad=1.25 as=0.65 pd=10.9 ps=6.5
Xdummy1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=0.59 as=1.9 pd=4.78 ps=15.4
Xdummy2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.28 as=0.7 pd=2.28 ps=5.6
Xdummy3 tail tail tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.56 as=0.9 pd=4.56 ps=7.2
X10 tail VSS VSS sky130_fd_pr__res_high_po_0p35 l=3.5
Cw0 OUT VSS 1.5e-15
Cw2 tail VSS 7.5e-16
.ends pair
