* one nfet pair drawn by hand in the guard-ring tests
.subckt cell D1A D1B G1A G1B S1 VSS
XM1a D1A G1A S1 VSS sky130_fd_pr__nfet_01v8 w=2 l=1.5 nf=1
XM1b D1B G1B S1 VSS sky130_fd_pr__nfet_01v8 w=2 l=1.5 nf=1
.ends
