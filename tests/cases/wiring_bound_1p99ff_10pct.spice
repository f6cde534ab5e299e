* pfb_core in the form of Magic's extraction, a wiring case: OUTP 1.99 fF (10 %) above OUTN
.subckt pfb_core VDD VSS INP INN OUTP OUTN vbp vbc vbn servo t
X0 xa INP tail VSS sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.5
X1 tail INN xb VSS sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.5
X2 VDD vbp xa VDD sky130_fd_pr__pfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.5
X3 xb vbp VDD VDD sky130_fd_pr__pfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.5
X4 OUTN vbc xa VDD sky130_fd_pr__pfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.35
X5 xb vbc OUTP VDD sky130_fd_pr__pfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.35
X6 OUTN vbn ya VSS sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
X7 yb vbn OUTP VSS sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
X8 ya servo VSS VSS sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=2
X9 VSS servo yb VSS sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=2
X10 xa xb t VSS sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
X11 xb xa t VSS sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
X12 ya ya ya VSS sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.56 as=0 ps=0 w=2 l=2
Cw0 VSS xa 10e-15
Cw1 VDD xa 40e-15
Cw2 OUTN xa 8e-15
Cw3 INP xa 1.5e-15
Cw4 VSS xb 10e-15
Cw5 VDD xb 40e-15
Cw6 OUTP xb 8e-15
Cw7 INN xb 1.2e-15
Cw8 xa xb 2e-15
Cw9 INN xa 0.2e-15
Cw10 INP xb 0.6e-15
Cw11 OUTN VSS 3.86e-15
Cw12 OUTN VDD 1e-15
Cw13 OUTN ya 5e-15
Cw14 OUTP VSS 5.85e-15
Cw15 OUTP VDD 1e-15
Cw16 OUTP yb 5e-15
Cw17 OUTN OUTP 0.05e-15
Cw18 VSS ya 17e-15
Cw19 servo ya 0.5e-15
Cw20 VSS yb 17e-15
Cw21 servo yb 0.5e-15
Cw22 ya yb 0.25e-15
.ends pfb_core
