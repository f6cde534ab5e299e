* input_pair and cross_pair placed side by side in one block
.subckt block DA DB GA GB S XP XN T VSS
XM1a DA GA S VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=4
XM1b DB GB S VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=4
XM6a XP XN T VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=4
XM6b XN XP T VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=4
.ends
