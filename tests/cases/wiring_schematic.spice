* pfb_core, a small schematic for the wiring report's finger counts
.subckt pfb_core VDD VSS INP INN OUTP OUTN vbp vbc vbn servo t
Xm1a xa INP tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2
Xm1b xb INN tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2
Xm2a_0 xa vbp VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=3
Xm2a_1 xa vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 m=2
Xm2b xb vbp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5
+ nf=5
Xm3a OUTN vbc xa VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 nf=4
Xm3b OUTP vbc xb VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 nf=4
Xm4a OUTN vbn ya VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2
Xm4b OUTP vbn yb VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2
Xm5a ya servo VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=3
Xm5b yb servo VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=3
Xm6a xa xb t VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
Xm6b xb xa t VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
.ends pfb_core
