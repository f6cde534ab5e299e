* pair: schematic whose second device has the name of a merged dummy
.subckt pair VDD VSS INP OUT bias
Xm1 OUT INP tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.56 as=0.56 pd=4.56 ps=4.56
Xdummy1 OUT bias VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 nf=3 ad=0.84 as=0.84 pd=6.84 ps=6.84
XR1 tail VSS VSS sky130_fd_pr__res_high_po_0p35 l=3.5
.ends pair
