* device names of the guard-ring check: which form a matched group
.subckt names a b c d e VDD VSS
XM0_3 c vb0 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4
Xm1a a INP c VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=4 $ inline note
Xm1b b INN c VSS sky130_fd_pr__nfet_01v8_lvt
+ w=8 l=0.5 nf=4
Xm2a_0 a vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2
Xm2b_3 b vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2
Xm5ca_1 d vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
XM5CB_1 e vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
XM6a a b c VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
Xqa4 a gq2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1
Xqb4 b gq2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1
Xmq_sink d gq5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
Rtail c e 1k
.ends
