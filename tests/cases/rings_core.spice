* pfb_core as drawn from core_sizing.json, one line for each set of parallel copies
.subckt pfb_core VDD VSS INP INN OUTP OUTN vbp vbc vbn vb0 servo cmfb t gq2 gq3 gq4 gq5 gq6
XM0_0 tail vb0 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4
XM0_1 tail vb0 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4
Xm1a xa INP tail VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=15
Xm1b xb INN tail VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=15
Xm6a xa xb t VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
Xm6b xb xa t VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
Xqa2 xa gq2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1
Xqa3 xa gq3 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2
Xqa4 xa gq4 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=4
Xqa5 xa gq5 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=8
Xqa6 xa gq6 VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=16
Xqb2 xb gq2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1
Xqb3 xb gq3 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2
Xqb4 xb gq4 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=4
Xqb5 xb gq5 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=8
Xqb6 xb gq6 VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=16
Xm2a_0 xa vbp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=4
Xm2a_1 xa vbp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=4
Xm2b_0 xb vbp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=4
Xm2b_1 xb vbp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=4
Xm3a OUTN vbc xa VDD sky130_fd_pr__pfet_01v8 w=40 l=0.35 nf=20
Xm3b OUTP vbc xb VDD sky130_fd_pr__pfet_01v8 w=40 l=0.35 nf=20
Xm4a OUTN vbn ya VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10
Xm4b OUTP vbn yb VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10
Xm5a_0 ya servo VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
Xm5b_0 yb servo VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
Xm5ca_0 ya cmfb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1
Xm5cb_0 yb cmfb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1
.ends
